* SYSTEM CLOCK
* 10 MHz, starts high, falls at 50 ns and rises at 100 ns
.subckt clk10m out vss
Vclk src vss pulse({vdd} 0 50n 100p 100p 49.9n 100n)
Rclk src out 50
.ends clk10m

* clk10m: the system clock for the benches: 10 MHz, 50% duty, 100 ps edges, through 50 ohm.
* It starts high (the comparator, clocked by its inverse, is in reset at the operating point),
* falls at 50 ns and rises at 100 ns, then every 100 ns. Amplitude {vdd}.
.subckt clk10m out vss
Vclk src vss pulse({vdd} 0 50n 100p 100p 49.9n 100n)
Rclk src out 50
.ends clk10m

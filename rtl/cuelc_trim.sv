// cuelc_trim: successive-approximation search of the 5-bit tail code, MSB first.
//
// Timing (clk 10 MHz; the comparator is clocked by clkb and its SR latch holds cmp):
//   rise 0   start seen high while idle: code = 10000 (trial of b4), busy = 1, done = 0
//   fall     the comparator evaluates the amplitude at the trial code; cmp is latched
//   rise k   cmp sampled: cmp = 1 (amplitude above target) clears the trial bit,
//            cmp = 0 keeps it; the next lower bit is set as the new trial (k = 1..4)
//   rise 5   b0 decided: result on code and fuse_data, fuse_wr high for one cycle,
//            done = 1, busy = 0; the code is held until the next search.
// The search takes 6 clk rises from the one that sees start (600 ns at 10 MHz), and each
// trial code has half a period (50 ns) to settle before the comparator evaluates.
// start is edge-detected (a held start runs one search); it is ignored while busy.
// fuse_valid = 1 bypasses the search: code follows fuse_code, done = 1, no fuse_wr.
// rst_n is asynchronous, active low, and sets every output to 0.
`timescale 1ns / 1ps

module cuelc_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [4:0] fuse_code,
    input  logic       fuse_valid,
    output logic [4:0] code,
    output logic       busy,
    output logic       done,
    output logic [4:0] fuse_data,
    output logic       fuse_wr
);

  logic [4:0] trial;     // one-hot: the bit under test, 0 when idle
  logic       start_q;   // start at the previous rise, for the edge detect
  logic [4:0] decided;   // code with the bit under test resolved by cmp
  logic [4:0] next_code; // decided code plus the next lower trial bit

  always_comb begin
    decided   = cmp ? (code & ~trial) : code;
    next_code = decided | (trial >> 1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= 5'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      fuse_data <= 5'b0;
      fuse_wr   <= 1'b0;
      trial     <= 5'b0;
      start_q   <= 1'b0;
    end else begin
      start_q <= start;
      fuse_wr <= 1'b0;
      if (fuse_valid) begin
        code  <= fuse_code;
        busy  <= 1'b0;
        done  <= 1'b1;
        trial <= 5'b0;
      end else if (busy) begin
        code  <= next_code;
        trial <= trial >> 1;
        if (trial == 5'b00001) begin
          busy      <= 1'b0;
          done      <= 1'b1;
          fuse_data <= decided;
          fuse_wr   <= 1'b1;
        end
      end else if (start && !start_q) begin
        code  <= 5'b10000;
        trial <= 5'b10000;
        busy  <= 1'b1;
        done  <= 1'b0;
      end
    end
  end

endmodule

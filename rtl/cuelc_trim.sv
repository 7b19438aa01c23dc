// Successive-approximation search of the oscillator's 5-bit tail code, MSB first.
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

  logic [4:0] trial;      // one-hot bit under test
  logic       start_q;    // start edge detect
  logic [4:0] decided;    // trial bit resolved by cmp
  logic [4:0] next_code;  // decided plus next trial bit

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

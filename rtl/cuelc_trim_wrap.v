// One input and one output vector around cuelc_trim, for d_cosim with Verilator.
`timescale 1ns / 1ps

module cuelc_trim_wrap (
    input  [13:0] din,   // {clk, rst_n, start, cmp, fuse_valid, fuse_code, band}
    output [12:0] dout   // {code, busy, done, fuse_wr, fuse_data}
);

  cuelc_trim u_trim (
      .clk       (din[13]),
      .rst_n     (din[12]),
      .start     (din[11]),
      .cmp       (din[10]),
      .fuse_valid(din[9]),
      .fuse_code (din[8:4]),
      .band      (din[3:0]),
      .code      (dout[12:8]),
      .busy      (dout[7]),
      .done      (dout[6]),
      .fuse_wr   (dout[5]),
      .fuse_data (dout[4:0])
  );

endmodule

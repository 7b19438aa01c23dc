// One input and one output vector around cuelc_trim, for d_cosim with Verilator.
`timescale 1ns / 1ps

module cuelc_trim_wrap (
    input  [9:0]  din,   // {clk, rst_n, start, cmp, fuse_valid, fuse_code}
    output [12:0] dout   // {code, busy, done, fuse_wr, fuse_data}
);

  cuelc_trim u_trim (
      .clk       (din[9]),
      .rst_n     (din[8]),
      .start     (din[7]),
      .cmp       (din[6]),
      .fuse_valid(din[5]),
      .fuse_code (din[4:0]),
      .code      (dout[12:8]),
      .busy      (dout[7]),
      .done      (dout[6]),
      .fuse_wr   (dout[5]),
      .fuse_data (dout[4:0])
  );

endmodule

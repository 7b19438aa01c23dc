// cuelc_trim_wrap: one input vector and one output vector around cuelc_trim, for
// ngspice d_cosim with a Verilator build (Verilator reorders separate ports).
//
// d_cosim bracket lists start at each vector's most significant bit ([9:0] read left to right):
//   din [9:0]   = {clk, rst_n, start, cmp, fuse_valid, fuse_code[4:0]}
//                  din[9] clk, din[8] rst_n, din[7] start, din[6] cmp, din[5] fuse_valid,
//                  din[4:0] fuse_code[4:0]
//   dout[12:0]  = {code[4:0], busy, done, fuse_wr, fuse_data[4:0]}
//                  dout[12:8] code[4:0], dout[7] busy, dout[6] done, dout[5] fuse_wr,
//                  dout[4:0] fuse_data[4:0]
// so a d_cosim instance lists its nodes as
//   [clk rst_n start cmp fuse_valid fc4 fc3 fc2 fc1 fc0]
//   [c4 c3 c2 c1 c0 busy done fuse_wr fd4 fd3 fd2 fd1 fd0]
`timescale 1ns / 1ps

module cuelc_trim_wrap (
    input  [9:0]  din,
    output [12:0] dout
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

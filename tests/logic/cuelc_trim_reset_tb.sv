// Icarus reset test of cuelc_trim.
`timescale 1ns / 1ps

module cuelc_trim_reset_tb;

  localparam real HALF_PERIOD = 50.0;
  localparam int  NONE_AFTER  = -1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic [4:0] fuse_code = 5'b0;
  logic       fuse_valid = 1'b0;
  logic [3:0] band = 4'd0;

  logic [4:0] code;
  logic       busy;
  logic       done;
  logic [4:0] fuse_data;
  logic       fuse_wr;

  int unknowns = 0;
  int checks = 0;

  cuelc_trim dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (start),
      .cmp       (cmp),
      .fuse_code (fuse_code),
      .fuse_valid(fuse_valid),
      .band      (band),
      .code      (code),
      .busy      (busy),
      .done      (done),
      .fuse_data (fuse_data),
      .fuse_wr   (fuse_wr)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // OUTPUT CHECK
  // The correction's state is counted with the outputs, because Icarus takes an unknown
  // condition as false and would not carry an unreset band register to any output.
  task automatic check(input string label);
    logic [12:0] outputs;
    logic [8:0]  state;
    int found;
    outputs = {code, busy, done, fuse_data, fuse_wr};
    state   = {dut.band_q, dut.fuse_q, dut.correcting, dut.first, dut.step_up, dut.corrected};
    found = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    for (int i = 0; i < $bits(state); i++)
      if (state[i] !== 1'b0 && state[i] !== 1'b1) found++;
    checks++;
    unknowns += found;
    if (found != 0)
      $display("unknown: %s: code=%b busy=%b done=%b fuse_data=%b fuse_wr=%b state=%b",
               label, code, busy, done, fuse_data, fuse_wr, state);
  endtask

  // Checks and input changes happen in the middle of the low half, away from both edges.
  task automatic low_half();
    @(negedge clk);
    #(HALF_PERIOD / 2);
  endtask

  task automatic known_inputs();
    start      = 1'b0;
    cmp        = 1'b0;
    fuse_code  = 5'b0;
    fuse_valid = 1'b0;
    band       = 4'd0;
  endtask

  task automatic unknown_inputs();
    start      = 1'bx;
    cmp        = 1'bx;
    fuse_code  = 5'bx;
    fuse_valid = 1'bx;
    band       = 4'bx;
  endtask

  // SEARCH AFTER RELEASE
  // start rises, and cmp alternates so that bits are both kept and cleared.
  task automatic search(input string label);
    for (int cycle = 0; cycle < 8; cycle++) begin
      low_half();
      start = (cycle == 1);
      cmp   = cycle[0];
      check($sformatf("%s, cycle %0d after release", label, cycle));
    end
    known_inputs();
  endtask

  // CORRECTION AFTER RELEASE
  // A search, then a band change, with cmp low for four cycles so that the code steps up
  // and then back.
  task automatic correction(input string label, input int reset_after);
    search(label);
    for (int cycle = 0; cycle < 8; cycle++) begin
      low_half();
      band = 4'd5;
      cmp  = cycle >= 4;
      check($sformatf("%s, correction cycle %0d", label, cycle));
      if (cycle == reset_after) return;
    end
  endtask

  initial begin
    // RESET WITH KNOWN INPUTS
    known_inputs();
    #(HALF_PERIOD / 2);
    rst_n = 1'b0;
    #1 check("reset asserted, known inputs");
    repeat (3) begin
      low_half();
      check("reset held, known inputs");
    end
    low_half();
    rst_n = 1'b1;
    search("known inputs");

    // RESET IN A SEARCH WITH INPUTS UNKNOWN
    low_half();
    start = 1'b1;
    low_half();
    start = 1'b0;
    low_half();
    #7;
    rst_n = 1'b0;
    unknown_inputs();
    #1 check("reset asserted in a search, inputs unknown");
    repeat (3) begin
      low_half();
      check("reset held, inputs unknown");
    end
    known_inputs();
    low_half();
    rst_n = 1'b1;
    search("inputs unknown during reset");

    // RESET IN A CORRECTION WITH INPUTS UNKNOWN
    correction("before a reset in a correction", 2);
    #7;
    rst_n = 1'b0;
    unknown_inputs();
    #1 check("reset asserted in a correction, inputs unknown");
    repeat (3) begin
      low_half();
      check("reset held, inputs unknown");
    end
    known_inputs();
    low_half();
    rst_n = 1'b1;
    correction("after a reset in a correction", NONE_AFTER);

    $display("reset_unknowns = %0d", unknowns);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule

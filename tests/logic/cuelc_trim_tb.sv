`timescale 1ns / 1ps

module cuelc_trim_tb;

  localparam real PERIOD      = 100.0;  // ns, 10 MHz
  localparam int  CYCLE_LIMIT = 4000;   // the whole bench
  localparam int  NONE        = -1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       fuse_valid = 1'b0;
  logic [4:0] fuse_code = 5'd0;
  logic       clkb;
  logic [4:0] code, fuse_data;
  logic       busy, done, fuse_wr, cmp;
  real        amp_v, freq_hz, det_v;
  logic       tail_low, pair_triode, a_high, valid;

  int checks = 0;
  int failures = 0;
  int fuse_writes = 0;

  always #(PERIOD / 2.0) clk = ~clk;
  assign clkb = ~clk;

  cuelc_trim dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (start),
      .cmp       (cmp),
      .fuse_code (fuse_code),
      .fuse_valid(fuse_valid),
      .code      (code),
      .busy      (busy),
      .done      (done),
      .fuse_data (fuse_data),
      .fuse_wr   (fuse_wr)
  );

  cuelc_model model (
      .en         (1'b1),
      .code       (code),
      .clkb       (clkb),
      .amp_v      (amp_v),
      .freq_hz    (freq_hz),
      .det_v      (det_v),
      .cmp        (cmp),
      .tail_low   (tail_low),
      .pair_triode(pair_triode),
      .a_high     (a_high),
      .valid      (valid)
  );

  always @(posedge fuse_wr) fuse_writes++;

  // CHECKS
  task automatic check(input string name, input bit pass, input string detail);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check_code(input string name, input logic [4:0] got, input logic [4:0] want);
    check(name, got === want, $sformatf("%0d (want %0d)", got, want));
  endtask

  task automatic check_bit(input string name, input logic got, input logic want);
    check(name, got === want, $sformatf("%b (want %b)", got, want));
  endtask

  // TARGETS
  // thr_rep that puts the comparator's trip at this tank amplitude
  task automatic aim(input real target);
    model.set_parameter("thr_rep", model.det_gain * target + model.det_offset
                                   - model.parameter_value("cmp_offset"));
  endtask

  function automatic bit above(input int c);
    return model.amplitude_at(c) > model.target_amplitude();
  endfunction

  // The search keeps the highest code whose amplitude is not above target, or ends at 0.
  function automatic int highest_below();
    int picked = 0;
    for (int c = 0; c < 32; c++)
      if (!above(c)) picked = c;
    return picked;
  endfunction

  task automatic reset_checks(input string label);
    check_code({label, ": code in reset"}, code, 5'd0);
    check_bit({label, ": busy in reset"}, busy, 1'b0);
    check_bit({label, ": done in reset"}, done, 1'b0);
    check_code({label, ": fuse_data in reset"}, fuse_data, 5'd0);
    check_bit({label, ": fuse_wr in reset"}, fuse_wr, 1'b0);
  endtask

  // SEARCH
  // Start on a fall, then follow the five trials MSB first. A second start can be given
  // after trial poke_after, and reset can be asserted after trial reset_after.
  task automatic search(input string label, input int poke_after, input int reset_after);
    logic [4:0] expected, trial;
    int         writes;
    bit         want;

    writes = fuse_writes;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    check_bit({label, ": busy after start"}, busy, 1'b1);
    check_bit({label, ": done after start"}, done, 1'b0);

    expected = 5'd0;
    for (int t = 0; t < 5; t++) begin
      trial = expected | (5'b10000 >> t);
      @(posedge clk);
      check_code($sformatf("%s: trial %0d code", label, t + 1), code, trial);
      check_bit($sformatf("%s: busy at trial %0d", label, t + 1), busy, 1'b1);
      want = above(int'(trial));
      check_bit($sformatf("%s: decision at code %0d (%.1f mV against %.1f mV)", label, trial,
                          1e3 * model.amplitude_at(int'(trial)), 1e3 * model.target_amplitude()),
                cmp, want);
      if (!want) expected = trial;

      @(negedge clk);
      start = (t == poke_after);
      if (t == reset_after) begin
        rst_n = 1'b0;
        #1;
        reset_checks($sformatf("%s: reset after trial %0d", label, t + 1));
        @(negedge clk);
        check_bit({label, ": no fuse_wr after reset"}, fuse_writes == writes, 1'b1);
        rst_n = 1'b1;
        return;
      end
    end
    start = 1'b0;

    check_bit({label, ": done"}, done, 1'b1);
    check_bit({label, ": busy at done"}, busy, 1'b0);
    check_code({label, ": picked code"}, code, expected);
    check_code({label, ": picked against the amplitudes"}, code, 5'(highest_below()));
    check_code({label, ": fuse_data"}, fuse_data, expected);
    check_bit({label, ": fuse_wr at done"}, fuse_wr, 1'b1);
    @(negedge clk);
    check_bit({label, ": fuse_wr one cycle"}, fuse_wr, 1'b0);
    check_bit({label, ": one fuse write"}, fuse_writes == writes + 1, 1'b1);
    check_code({label, ": code held"}, code, expected);
  endtask

  // RUN
  initial begin
    real target;
    int  writes;

    wait (model.loaded);
    @(negedge clk);
    #1;
    reset_checks("power-on reset");
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk);

    // the file's own target
    search("file target", NONE, NONE);

    // every code as the answer: the target midway between a code and the next
    for (int c = 0; c < 31; c++) begin
      aim(0.5 * (model.amplitude_at(c) + model.amplitude_at(c + 1)));
      search($sformatf("target between codes %0d and %0d", c, c + 1), NONE, NONE);
      check_code($sformatf("code %0d picked", c), code, 5'(c));
    end

    // targets outside the range
    target = model.amplitude_at(31) + 0.05;
    aim(target);
    search("target above code 31", NONE, NONE);
    check_code("code 31 picked above the range", code, 5'd31);
    target = model.amplitude_at(0) - 0.05;
    aim(target);
    search("target below code 0", NONE, NONE);
    check_code("code 0 picked below the range", code, 5'd0);

    // start while busy, on trials 2 to 5
    aim(0.5 * (model.amplitude_at(11) + model.amplitude_at(12)));
    for (int t = 0; t < 4; t++)
      search($sformatf("start again after trial %0d", t + 1), t, NONE);
    check_code("code 11 picked with starts while busy", code, 5'd11);

    // start held high through a whole search and beyond: one search only
    aim(0.5 * (model.amplitude_at(14) + model.amplitude_at(15)));
    writes = fuse_writes;
    @(negedge clk) start = 1'b1;
    repeat (12) @(negedge clk);
    check_bit("start held: done", done, 1'b1);
    check_bit("start held: busy", busy, 1'b0);
    check_code("start held: code", code, 5'd14);
    check_bit("start held: one fuse write", fuse_writes == writes + 1, 1'b1);
    start = 1'b0;
    @(negedge clk);

    // reset after trials 1 to 4, then a fresh search
    for (int t = 0; t < 4; t++) begin
      aim(0.5 * (model.amplitude_at(20) + model.amplitude_at(21)));
      search($sformatf("reset after trial %0d", t + 1), NONE, t);
      aim(0.5 * (model.amplitude_at(9) + model.amplitude_at(10)));
      search($sformatf("search after reset at trial %0d", t + 1), NONE, NONE);
      check_code($sformatf("code 9 picked after reset at trial %0d", t + 1), code, 5'd9);
    end

    // fuse bypass, with a start given at the same time
    writes = fuse_writes;
    @(negedge clk);
    fuse_code = 5'b10110;
    fuse_valid = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check_code("fuse bypass: code", code, 5'b10110);
    check_bit("fuse bypass: done", done, 1'b1);
    check_bit("fuse bypass: busy", busy, 1'b0);
    for (int i = 0; i < 8; i++) begin
      @(negedge clk);
      check_bit($sformatf("fuse bypass: no search, cycle %0d", i + 1), busy, 1'b0);
      check_code($sformatf("fuse bypass: code held, cycle %0d", i + 1), code, 5'b10110);
      if (i == 3) fuse_valid = 1'b0;
    end
    check_bit("fuse bypass: no fuse_wr", fuse_writes == writes, 1'b1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // TIME LIMIT
  initial begin
    #(PERIOD * CYCLE_LIMIT);
    $fatal(1, "cuelc_trim_tb: the bench did not end within %0d cycles", CYCLE_LIMIT);
  end

endmodule

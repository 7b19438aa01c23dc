`timescale 1ns / 1ps

module cuelc_trim_tb;

  localparam real PERIOD      = 100.0;  // ns, 10 MHz
  localparam int  CYCLE_LIMIT = 4000;   // the whole bench
  localparam int  NONE        = -1;
  localparam int  HOME_BAND   = 7;      // 2.45 GHz at vtune 0.85 V in trim.params
  localparam real HOME_VTUNE  = 0.85;
  localparam int  STEP_LIMIT  = 40;     // rises of one correction

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       fuse_valid = 1'b0;
  logic [4:0] fuse_code = 5'd0;
  logic       clkb;
  logic [4:0] code, fuse_data;
  logic       busy, done, fuse_wr, cmp;
  real        amp_v, freq_hz, det_v;
  logic       tail_low, pair_triode, a_high, valid, tune_outside;
  logic [3:0] band = 4'(HOME_BAND);
  real        vtune = HOME_VTUNE;
  int         decided_band;  // band at the comparator's last decision

  int  checks = 0;
  int  failures = 0;
  real file_thr_rep;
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
      .band      (band),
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
      .band       (band),
      .vtune      (vtune),
      .amp_v      (amp_v),
      .freq_hz    (freq_hz),
      .det_v      (det_v),
      .cmp        (cmp),
      .tail_low   (tail_low),
      .pair_triode(pair_triode),
      .a_high     (a_high),
      .valid      (valid),
      .tune_outside(tune_outside)
  );

  always @(posedge fuse_wr) fuse_writes++;
  always @(posedge clkb) decided_band = int'(band);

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

  function automatic bit above_in(input int c, input int b);
    return model.amplitude_in(c, b) > model.target_amplitude();
  endfunction

  function automatic int highest_below_in(input int b);
    int picked = 0;
    for (int c = 0; c < 32; c++)
      if (!above_in(c, b)) picked = c;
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
    file_thr_rep = model.parameter_value("thr_rep");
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

    channel_cases();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // CHANNELS
  // The band is changed 10 ns after a fall, so each decision sees one band only.
  task automatic set_band(input int b, input real v);
    @(negedge clk);
    #10;
    band  = 4'(b);
    vtune = v;
  endtask

  // band whose frequency at vtune 0.85 V is nearest the channel, as the PLL's band search
  function automatic int band_for(input real channel);
    int picked = 0;
    for (int b = 1; b < 16; b++)
      if ((model.frequency_at(b, HOME_VTUNE) - channel) ** 2
          < (model.frequency_at(picked, HOME_VTUNE) - channel) ** 2)
        picked = b;
    return picked;
  endfunction

  // The frequency rises with vtune in trim.params.
  function automatic real vtune_for(input int b, input real channel);
    real low = 0.4, high = 1.3, middle;
    for (int i = 0; i < 40; i++) begin
      middle = 0.5 * (low + high);
      if (model.frequency_at(b, middle) < channel) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // FOLLOW ONE CORRECTION
  // Called on a fall with done high and the band already moved. The rise after it registers
  // the band (busy, code unchanged), and every later rise acts on the decision made at the
  // fall before it. switch_band, when not NONE, is applied after decision switch_after.
  task automatic follow(input string label, input int switch_after, input int switch_band,
                        input real switch_vtune, output int rises);
    logic [4:0] first_code, decided_code, lowest, highest;
    logic [4:0] data;
    int         writes, step, answer;
    bit         decision, saturated;

    first_code = code;
    lowest     = code;
    highest    = code;
    data       = fuse_data;
    writes     = fuse_writes;
    rises      = 0;

    @(posedge clk);
    @(negedge clk);
    check_bit({label, ": busy after the band change"}, busy, 1'b1);
    check_bit({label, ": done low while correcting"}, done, 1'b0);
    check_code({label, ": code held at the rise that sees the band"}, code, first_code);

    for (int cycle = 0; cycle < STEP_LIMIT; cycle++) begin
      @(posedge clk);
      decided_code = code;
      decision     = cmp;
      check_bit($sformatf("%s: decision at code %0d, band %0d", label, decided_code,
                          decided_band), decision, above_in(int'(decided_code), decided_band));
      @(negedge clk);
      rises++;
      step = int'(code) - int'(decided_code);
      check($sformatf("%s: one LSB a clock at rise %0d", label, rises), step >= -1 && step <= 1,
            $sformatf("%0d to %0d", decided_code, code));
      check($sformatf("%s: step follows the decision at rise %0d", label, rises),
            !(decision && step > 0) && !(!decision && step < 0),
            $sformatf("cmp %b, %0d to %0d", decision, decided_code, code));
      saturated = (decided_code == 5'd0 && decision) || (decided_code == 5'd31 && !decision);
      if (cycle == 0)
        check($sformatf("%s: first decision moves the code", label), step != 0 || saturated,
              $sformatf("code %0d, cmp %b", decided_code, decision));
      if (code < lowest) lowest = code;
      if (code > highest) highest = code;
      check_bit($sformatf("%s: no fuse_wr at rise %0d", label, rises), fuse_wr, 1'b0);
      if (!busy) break;
      check_bit($sformatf("%s: done low at rise %0d", label, rises), done, 1'b0);
      if (cycle == switch_after && switch_band != NONE) begin
        #10;
        band  = 4'(switch_band);
        vtune = switch_vtune;
      end
    end

    // A band moved in the correction leaves its end to the next one.
    answer = highest_below_in(int'(band));
    check_bit({label, ": done"}, done, 1'b1);
    check_bit({label, ": busy at done"}, busy, 1'b0);
    if (switch_band == NONE) begin
      check_code({label, ": code against the model at the new band"}, code, 5'(answer));
      check({label, ": no excursion"},
            int'(lowest) >= (int'(first_code) < answer ? int'(first_code) : answer)
            && int'(highest) <= (int'(first_code) > answer ? int'(first_code) : answer) + 1,
            $sformatf("codes %0d to %0d between %0d and %0d", lowest, highest, first_code,
                      answer));
    end
    check_code({label, ": fuse_data kept"}, fuse_data, data);
    check_bit({label, ": no fuse write"}, fuse_writes == writes, 1'b1);
  endtask

  // Checks that the code then stays put with the band unchanged.
  task automatic held(input string label);
    logic [4:0] kept;
    kept = code;
    repeat (3) begin
      @(negedge clk);
      check_code({label, ": code held"}, code, kept);
      check_bit({label, ": busy stays low"}, busy, 1'b0);
      check_bit({label, ": done stays high"}, done, 1'b1);
    end
  endtask

  // Moves to the channel's band from the home band's code, and back.
  task automatic channel(input string label, input real channel_hz, input int moved_least,
                         input int moved_most);
    int         b, rises;
    real        v;
    logic [4:0] home_code;
    home_code = code;
    b = band_for(channel_hz);
    v = vtune_for(b, channel_hz);
    set_band(b, v);
    check_bit($sformatf("%s: band %0d, vtune %.3f V in range", label, b, v), tune_outside, 1'b0);
    check($sformatf("%s: band %0d reaches the channel", label, b),
          (model.frequency_at(b, v) - channel_hz) ** 2 < 1e6 ** 2,
          $sformatf("%.4f GHz", 1e-9 * model.frequency_at(b, v)));
    follow(label, NONE, NONE, 0.0, rises);
    $display("%s: band %0d, vtune %.3f V, code %0d (%.1f mV there, %.1f mV at the home band)"
             , label, b, v, home_code, 1e3 * model.amplitude_in(int'(home_code), b),
             1e3 * model.amplitude_in(int'(home_code), HOME_BAND));
    $display("%s: code %0d to %0d in %0d rises", label, home_code, code, rises);
    check($sformatf("%s: code moved by %0d to %0d LSBs", label, moved_least, moved_most),
          int'(code) - int'(home_code) >= moved_least
          && int'(code) - int'(home_code) <= moved_most,
          $sformatf("%0d to %0d", home_code, code));
    held(label);

    set_band(HOME_BAND, HOME_VTUNE);
    follow({label, ", back"}, NONE, NONE, 0.0, rises);
    check_code({label, ", back at the home code"}, code, home_code);
    held({label, ", back"});
  endtask

  // a band change and its correction, or none when the band is the same
  task automatic go_to_band(input string label, input int b);
    int rises;
    if (b == int'(band)) return;
    set_band(b, HOME_VTUNE);
    follow(label, NONE, NONE, 0.0, rises);
  endtask

  task automatic channel_cases();
    logic [4:0] home_code, searched;
    int         rises, writes;
    int         low_band, high_band;

    low_band  = band_for(2.402e9);
    high_band = band_for(2.480e9);

    // after a search at the home band
    model.set_parameter("thr_rep", file_thr_rep);
    search("channel: search at the home band", NONE, NONE);
    home_code = code;
    channel("channel 2.402 GHz after a search", 2.402e9, 1, 3);
    channel("channel 2.480 GHz after a search", 2.480e9, -3, -1);
    set_band(low_band, vtune_for(low_band, 2.402e9));
    follow("channel 2.402 GHz after a search, from home", NONE, NONE, 0.0, rises);
    set_band(high_band, vtune_for(high_band, 2.480e9));
    follow("channel 2.402 to 2.480 GHz", NONE, NONE, 0.0, rises);
    set_band(low_band, vtune_for(low_band, 2.402e9));
    follow("channel 2.480 to 2.402 GHz", NONE, NONE, 0.0, rises);
    go_to_band("channel: home band", HOME_BAND);
    check_code("channel: back at the searched code", code, home_code);

    // after a fuse load, fuse_valid held high
    @(negedge clk);
    fuse_code  = home_code;
    fuse_valid = 1'b1;
    @(negedge clk);
    check_code("channel: fuse load", code, home_code);
    channel("channel 2.402 GHz after a fuse load", 2.402e9, 1, 3);
    channel("channel 2.480 GHz after a fuse load", 2.480e9, -3, -1);
    set_band(low_band, vtune_for(low_band, 2.402e9));
    follow("fuse load, low channel", NONE, NONE, 0.0, rises);
    held("fuse load, low channel, fuse_valid held");
    check("fuse load: the corrected code is kept", code != fuse_code, $sformatf("%0d", code));

    // a fuse load takes the fused code as right at the band it meets
    @(negedge clk) fuse_valid = 1'b0;
    held("fuse_valid released");
    @(negedge clk) fuse_valid = 1'b1;
    @(negedge clk);
    check_code("fuse load at the low channel's band: code", code, home_code);
    held("fuse load at the low channel's band");
    @(negedge clk) fuse_valid = 1'b0;

    // saturation at 31: searched 28 at the home band, nothing above target at band 15
    go_to_band("to the home band", HOME_BAND);
    aim(0.5 * (model.amplitude_in(28, HOME_BAND) + model.amplitude_in(29, HOME_BAND)));
    search("channel: search for code 28", NONE, NONE);
    check_code("channel: code 28 searched", code, 5'd28);
    check_bit("channel: band 15 has no code above target", above_in(31, 15), 1'b0);
    set_band(15, HOME_VTUNE);
    follow("saturation at 31", NONE, NONE, 0.0, rises);
    check_code("saturation at 31: code", code, 5'd31);
    check("saturation at 31: rises", rises == 4, $sformatf("%0d (want 4)", rises));
    held("saturation at 31");

    // saturation at 0: searched 2 at the home band, code 0 above target at band 0
    go_to_band("to the home band", HOME_BAND);
    aim(0.5 * (model.amplitude_in(2, HOME_BAND) + model.amplitude_in(3, HOME_BAND)));
    search("channel: search for code 2", NONE, NONE);
    check_code("channel: code 2 searched", code, 5'd2);
    check_bit("channel: band 0 has code 0 above target", above_in(0, 0), 1'b1);
    set_band(0, HOME_VTUNE);
    follow("saturation at 0", NONE, NONE, 0.0, rises);
    check_code("saturation at 0: code", code, 5'd0);
    check("saturation at 0: rises", rises == 3, $sformatf("%0d (want 3)", rises));
    held("saturation at 0");

    // band change during a search: the search ends and writes the fuse, then the correction
    go_to_band("to the home band", HOME_BAND);
    aim(0.5 * (model.amplitude_in(12, HOME_BAND) + model.amplitude_in(13, HOME_BAND)));
    writes = fuse_writes;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (2) @(negedge clk);
    #10 band = 4'd12;
    for (int cycle = 0; cycle < 6 && !done; cycle++) @(negedge clk);
    check_bit("band change in a search: the search ends", done, 1'b1);
    check_bit("band change in a search: one fuse write", fuse_writes == writes + 1, 1'b1);
    searched = code;
    check_code("band change in a search: fuse_data", fuse_data, searched);
    follow("band change in a search, then corrected", NONE, NONE, 0.0, rises);

    // band change during a correction: it ends, and a second correction follows
    go_to_band("correction back to the home band", HOME_BAND);
    set_band(low_band, HOME_VTUNE);
    follow("band change in a correction, first", 1, 4, HOME_VTUNE, rises);
    follow("band change in a correction, second", NONE, NONE, 0.0, rises);
    check_code("band change in a correction: code at band 4", code, 5'(highest_below_in(4)));
    held("band change in a correction");

    // a start after the corrections searches as before
    aim(0.5 * (model.amplitude_in(9, 4) + model.amplitude_in(10, 4)));
    search("search after the corrections", NONE, NONE);
    check_code("code 9 picked after the corrections", code, 5'd9);
    held("no correction after a search at the same band");
  endtask

endmodule

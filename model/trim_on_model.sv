// Trim search of cuelc_trim run against the real-number model.
`timescale 1ns / 1ps

module trim_on_model;

  localparam real PERIOD      = 100.0;  // ns, 10 MHz
  localparam int  CYCLE_LIMIT = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       clkb;
  logic [4:0] code, fuse_data;
  logic       busy, done, fuse_wr, cmp;
  real        amp_v, freq_hz, det_v;
  logic       tail_low, pair_triode, a_high, valid, tune_outside;
  logic [3:0] band = 4'd0;
  real        vtune = 0.85;
  int         valid_codes;

  always #(PERIOD / 2.0) clk = ~clk;
  assign clkb = ~clk;

  cuelc_trim trim (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (start),
      .cmp       (cmp),
      .fuse_code (5'd0),
      .fuse_valid(1'b0),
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

  // TRIALS
  // The logic samples cmp on the rise after each trial code, before it moves the code on.
  always @(posedge clk)
    if (rst_n && busy) begin
      $display("trial_code = %0d", code);
      $display("decision = %0d", cmp);
    end

  // BAND AND VTUNE
  // +cuelc_band=B and +cuelc_vtune=V, band 0 and 0.85 V when not given
  initial begin
    int given_band;
    if ($value$plusargs("cuelc_band=%d", given_band)) begin
      if (given_band < 0 || given_band > 15)
        $fatal(1, "trim_on_model: +cuelc_band=%0d is not a band 0..15", given_band);
      band = 4'(given_band);
    end
    void'($value$plusargs("cuelc_vtune=%g", vtune));
  end

  // CHANNEL CORRECTION
  logic [4:0] searched;
  logic [3:0] search_band;
  int         channel_band;

  task automatic settle_correction(input string name);
    @(negedge clk);
    @(negedge clk);
    for (int cycle = 0; !done; cycle++) begin
      if (cycle >= CYCLE_LIMIT)
        $fatal(1, "trim_on_model: the %s correction did not end within %0d cycles", name, CYCLE_LIMIT);
      @(negedge clk);
    end
  endtask

  task automatic channel(input string name, input int to_band);
    if (to_band < 0 || to_band > 15)
      $fatal(1, "trim_on_model: channel band %0d is not a band 0..15", to_band);
    @(negedge clk) band = 4'(to_band);
    settle_correction(name);
    if (tune_outside)
      $fatal(1, "trim_on_model: band %0d, vtune %g V is outside the tuning range", band, vtune);
    $display("channel_%s_band = %0d", name, to_band);
    $display("channel_%s_f_ghz = %.4f", name, 1e-9 * model.frequency());
    $display("channel_%s_code = %0d", name, code);
    $display("channel_%s_fused_model_mv = %.3f", name, 1e3 * model.amplitude_at(int'(searched)));
    $display("channel_%s_model_mv = %.3f", name, 1e3 * model.amplitude_at(int'(code)));
    @(negedge clk) band = search_band;
    settle_correction(name);
  endtask

  // SEARCH
  initial begin
    wait (model.loaded);
    #1;
    if (tune_outside)
      $fatal(1, "trim_on_model: band %0d, vtune %g V is outside the tuning range", band, vtune);
    $display("model_band = %0d", band);
    $display("model_vtune = %.3f", vtune);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    for (int cycle = 0; !done; cycle++) begin
      if (cycle >= CYCLE_LIMIT)
        $fatal(1, "trim_on_model: no done within %0d cycles of start", CYCLE_LIMIT);
      @(negedge clk);
    end
    if ($isunknown(code)) $fatal(1, "trim_on_model: done with an unknown code");

    $display("model_code = %0d", code);
    $display("model_amp_mv = %.3f", 1e3 * model.amplitude_at(int'(code)));

    // EVERY CODE
    valid_codes = 0;
    for (int c = 0; c < 32; c++) begin
      $display("model_code_amp_mv = %.3f", 1e3 * model.amplitude_at(c));
      $display("model_code_f_ghz = %.4f", 1e-9 * model.frequency());
      $display("model_code_valid = %0d", model.valid_at(c));
      if (model.valid_at(c)) valid_codes++;
    end
    $display("valid_codes = %0d", valid_codes);

    // TUNING TABLE
    // vtune 0.4, 0.85 and 1.3 V: the ends and middle of its range
    for (int b = 0; b < 16; b++)
      for (int p = 0; p < 3; p++)
        $display("model_tune %0d %.2f %.6e", b, 0.4 + 0.45 * p, model.frequency_at(b, 0.4 + 0.45 * p));

    // CHANNELS
    // +cuelc_channel_low=B and +cuelc_channel_high=B: the searched code is corrected at each
    // band in turn, from and back to the search's band
    searched = code;
    search_band = band;
    if ($value$plusargs("cuelc_channel_low=%d", channel_band)) channel("low", channel_band);
    if ($value$plusargs("cuelc_channel_high=%d", channel_band)) channel("high", channel_band);
    $finish;
  end

endmodule

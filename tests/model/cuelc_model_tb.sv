`timescale 1ns / 1ps

module cuelc_model_tb;

  localparam real PI = 3.14159265358979323846;

  logic       en = 1'b0;
  logic [4:0] code = 5'd0;
  logic       clkb = 1'b0;
  logic [3:0] band = 4'd0;
  real        vtune = 0.85;
  real        amp_v, freq_hz, det_v;
  logic       cmp, tail_low, pair_triode, a_high, valid, tune_outside;

  cuelc_model model (.*);

  int    checks = 0;
  int    failures = 0;
  string model_case;

  // CHECKS
  task automatic check_real(input string name, input real got, input real want,
                            input real tolerance);
    checks++;
    if (got - want <= tolerance && want - got <= tolerance)
      $display("PASS %s: %.10g (want %.10g)", name, got, want);
    else begin
      failures++;
      $display("FAIL %s: %.10g (want %.10g +- %.3g)", name, got, want, tolerance);
    end
  endtask

  task automatic check_bit(input string name, input logic got, input logic want);
    checks++;
    if (got === want) $display("PASS %s: %b", name, got);
    else begin
      failures++;
      $display("FAIL %s: %b (want %b)", name, got, want);
    end
  endtask

  task automatic decide();
    #10 clkb = 1'b1;
    #10 clkb = 1'b0;
  endtask

  task automatic present(input int c, input logic enable);
    code = 5'(c);
    en = enable;
    #1;
  endtask

  // LAW CASE
  // law.params, or the same file with points 1 and 2 swapped: every answer is the same.
  task automatic law_case();
    int    valid_codes, tail_low_codes;
    string low, high;  // which fit point sits at code 0 and which at 31

    low  = model.parameter_value("fit_code_1") == 0 ? "1" : "2";
    high = low == "1" ? "2" : "1";

    // a^3/3 - 2a + d = 0 is met by a = 0.3 at d = 0.6 - 0.009, and by a = 0.6 at d = 1.2 - 0.072
    check_real("cubic root at d = 0.591", model.cubic_root(0.591), 0.3, 1e-9);
    check_real("cubic root at d = 1.128", model.cubic_root(1.128), 0.6, 1e-9);
    // a root exists up to d = 4 sqrt(2) / 3 = 1.8856
    check_bit("root at d = 1.885", model.has_root(1.885), 1'b1);
    check_bit("no root at d = 1.887", model.has_root(1.887), 1'b0);

    // sqrt(I_D) 0.03 and 0.04 at V_GS 0.9 and 0.95 V: slope 0.2, k = 2 x 0.2^2,
    // V_T = 0.9 - 0.03 / 0.2
    check_real("pair k", model.pair_k, 0.08, 1e-12);
    check_real("pair V_T", model.pair_vt, 0.75, 1e-12);
    // sqrt(I) 4e-3 and 8e-3 at 0.7 and 0.9 V: slope 0.02, k = 8e-4, V_T = 0.5,
    // V_dsat = sqrt(2 x 36 uA / 8e-4) = 0.3
    check_real("dac k", model.dac_k, 8e-4, 1e-15);
    check_real("dac V_T", model.dac_vt, 0.5, 1e-12);
    check_real("dac V_dsat", model.dac_vdsat, 0.3, 1e-12);

    // V_s = sqrt(2 x 2.025 mA / 0.08) = sqrt(0.050625)
    check_real("V_s at code 5", model.swing_at(5), 0.225, 1e-12);

    // kappa makes the model meet the fit amplitudes exactly
    check_real("amplitude at fit code 0", model.amplitude_at(0), 0.44, 1e-12);
    check_real("amplitude at fit code 31", model.amplitude_at(31), 0.81, 1e-12);
    // a = sqrt(0.045) / 0.44, d = pi sqrt(0.045) / (1.8 mA x 370), kappa = d / (2a - a^3/3)
    check_real("a at code 0", model.ratio_at(0), 0.4821182599, 1e-9);
    check_real("kappa at code 0", model.kappa_at(0), 1.0795861496, 1e-9);
    check_real("kappa at code 31", model.kappa_at(31), 1.0969071939, 1e-9);
    // kappa 15/31 of the way, d = 0.8533565992, root of the cubic at d / kappa by bisection
    check_real("kappa at code 15", model.kappa_at(15), 1.0879673001, 1e-9);
    check_real("amplitude at code 15", model.amplitude_at(15), 0.6170915140, 1e-9);
    check_real("amplitude at code 5", model.amplitude_at(5), 0.4987710460, 1e-9);
    check_real("amplitude at code 6", model.amplitude_at(6), 0.5105554118, 1e-9);

    // one fit code: kappa holds 1.0795861496 at every code, a = 0.3550398595 at code 31
    model.set_parameter({"fit_amp_", high}, 0.44);
    model.set_parameter({"fit_code_", high}, 0);
    check_real("one fit code, kappa at code 31", model.kappa_at(31), 1.0795861496, 1e-9);
    check_real("one fit code, amplitude at code 31", model.amplitude_at(31), 0.7966505870, 1e-9);
    check_real("one fit code, amplitude at code 0", model.amplitude_at(0), 0.44, 1e-12);
    model.set_parameter({"fit_code_", high}, 31);
    model.set_parameter({"fit_amp_", high}, 0.81);
    check_real("two fit codes again, amplitude at code 31", model.amplitude_at(31), 0.81, 1e-12);

    // 1 / (2 pi sqrt(2 nH x 2 pF))
    check_real("frequency", model.frequency(), 2516460605.2, 1.0);

    // without band keys the band and vtune move nothing
    band  = 4'd9;
    vtune = 1.2;
    #1;
    check_real("frequency at band 9, vtune 1.2 V, no band keys", model.frequency(), 2516460605.2,
               1.0);
    check_real("amplitude at code 15, band 9, no band keys", model.amplitude_at(15),
               0.6170915140, 1e-9);
    band  = 4'd0;
    vtune = 0.85;

    // gain (0.265 - 0.125) / (0.7 - 0.3), offset 0.125 - 0.35 x 0.3
    check_real("detector gain", model.det_gain, 0.35, 1e-12);
    check_real("detector offset", model.det_offset, 0.02, 1e-12);
    check_real("reading at 0.5 V", model.reading(0.5), 0.195, 1e-12);
    // (thr_rep + cmp_offset - offset) / gain = (0.193 + 0.002 - 0.02) / 0.35
    check_real("target amplitude", model.target_amplitude(), 0.5, 1e-12);

    // outputs at the present code
    present(6, 1'b1);
    check_real("amp_v at code 6", amp_v, 0.5105554118, 1e-9);
    check_real("det_v at code 6", det_v, 0.35 * 0.5105554118 + 0.02, 1e-9);
    check_real("freq_hz at code 6", freq_hz, 2516460605.2, 1.0);
    present(6, 1'b0);
    check_real("amp_v with en = 0", amp_v, 0.0, 0.0);
    check_real("det_v with en = 0", det_v, 0.02, 1e-12);

    // comparator: 0.4988 V at code 5 and 0.5106 V at code 6 against 0.5 V
    present(5, 1'b1);
    decide();
    check_bit("cmp at code 5", cmp, 1'b0);
    present(6, 1'b1);
    check_bit("cmp holds until clkb rises", cmp, 1'b0);
    decide();
    check_bit("cmp at code 6", cmp, 1'b1);
    present(5, 1'b1);
    check_bit("cmp holds after the code falls", cmp, 1'b1);
    decide();
    check_bit("cmp at code 5 again", cmp, 1'b0);

    // det - thr at code 6 is 0.1986944 - thr_rep, against cmp_offset 2 mV
    present(6, 1'b1);
    model.set_parameter("thr_rep", 0.1957);
    decide();
    check_bit("cmp at det - thr = 3 mV", cmp, 1'b1);
    model.set_parameter("thr_rep", 0.1977);
    decide();
    check_bit("cmp at det - thr = 1 mV", cmp, 1'b0);
    model.set_parameter("thr_rep", 0.193);

    // tail_low below V_dsat + 50 mV = 0.35 V; the file's tails sit at 0.85 V and above
    valid_codes = 0;
    tail_low_codes = 0;
    for (int c = 0; c < 32; c++) begin
      if (model.tail_low_at(c)) tail_low_codes++;
      if (model.valid_at(c)) valid_codes++;
    end
    check_real("codes with tail_low", tail_low_codes, 0, 0);
    model.set_parameter("vtail_5", 0.34);
    check_bit("tail_low at vtail 0.34 V", model.tail_low_at(5), 1'b1);
    check_bit("valid at vtail 0.34 V", model.valid_at(5), 1'b0);
    present(5, 1'b1);
    check_bit("tail_low output at vtail 0.34 V", tail_low, 1'b1);
    check_bit("valid output at vtail 0.34 V", valid, 1'b0);
    model.set_parameter("vtail_5", 0.36);
    check_bit("tail_low at vtail 0.36 V", model.tail_low_at(5), 1'b0);
    check_bit("valid at vtail 0.36 V", model.valid_at(5), 1'b1);
    #1;
    check_bit("tail_low output at vtail 0.36 V", tail_low, 1'b0);
    model.set_parameter("vtail_5", 0.892);

    // pair_triode above V_T - 50 mV = 0.7 V: 0.6886 V at code 21, 0.7006 V at code 22
    check_bit("pair_triode at code 21", model.pair_triode_at(21), 1'b0);
    check_bit("valid at code 21", model.valid_at(21), 1'b1);
    check_bit("pair_triode at code 22", model.pair_triode_at(22), 1'b1);
    check_bit("valid at code 22", model.valid_at(22), 1'b0);
    present(22, 1'b1);
    check_bit("pair_triode output at code 22", pair_triode, 1'b1);
    check_bit("valid output at code 22", valid, 1'b0);
    present(21, 1'b1);
    check_bit("pair_triode output at code 21", pair_triode, 1'b0);
    check_bit("valid output at code 21", valid, 1'b1);

    // codes 0 to 21 are valid
    check_real("valid codes", valid_codes, 22, 0);

    // a = sqrt(0.045) / fit_amp at code 0: 0.8485 at 0.25 V, 0.7576 at 0.28 V
    check_bit("a_high at code 0", model.a_high_at(0), 1'b0);
    model.set_parameter({"fit_amp_", low}, 0.25);
    check_real("a at fit amplitude 0.25 V", model.ratio_at(0), 0.8485281374, 1e-9);
    check_bit("a_high at a = 0.8485", model.a_high_at(0), 1'b1);
    check_bit("valid at a = 0.8485", model.valid_at(0), 1'b0);
    present(0, 1'b1);
    check_bit("a_high output at a = 0.8485", a_high, 1'b1);
    model.set_parameter({"fit_amp_", low}, 0.28);
    check_bit("a_high at a = 0.7576", model.a_high_at(0), 1'b0);
    #1;
    check_bit("a_high output at a = 0.7576", a_high, 1'b0);
    model.set_parameter({"fit_amp_", low}, 0.44);

    // 0.1 mA at code 5: V_s = 0.05, d = pi 0.05 / (0.1 mA x 370) = 4.245, past 1.886 with kappa
    model.set_parameter("iss_5", 1e-4);
    check_bit("a_high with no root", model.a_high_at(5), 1'b1);
    check_bit("valid with no root", model.valid_at(5), 1'b0);
    check_real("amplitude with no root", model.amplitude_at(5), 0.0, 0.0);
    model.set_parameter("iss_5", 2.025e-3);
    check_bit("a_high at code 5", model.a_high_at(5), 1'b0);
  endtask

  // BAND CASE
  // band.params: law.params with the bank, the varactor and r_l_band_N = 385 - 5 N ohm
  task automatic band_case();
    check_bit("band keys read", model.has_tank && model.has_loss, 1'b1);

    // varactor: 0.3 pF at 0.4 V, 0.25 pF at 0.7 V, 0.15 pF at 1.3 V, straight between
    check_real("varactor at 0.4 V", model.varactor_at(0.4), 0.30e-12, 1e-18);
    check_real("varactor at 0.55 V", model.varactor_at(0.55), 0.275e-12, 1e-18);
    check_real("varactor at 0.7 V", model.varactor_at(0.7), 0.25e-12, 1e-18);
    check_real("varactor at 1.0 V", model.varactor_at(1.0), 0.20e-12, 1e-18);
    check_real("varactor at 1.3 V", model.varactor_at(1.3), 0.15e-12, 1e-18);

    // 1 / (2 pi sqrt(2 nH x C)), C = 1.5 pF + bits + varactor
    check_real("frequency at band 0, 0.85 V (1.725 pF)", model.frequency_at(0, 0.85),
               2709633694.19, 1.0);
    check_real("frequency at band 5, 0.85 V (1.975 pF)", model.frequency_at(5, 0.85),
               2532337485.79, 1.0);
    check_real("frequency at band 1, 0.4 V (1.85 pF)", model.frequency_at(1, 0.4),
               2616491146.89, 1.0);
    check_real("frequency at band 2, 0.4 V (1.9 pF)", model.frequency_at(2, 0.4),
               2581834104.84, 1.0);
    check_real("frequency at band 15, 1.3 V (2.4 pF)", model.frequency_at(15, 1.3),
               2297203730.92, 1.0);
    // the carry from band 7 (2.075 pF) to band 8 (2.125 pF)
    check_real("band step 7 to 8 at 0.85 V", model.frequency_at(7, 0.85)
               - model.frequency_at(8, 0.85), 29238471.92, 1.0);

    band  = 4'd5;
    vtune = 0.85;
    present(0, 1'b1);
    check_real("freq_hz at band 5, 0.85 V", freq_hz, 2532337485.79, 1.0);
    check_bit("tune_outside at band 5, 0.85 V", tune_outside, 1'b0);

    // amplitude at code 0: kappa from r_l = 370 ohm, so band 3 (370 ohm) meets fit_amp_1
    check_real("amplitude at code 0, band 3", model.amplitude_in(0, 3), 0.44, 1e-12);
    check_real("amplitude at code 0, band 0 (385 ohm)", model.amplitude_in(0, 0), 0.4593603717,
               1e-9);
    check_real("amplitude at code 0, band 15 (310 ohm)", model.amplitude_in(0, 15),
               0.3614951224, 1e-9);
    band = 4'd15;
    present(0, 1'b1);
    check_real("amp_v at code 0, band 15", amp_v, 0.3614951224, 1e-9);
    check_real("amplitude_at follows the band input", model.amplitude_at(0), 0.3614951224, 1e-9);

    // vtune range, 0.4 to 1.3 V; outside, the end segment goes on
    band = 4'd0;
    vtune = 0.4;
    #1;
    check_bit("tune_outside at 0.4 V", tune_outside, 1'b0);
    vtune = 1.3;
    #1;
    check_bit("tune_outside at 1.3 V", tune_outside, 1'b0);
    vtune = 0.39;
    #1;
    check_bit("tune_outside at 0.39 V", tune_outside, 1'b1);
    vtune = 1.4;
    #1;
    check_bit("tune_outside at 1.4 V", tune_outside, 1'b1);
    check_real("freq_hz at 1.4 V, not held at 1.3 V (1.6333 pF)", freq_hz, 2784631432.98, 1.0);
    check_real("amp_v at 1.4 V still given", amp_v, 0.4593603717, 1e-9);
    vtune = 0.85;
    #1;
    check_bit("tune_outside back at 0.85 V", tune_outside, 1'b0);

    band = 4'bx01x;
    #1;
    check_bit("tune_outside with band unknown", tune_outside, 1'b1);
    check_real("amp_v with band unknown", amp_v, 0.0, 0.0);
    check_real("freq_hz with band unknown", freq_hz, 0.0, 0.0);
    band = 4'd0;
    #1;
    check_bit("tune_outside with band 0", tune_outside, 1'b0);
  endtask

  // FULL CASE
  // band.params with var_c_full_N: band 0 takes var_c, band 15 var_c_full, and a band between
  // weights them by the share of the bank's 0.75 pF that is on
  task automatic full_case();
    check_bit("full table read", model.has_full, 1'b1);

    check_real("varactor at band 0, 0.55 V", model.varactor_in(0, 0.55), 0.275e-12, 1e-18);
    check_real("varactor_at keeps the table with every bit off", model.varactor_at(1.0),
               0.20e-12, 1e-18);
    check_real("varactor at band 15, 0.55 V", model.varactor_in(15, 0.55), 0.255e-12, 1e-18);
    check_real("varactor at band 15, 1.0 V", model.varactor_in(15, 1.0), 0.21e-12, 1e-18);
    // band 5 has 0.25 pF of 0.75 pF on, band 10 has 0.5 pF
    check_real("varactor at band 5, 1.0 V (a third on)", model.varactor_in(5, 1.0),
               0.2033333333e-12, 1e-18);
    check_real("varactor at band 10, 0.4 V (two thirds on)", model.varactor_in(10, 0.4),
               0.28e-12, 1e-18);

    check_real("frequency at band 0, 0.85 V (1.725 pF)", model.frequency_at(0, 0.85),
               2709633694.19, 1.0);
    check_real("frequency at band 15, 1.3 V (2.43 pF)", model.frequency_at(15, 1.3),
               2282979422.45, 1.0);
    check_real("frequency at band 5, 1.0 V (1.95333 pF)", model.frequency_at(5, 1.0),
               2546343288.12, 1.0);
    check_real("frequency at band 10, 0.4 V (2.28 pF)", model.frequency_at(10, 0.4),
               2356881298.26, 1.0);
    check_real("frequency at band 15, 1.4 V (the end segment extended, 2.42 pF)",
               model.frequency_at(15, 1.4), 2287691459.29, 1.0);

    band  = 4'd15;
    vtune = 1.3;
    present(0, 1'b1);
    check_real("freq_hz at band 15, 1.3 V", freq_hz, 2282979422.45, 1.0);
  endtask

  // SMALL D CASE
  // k = 800 A/V^2 leaves d near 0.01, where V_p = (2/pi) I_ss R_L to a few parts in 1e7.
  task automatic small_d_case();
    int probe [5] = '{0, 5, 15, 30, 31};
    real limit;

    check_real("pair k", model.pair_k, 800.0, 1e-6);
    check_real("pair V_T", model.pair_vt, 0.75, 1e-9);
    foreach (probe[i]) begin
      limit = 2.0 / PI * model.parameter_value($sformatf("iss_%0d", probe[i])) * 370.0;
      check_real($sformatf("amplitude at code %0d against (2/pi) I_ss R_L", probe[i]),
                 model.amplitude_at(probe[i]), limit, 1e-5 * limit);
    end
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("model_case=%s", model_case))
      $fatal(1, "cuelc_model_tb: no case, give +model_case=law, band, full or small_d");
    wait (model.loaded);
    #1;
    if (model_case == "law") law_case();
    else if (model_case == "band") band_case();
    else if (model_case == "full") full_case();
    else if (model_case == "small_d") small_d_case();
    else $fatal(1, "cuelc_model_tb: unknown case %s", model_case);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (checks == 0 || failures != 0) begin
      $display("cuelc_model_tb: FAIL");
      $fatal(1, "cuelc_model_tb: %0d of %0d checks failed", failures, checks);
    end
    $display("cuelc_model_tb: PASS");
    $finish;
  end

endmodule

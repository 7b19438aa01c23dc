// Real-number model of the cuelc oscillator, its peak detector and comparator.
`timescale 1ns / 1ps

module cuelc_model (
    input  logic       en,
    input  logic [4:0] code,
    input  logic       clkb,         // comparator decides on its rise, holds between (SR latch)
    output real        amp_v,        // tank differential peak at the present code, 0 when en = 0
    output real        freq_hz,
    output real        det_v,        // detector reading det - rep
    output logic       cmp,          // 1 when the amplitude is above target
    output logic       tail_low,
    output logic       pair_triode,
    output logic       a_high,
    output logic       valid
);

  localparam int  CODES   = 32;
  localparam real PI      = 3.14159265358979323846;
  localparam real MARGIN  = 0.05;  // V, kept by the tail_low and pair_triode flags
  localparam real A_LIMIT = 0.8;   // the quadratic fundamental holds up to here

  // PARAMETER KEYS
  localparam int ISS        = 0;
  localparam int VTAIL      = ISS + CODES;
  localparam int VTANK      = VTAIL + CODES;
  localparam int VDD        = VTANK + CODES;
  localparam int DAC_VGS_LO = VDD + 1;
  localparam int DAC_I_LO   = VDD + 2;
  localparam int DAC_VGS_HI = VDD + 3;
  localparam int DAC_I_HI   = VDD + 4;
  localparam int DAC_I_NOM  = VDD + 5;
  localparam int R_L        = VDD + 6;
  localparam int L_TANK     = VDD + 7;
  localparam int C_TANK     = VDD + 8;
  localparam int FIT_CODE_1 = VDD + 9;
  localparam int FIT_AMP_1  = VDD + 10;
  localparam int FIT_CODE_2 = VDD + 11;
  localparam int FIT_AMP_2  = VDD + 12;
  localparam int DET_AMP_1  = VDD + 13;
  localparam int DET_READ_1 = VDD + 14;
  localparam int DET_AMP_2  = VDD + 15;
  localparam int DET_READ_2 = VDD + 16;
  localparam int THR_REP    = VDD + 17;
  localparam int CMP_OFFSET = VDD + 18;
  localparam int KEYS       = VDD + 19;

  string key_name [KEYS];
  real   value    [KEYS];

  // DERIVED CONSTANTS
  real pair_k, pair_vt;           // square law through codes 0 and 31
  /* verilator lint_off UNUSEDSIGNAL */  // dac_vt is read by benches only
  real dac_k, dac_vt, dac_vdsat;  // diode at two currents, V_dsat at dac_i_nom
  /* verilator lint_on UNUSEDSIGNAL */
  real det_gain, det_offset;
  real kappa_1, kappa_2;          // fundamental's excess at the two fit codes
  int  fit_code_1, fit_code_2;
  bit  loaded = 1'b0;
  int  revision = 0;              // counts loads and overrides

  // KEY NAMES
  initial begin
    for (int c = 0; c < CODES; c++) begin
      key_name[ISS + c]   = $sformatf("iss_%0d", c);
      key_name[VTAIL + c] = $sformatf("vtail_%0d", c);
      key_name[VTANK + c] = $sformatf("vtank_%0d", c);
    end
    key_name[VDD]        = "vdd";
    key_name[DAC_VGS_LO] = "dac_vgs_lo";
    key_name[DAC_I_LO]   = "dac_i_lo";
    key_name[DAC_VGS_HI] = "dac_vgs_hi";
    key_name[DAC_I_HI]   = "dac_i_hi";
    key_name[DAC_I_NOM]  = "dac_i_nom";
    key_name[R_L]        = "r_l";
    key_name[L_TANK]     = "l_tank";
    key_name[C_TANK]     = "c_tank";
    key_name[FIT_CODE_1] = "fit_code_1";
    key_name[FIT_AMP_1]  = "fit_amp_1";
    key_name[FIT_CODE_2] = "fit_code_2";
    key_name[FIT_AMP_2]  = "fit_amp_2";
    key_name[DET_AMP_1]  = "det_amp_1";
    key_name[DET_READ_1] = "det_read_1";
    key_name[DET_AMP_2]  = "det_amp_2";
    key_name[DET_READ_2] = "det_read_2";
    key_name[THR_REP]    = "thr_rep";
    key_name[CMP_OFFSET] = "cmp_offset";
    load_parameters();
  end

  function automatic int key_index(input string name);
    for (int i = 0; i < KEYS; i++)
      if (key_name[i] == name) return i;
    return -1;
  endfunction

  // PARAMETER FILE
  task automatic load_parameters();
    string path, line, body, name, extra;
    int    fd, fields, cut, line_number;
    int    given_on [KEYS];
    real   number;

    if (!$value$plusargs("cuelc_params=%s", path))
      $fatal(1, "cuelc_model: no parameter file, give +cuelc_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cuelc_model: cannot open parameter file %s", path);

    for (int i = 0; i < KEYS; i++) given_on[i] = 0;
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      cut = line.len();
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          cut = i;
          break;
        end
      while (cut > 0 && (line[cut - 1] == " " || line[cut - 1] == "\t" || line[cut - 1] == "\n"
                         || line[cut - 1] == "\r"))
        cut--;
      body = "";
      if (cut > 0) body = line.substr(0, cut - 1);
      name = "";
      extra = "";
      fields = $sscanf(body, "%s %g %s", name, number, extra);
      if (fields > 0) begin
        if (fields == 1)
          $fatal(1, "cuelc_model: %s line %0d: unparsed line '%s', want a name and a number",
                 path, line_number, body);
        if (fields == 3)
          $fatal(1, "cuelc_model: %s line %0d: unparsed line '%s', '%s' after the number",
                 path, line_number, body, extra);
        if (key_index(name) < 0)
          $fatal(1, "cuelc_model: %s line %0d: unknown key %s", path, line_number, name);
        if (given_on[key_index(name)] != 0)
          $fatal(1, "cuelc_model: %s line %0d: key %s given twice (first on line %0d)",
                 path, line_number, name, given_on[key_index(name)]);
        given_on[key_index(name)] = line_number;
        value[key_index(name)] = number;
      end
    end
    $fclose(fd);

    for (int i = 0; i < KEYS; i++)
      if (given_on[i] == 0) $fatal(1, "cuelc_model: %s: missing key %s", path, key_name[i]);

    derive();
    loaded = 1'b1;
    revision++;
  endtask

  // OVERRIDES
  task automatic set_parameter(input string name, input real number);
    if (key_index(name) < 0) $fatal(1, "cuelc_model: set_parameter: unknown key %s", name);
    value[key_index(name)] = number;
    derive();
    revision++;
  endtask

  function automatic real parameter_value(input string name);
    if (key_index(name) < 0) $fatal(1, "cuelc_model: parameter_value: unknown key %s", name);
    return value[key_index(name)];
  endfunction

  // TABLE BY CODE
  function automatic real iss(input int c);
    return value[ISS + c];
  endfunction

  function automatic real vgs(input int c);  // pair V_GS at I_D = iss / 2
    return value[VTANK + c] - value[VTAIL + c];
  endfunction

  // SQUARE LAW
  // sqrt(I_D) = sqrt(k/2) (V_GS - V_T) through two points
  task automatic square_law(input string device, input real vgs_1, input real id_1,
                            input real vgs_2, input real id_2, output real k, output real vt);
    real slope;
    if (id_1 <= 0.0 || id_2 <= 0.0 || vgs_1 == vgs_2)
      $fatal(1, "cuelc_model: %s: square law needs two positive currents at two V_GS", device);
    slope = ($sqrt(id_2) - $sqrt(id_1)) / (vgs_2 - vgs_1);
    if (slope <= 0.0)
      $fatal(1, "cuelc_model: %s: current falls as V_GS rises (%g A at %g V, %g A at %g V)",
             device, id_1, vgs_1, id_2, vgs_2);
    k  = 2.0 * slope * slope;
    vt = vgs_1 - $sqrt(id_1) / slope;
  endtask

  function automatic int fit_code(input string name, input real number);
    int c;
    c = int'(number);
    if (real'(c) != number || c < 0 || c >= CODES)
      $fatal(1, "cuelc_model: %s = %g is not a code 0..31", name, number);
    return c;
  endfunction

  // DERIVATION
  task automatic derive();
    for (int c = 0; c < CODES; c++)
      if (iss(c) <= 0.0) $fatal(1, "cuelc_model: %s must be positive", key_name[ISS + c]);
    if (value[R_L] <= 0.0 || value[L_TANK] <= 0.0 || value[C_TANK] <= 0.0)
      $fatal(1, "cuelc_model: r_l, l_tank and c_tank must be positive");

    square_law("pair", vgs(0), iss(0) / 2.0, vgs(CODES - 1), iss(CODES - 1) / 2.0, pair_k, pair_vt);
    square_law("dac", value[DAC_VGS_LO], value[DAC_I_LO], value[DAC_VGS_HI], value[DAC_I_HI],
               dac_k, dac_vt);
    dac_vdsat = $sqrt(2.0 * value[DAC_I_NOM] / dac_k);

    if (value[DET_AMP_1] == value[DET_AMP_2])
      $fatal(1, "cuelc_model: det_amp_1 and det_amp_2 are equal, the detector gain is undefined");
    det_gain   = (value[DET_READ_2] - value[DET_READ_1]) / (value[DET_AMP_2] - value[DET_AMP_1]);
    det_offset = value[DET_READ_1] - det_gain * value[DET_AMP_1];

    fit_code_1 = fit_code("fit_code_1", value[FIT_CODE_1]);
    fit_code_2 = fit_code("fit_code_2", value[FIT_CODE_2]);
    if (fit_code_1 == fit_code_2 && value[FIT_AMP_1] != value[FIT_AMP_2])
      $fatal(1, "cuelc_model: fit_amp_1 %g V and fit_amp_2 %g V at one code %0d",
             value[FIT_AMP_1], value[FIT_AMP_2], fit_code_1);
    kappa_1 = kappa_fit(fit_code_1, value[FIT_AMP_1]);
    kappa_2 = kappa_fit(fit_code_2, value[FIT_AMP_2]);
  endtask

  // CLIPPED-SINUSOID LAW
  function automatic real swing_at(input int c);  // V_s
    return $sqrt(2.0 * iss(c) / pair_k);
  endfunction

  function automatic real law_d(input int c);
    return PI * swing_at(c) / (iss(c) * value[R_L]);
  endfunction

  function automatic bit has_root(input real d);
    return d > 0.0 && (12.0 * d) ** 2 <= 512.0;
  endfunction

  // a^3/3 - 2a + d = 0, the root in 0..sqrt(2)
  function automatic real cubic_root(input real d);
    real theta;
    theta = $atan2($sqrt(512.0 - (12.0 * d) ** 2), 12.0 * d);
    return 2.0 * $sqrt(2.0) * $cos(theta / 3.0 + PI / 3.0);
  endfunction

  // The fit amplitude sets a = V_s / V_p, and kappa is what makes that a the cubic's root.
  function automatic real kappa_fit(input int c, input real amplitude);
    real a;
    if (amplitude <= 0.0 || swing_at(c) / amplitude >= $sqrt(2.0))
      $fatal(1, "cuelc_model: fit amplitude %g V at code %0d is below V_s / sqrt(2) = %g V",
             amplitude, c, swing_at(c) / $sqrt(2.0));
    a = swing_at(c) / amplitude;
    return law_d(c) / (2.0 * a - a ** 3 / 3.0);
  endfunction

  // Outside the fit codes kappa holds its nearer end value.
  function automatic real kappa_at(input int c);
    real t;
    if (fit_code_1 == fit_code_2) return kappa_1;
    t = real'(c - fit_code_1) / real'(fit_code_2 - fit_code_1);
    if (t < 0.0) t = 0.0;
    if (t > 1.0) t = 1.0;
    return kappa_1 + t * (kappa_2 - kappa_1);
  endfunction

  function automatic real ratio_at(input int c);  // a = V_s / V_p
    if (!has_root(law_d(c) / kappa_at(c))) return 0.0;
    return cubic_root(law_d(c) / kappa_at(c));
  endfunction

  function automatic real amplitude_at(input int c);
    if (!has_root(law_d(c) / kappa_at(c))) return 0.0;
    return swing_at(c) / ratio_at(c);
  endfunction

  function automatic real frequency();
    return 1.0 / (2.0 * PI * $sqrt(value[L_TANK] * value[C_TANK]));
  endfunction

  // VALIDITY FLAGS
  function automatic bit tail_low_at(input int c);
    return value[VTAIL + c] < dac_vdsat + MARGIN;
  endfunction

  // The on device's drain falls by V_p/2 as its gate rises by V_p/2, so it reaches triode
  // at V_p = V_T whatever the tail potential.
  function automatic bit pair_triode_at(input int c);
    return amplitude_at(c) > pair_vt - MARGIN;
  endfunction

  function automatic bit a_high_at(input int c);
    return !has_root(law_d(c) / kappa_at(c)) || ratio_at(c) > A_LIMIT;
  endfunction

  function automatic bit valid_at(input int c);
    return !(tail_low_at(c) || pair_triode_at(c) || a_high_at(c));
  endfunction

  // DETECTOR AND COMPARATOR
  function automatic real reading(input real amplitude);  // det - rep
    return det_gain * amplitude + det_offset;
  endfunction

  function automatic real target_amplitude();  // where det - thr reaches cmp_offset
    return (value[THR_REP] + value[CMP_OFFSET] - det_offset) / det_gain;
  endfunction

  // OUTPUTS
  always @(en, code, revision) begin
    if (!loaded || $isunknown(en) || $isunknown(code)) begin
      amp_v       = 0.0;
      freq_hz     = loaded ? frequency() : 0.0;
      det_v       = loaded ? reading(0.0) : 0.0;
      tail_low    = 1'bx;
      pair_triode = 1'bx;
      a_high      = 1'bx;
      valid       = 1'bx;
    end else begin
      amp_v       = en ? amplitude_at(int'(code)) : 0.0;
      freq_hz     = frequency();
      det_v       = reading(amp_v);
      tail_low    = tail_low_at(int'(code));
      pair_triode = pair_triode_at(int'(code));
      a_high      = a_high_at(int'(code));
      valid       = valid_at(int'(code));
    end
  end

  initial cmp = 1'b0;

  always @(posedge clkb)
    cmp <= (det_v - value[THR_REP]) > value[CMP_OFFSET];

endmodule

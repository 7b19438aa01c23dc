// Real-number model of the cuelc oscillator, its peak detector and comparator.
`timescale 1ns / 1ps

module cuelc_model (
    input  logic       en,
    input  logic [4:0] code,
    input  logic       clkb,         // comparator decides on its rise, holds between (SR latch)
    input  logic [3:0] band,         // bank code k3..k0, 0 is the highest frequency
    input  real        vtune,        // varactor control (V)
    output real        amp_v,        // tank differential peak at the present code, 0 when en = 0
    output real        freq_hz,
    output real        det_v,        // detector reading det - rep
    output logic       cmp,          // 1 when the amplitude is above target
    output logic       tail_low,
    output logic       pair_triode,
    output logic       a_high,
    output logic       valid,
    output logic       tune_outside  // band unknown or vtune outside 0.4 to 1.3 V
);

  localparam int  CODES   = 32;
  localparam real PI      = 3.14159265358979323846;
  localparam real MARGIN  = 0.05;  // V, kept by the tail_low and pair_triode flags
  localparam real A_LIMIT = 0.8;   // the quadratic fundamental holds up to here
  localparam int  BANDS   = 16;
  localparam int  BITS    = 4;
  localparam int  VAR_POINTS = 16;  // at most, from var_vtune_0 up
  localparam real VTUNE_LOW  = 0.4;
  localparam real VTUNE_HIGH = 1.3;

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
  localparam int C_FIXED    = VDD + 19;  // band keys from here on, optional
  localparam int C_BIT      = C_FIXED + 1;
  localparam int VAR_VTUNE  = C_BIT + BITS;
  localparam int VAR_C      = VAR_VTUNE + VAR_POINTS;
  localparam int R_L_BAND   = VAR_C + VAR_POINTS;
  localparam int VAR_C_FULL = R_L_BAND + BANDS;  // varactor with every bit on, optional
  localparam int KEYS       = VAR_C_FULL + VAR_POINTS;

  string key_name [KEYS];
  real   value    [KEYS];
  int    given_on [KEYS];  // line of each key in the file, 0 when absent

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
  bit  has_tank = 1'b0;           // c_fixed, c_bit_N and the varactor points given
  bit  has_loss = 1'b0;           // r_l_band_N given
  bit  has_full = 1'b0;           // var_c_full_N given
  int  var_points = 0;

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
    key_name[C_FIXED]    = "c_fixed";
    for (int k = 0; k < BITS; k++) key_name[C_BIT + k] = $sformatf("c_bit_%0d", k);
    for (int p = 0; p < VAR_POINTS; p++) begin
      key_name[VAR_VTUNE + p] = $sformatf("var_vtune_%0d", p);
      key_name[VAR_C + p]     = $sformatf("var_c_%0d", p);
    end
    for (int b = 0; b < BANDS; b++) key_name[R_L_BAND + b] = $sformatf("r_l_band_%0d", b);
    for (int p = 0; p < VAR_POINTS; p++) key_name[VAR_C_FULL + p] = $sformatf("var_c_full_%0d", p);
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

    for (int i = 0; i < C_FIXED; i++)
      if (given_on[i] == 0) $fatal(1, "cuelc_model: %s: missing key %s", path, key_name[i]);

    // BAND KEYS
    // Each group is all or none. Without it the single c_tank or r_l applies at every band.
    has_tank = group_given(C_FIXED, R_L_BAND);
    if (has_tank) begin
      for (int i = C_FIXED; i < VAR_VTUNE; i++)
        if (given_on[i] == 0) missing_in_group(path, key_name[i], C_FIXED);
      var_points = 0;
      while (var_points < VAR_POINTS && given_on[VAR_VTUNE + var_points] != 0) var_points++;
      for (int p = 0; p < VAR_POINTS; p++) begin
        if (p < var_points && given_on[VAR_C + p] == 0)
          missing_in_group(path, key_name[VAR_C + p], C_FIXED);
        if (p >= var_points && (given_on[VAR_VTUNE + p] != 0 || given_on[VAR_C + p] != 0))
          missing_in_group(path, key_name[VAR_VTUNE + var_points], C_FIXED);
      end
      if (var_points < 2)
        missing_in_group(path, key_name[VAR_VTUNE + var_points], C_FIXED);
    end
    has_loss = group_given(R_L_BAND, VAR_C_FULL);
    if (has_loss)
      for (int i = R_L_BAND; i < VAR_C_FULL; i++)
        if (given_on[i] == 0) missing_in_group(path, key_name[i], R_L_BAND);
    has_full = group_given(VAR_C_FULL, KEYS);
    if (has_full) begin
      if (!has_tank) missing_in_group(path, key_name[C_FIXED], VAR_C_FULL);
      for (int p = 0; p < VAR_POINTS; p++) begin
        if (p < var_points && given_on[VAR_C_FULL + p] == 0)
          missing_in_group(path, key_name[VAR_C_FULL + p], VAR_C_FULL);
        if (p >= var_points && given_on[VAR_C_FULL + p] != 0)
          missing_in_group(path, key_name[VAR_VTUNE + var_points], VAR_C_FULL);
      end
    end

    derive();
    loaded = 1'b1;
    revision++;
  endtask

  function automatic bit group_given(input int from, input int to);
    for (int i = from; i < to; i++)
      if (given_on[i] != 0) return 1'b1;
    return 1'b0;
  endfunction

  task automatic missing_in_group(input string path, input string missing, input int from);
    int seen;
    seen = from;
    while (given_on[seen] == 0) seen++;
    $fatal(1, "cuelc_model: %s: missing key %s (%s is given on line %0d, so its group must be)",
           path, missing, key_name[seen], given_on[seen]);
  endtask

  function automatic bit in_use(input int i);
    if (i >= VAR_C_FULL) return has_full && i - VAR_C_FULL < var_points;
    if (i >= R_L_BAND) return has_loss;
    if (i >= VAR_VTUNE) return has_tank && (i - VAR_VTUNE) % VAR_POINTS < var_points;
    if (i >= C_FIXED) return has_tank;
    return 1'b1;
  endfunction

  // OVERRIDES
  task automatic set_parameter(input string name, input real number);
    if (key_index(name) < 0) $fatal(1, "cuelc_model: set_parameter: unknown key %s", name);
    if (!in_use(key_index(name)))
      $fatal(1, "cuelc_model: set_parameter: %s is not in the parameter file", name);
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

    if (has_tank) begin
      for (int i = C_FIXED; i < VAR_VTUNE; i++)
        if (value[i] <= 0.0) $fatal(1, "cuelc_model: %s must be positive", key_name[i]);
      for (int p = 0; p < var_points; p++) begin
        // the characterisation counts both tables from their least point, so one point is 0
        if (value[VAR_C + p] < 0.0)
          $fatal(1, "cuelc_model: %s must not be negative", key_name[VAR_C + p]);
        if (has_full && value[VAR_C_FULL + p] < 0.0)
          $fatal(1, "cuelc_model: %s must not be negative", key_name[VAR_C_FULL + p]);
        if (p > 0 && value[VAR_VTUNE + p] <= value[VAR_VTUNE + p - 1])
          $fatal(1, "cuelc_model: %s = %g V is not above %s = %g V", key_name[VAR_VTUNE + p],
                 value[VAR_VTUNE + p], key_name[VAR_VTUNE + p - 1], value[VAR_VTUNE + p - 1]);
      end
      if (value[VAR_VTUNE] > VTUNE_LOW || value[VAR_VTUNE + var_points - 1] < VTUNE_HIGH)
        $fatal(1, "cuelc_model: var_vtune_0 to %s (%g to %g V) must span vtune %g to %g V",
               key_name[VAR_VTUNE + var_points - 1], value[VAR_VTUNE],
               value[VAR_VTUNE + var_points - 1], VTUNE_LOW, VTUNE_HIGH);
    end
    if (has_loss)
      for (int b = 0; b < BANDS; b++)
        if (value[R_L_BAND + b] <= 0.0)
          $fatal(1, "cuelc_model: %s must be positive", key_name[R_L_BAND + b]);
  endtask

  // CLIPPED-SINUSOID LAW
  function automatic real swing_at(input int c);  // V_s
    return $sqrt(2.0 * iss(c) / pair_k);
  endfunction

  // The fit amplitudes were taken with the tank of r_l, so kappa is fitted with r_l. Any
  // band's amplitude then uses that band's r_l_band_N.
  function automatic real law_d_with(input int c, input real load);
    return PI * swing_at(c) / (iss(c) * load);
  endfunction

  function automatic real load_at(input int b);  // R_L
    return has_loss ? value[R_L_BAND + b] : value[R_L];
  endfunction

  function automatic int present_band();
    if ($isunknown(band)) begin
      if (has_tank || has_loss) $fatal(1, "cuelc_model: band is unknown");
      return 0;
    end
    return int'(band);
  endfunction

  function automatic real law_d_in(input int c, input int b);
    return law_d_with(c, load_at(b));
  endfunction

  function automatic real law_d(input int c);
    return law_d_in(c, present_band());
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
    return law_d_with(c, value[R_L]) / (2.0 * a - a ** 3 / 3.0);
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

  function automatic real ratio_in(input int c, input int b);  // a = V_s / V_p
    if (!has_root(law_d_in(c, b) / kappa_at(c))) return 0.0;
    return cubic_root(law_d_in(c, b) / kappa_at(c));
  endfunction

  function automatic real amplitude_in(input int c, input int b);
    if (!has_root(law_d_in(c, b) / kappa_at(c))) return 0.0;
    return swing_at(c) / ratio_in(c, b);
  endfunction

  function automatic real ratio_at(input int c);
    return ratio_in(c, present_band());
  endfunction

  function automatic real amplitude_at(input int c);
    return amplitude_in(c, present_band());
  endfunction

  // TANK CAPACITANCE
  // Outside the varactor's points the end segment is extended, and tune_outside is raised.
  function automatic real table_at(input int first, input real v);
    int p;
    p = 0;
    while (p < var_points - 2 && v > value[VAR_VTUNE + p + 1]) p++;
    return value[first + p] + (v - value[VAR_VTUNE + p])
           * (value[first + p + 1] - value[first + p])
           / (value[VAR_VTUNE + p + 1] - value[VAR_VTUNE + p]);
  endfunction

  function automatic real varactor_at(input real v);  // every bit off
    return table_at(VAR_C, v);
  endfunction

  function automatic real bank_at(input int b);
    real c;
    c = 0.0;
    for (int k = 0; k < BITS; k++)
      if (b[k]) c += value[C_BIT + k];
    return c;
  endfunction

  // The running varactor differs between the two ends of the bank, so its two tables are
  // weighted by the share of the bank's capacitance that is on.
  function automatic real varactor_in(input int b, input real v);
    real share;
    if (!has_full) return varactor_at(v);
    share = bank_at(b) / bank_at(BANDS - 1);
    return (1.0 - share) * table_at(VAR_C, v) + share * table_at(VAR_C_FULL, v);
  endfunction

  function automatic real capacitance_at(input int b, input real v);
    if (!has_tank) return value[C_TANK];
    return value[C_FIXED] + bank_at(b) + varactor_in(b, v);
  endfunction

  function automatic real frequency_at(input int b, input real v);
    if (capacitance_at(b, v) <= 0.0) return 0.0;
    return 1.0 / (2.0 * PI * $sqrt(value[L_TANK] * capacitance_at(b, v)));
  endfunction

  function automatic real frequency();
    return frequency_at(present_band(), vtune);
  endfunction

  function automatic bit tune_outside_at(input real v);
    return $isunknown(band) || v < VTUNE_LOW || v > VTUNE_HIGH;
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
  bit  reported;        // tune_outside message given for reported_vtune
  real reported_vtune;

  always @(en, code, band, vtune, revision) begin
    tune_outside = tune_outside_at(vtune);
    if (loaded && tune_outside && (!reported || vtune != reported_vtune)) begin
      if ($isunknown(band)) $display("cuelc_model: at %.1f ns band is unknown", $realtime);
      else
        $display("cuelc_model: at %.1f ns vtune = %g V is outside %g to %g V", $realtime, vtune,
                 VTUNE_LOW, VTUNE_HIGH);
    end
    reported       = loaded && tune_outside;
    reported_vtune = vtune;

    if (!loaded || $isunknown(en) || $isunknown(code) || $isunknown(band)) begin
      amp_v       = 0.0;
      freq_hz     = !loaded || ($isunknown(band) && has_tank) ? 0.0
                    : frequency_at($isunknown(band) ? 0 : int'(band), vtune);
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

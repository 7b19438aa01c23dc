# Design notes

The first part gives the reasons behind each block's sizes. The second keeps every design
failure met, with its symptom, cause, fix and the attempts it took. Figures name the run
that made them; all are from the schematic unless a line says extracted.

## Sizing

### Top level (cuelc)

- Kit buffers (buf_2, non-inverting) sit between the trim logic and the DAC, so the DAC sees
  the code and the enable as the logic drives them (review R6). buf_2 drives a few um of
  switch gate with an edge well under 1 ns, so the tail settles inside the 50 ns the search
  allows.
- A kit inverter makes clkb for the comparator. The comparator evaluates in the low half of
  clk, after the logic has changed the code on the rise and before it samples cmp on the
  next rise (review R1).
- Each block has its own supply strap (1 ohm for the tank's centre tap, 2 ohm for the
  others, a few hundred um of met3/met4), so the benches read every block's current.
- Top-level wire loads are estimates: about 100 um of met2 a logic line at 0.1 fF/um, and
  200 um for det and thr to the comparator.

### Output buffer (cuelc_buf)

- With 500 mV differential at the tank the pair switches almost fully, so the output is
  set by I_tail x R_L (1.0 mA x 0.73 kohm), not by gm. The buf bench gives 577 / 669 /
  757 mV at ff_1v9_105 / tt_1v8_25 / ss_1v7_m40 into the mixer-input model (per side two
  nfet_01v8 10/0.15 gates plus 20 fF); small-signal gain 2.1.
- Tank load: the 133 fF coupling MIM in series with the pair's gate gives 32 fF and
  12.6 kohm a side at 2.45 GHz (.ac, tt), under 1% of the tank's 4.2 pF a side and 25 kohm
  differential against the tank's 360 ohm. MIM bottom plates face the tank.
- Bias from ibuf alone, with no self-biased loop: ibuf flows through Rbg into the diode
  Mbd, so vbn = V_GS(Mbd) (0.83 V) biases the tail and the ibuf pin, vbn + 20 uA x Rbg
  (1.28 V), biases the gates; the pair's source sits at 0.40 V. Supply current 1.0 mA
  with ibuf, 1.8 mW.

### Coil (cuelc_coil)

- A lumped model, not a kit device, outside the drawn core. Two halves of 0.667 nH
  coupled with k = 0.5 give 2 x 0.667 nH x 1.5 = 2.0 nH differential, resonant with
  2.11 pF at 2.45 GHz. Each half has 1.28 ohm of series loss: Q = 30.8 / 2.56 = 12, so the
  parallel loss Q^2 R_diff is about 370 ohm and grows as f^2 across the capacitor corners.
- The loss is the coil's metal, so it carries the top metal's temperature coefficient
  (the kit's res_generic_m5: tc1 = 3.5e-3/K, tc2 = -7.5e-7/K^2): -22% at -40 C and +29% at
  105 C. This is why the tail reference is PTAT (see the fused-code notes below).

### Trim logic (cuelc_trim)

- clk runs at 10 MHz. The rise that sees start (edge-detected, ignored while busy) sets
  code = 10000. At each following rise cmp is sampled: cmp = 1 (amplitude above target)
  clears the trial bit, cmp = 0 keeps it, and the next lower bit becomes the trial. At
  the fifth rise b0 is decided, the result goes to code and fuse_data, fuse_wr is high for
  one cycle and done rises. The search takes 6 rises (600 ns), and each trial code has
  half a period (50 ns) to settle before the comparator evaluates on clkb.
- fuse_valid = 1 bypasses the search: code follows fuse_code, done = 1, no fuse_wr.
  rst_n is asynchronous, active low, and clears every output.
- The d_cosim wrapper gives Verilator one input vector {clk, rst_n, start, cmp,
  fuse_valid, fuse_code} and one output vector {code, busy, done, fuse_wr, fuse_data}.
  A d_cosim bracket list starts at each vector's most significant bit.

## Design failures

### Output buffer (cuelc_buf)

- **Tail current 13% high** (1.13 mA against a 50x mirror of 20 uA). Cause: the diode had
  2 um fingers and the tail 5 um, so their narrow-width threshold differed. Fix: the same
  2 um finger in both (tail nf = 50); now 0.98 mA. One attempt.
- **First cut drew 1.3 to 1.47 mA for 750 to 935 mV** at lop/lon, far above the 400 mV
  needed. Cause: the tail was sized for small-signal gain, but the pair switches fully at a
  500 mV input, so the swing is I_tail x R_L. Fix: tail cut to 1.0 mA, load raised to
  0.73 kohm; 577 mV worst (ff_1v9_105). Two attempts.

### Trim logic and its d_cosim test

- **`let dec = vp > 0.9` wrote a file named "0.9"** and five trial checks failed. Cause: `>`
  is output redirection in the ngspice shell. Fix: use `gt`.
- **The bit-order test reported a passing deck as failed.** Cause: `grep -i FAIL` matched
  "failures = 0". Fix: match `^FAIL`, case-sensitive.
- **vlnggen returns 0 when Verilator or g++ fails.** Fix: the make rule tests that the
  library exists.

### Oscillator core (cuelc_osc, cuelc_coil)

- **Pair too small at slow-cold.** Symptom: W = 96 um gave gm*R_L/2 = 1.85 at code 0.
  Cause: R_L is 297 ohm at 2.32 GHz (the coil's loss with the pair's output conductance)
  and gm/Id saturates. Fix: W = 160 um (40 fingers of 4 um) gives 2.03; the MIM halves
  cut to 21.7 um to recentre. Two attempts.
- **Amplitude above the architecture's law.** Symptom: 368 mV at code 0 and 21 mV/LSB at
  tt, against 300 mV and 17 mV/LSB budgeted; 500 mV falls near code 6, not 12. Cause: the
  coil's parallel loss is 373 ohm at 2.45 GHz rather than 330 ohm, plus about 5% from the
  tail's capacitance. Not changed: the coil and the 1.5 mA base are the specification's.
  The search still lands within the code range at every corner (codes 4 to 7, function
  bench), but at ss the cold corner leaves few codes below target under mismatch.
- **No kick, no start.** Symptom: with the kick's deviation at zero the differential peak
  20 ns after enable is 1.6e-8 V (tt), against 361 mV with it. Cause: the circuit is
  symmetric and enabled in common mode; ngspice's devices are silent in transient. Fix:
  the seeded trrandom kick in every deck that runs the oscillator (startup bench, tt).

### Tail DAC (cuelc_dac)

- **Kit model bin fails at ss.** Symptom: W = 4, nf = 2, L = 1 gave "Fatal: Dsub is
  negative". Cause: ngspice bins on total W and that bin is broken at ss. Fix: L = 1.5 um
  and every mirror leg >= 8 um, so all legs share one bin.
- **Larger step into the MSB.** Symptom: the code 15 -> 16 step was 36% larger than the
  others. Cause: with the bit switch on the tail side, the tail capacitance changed with
  the code. Fix: the en switch on the tail side.
- **Tail capacitance raised the amplitude** by 15% over an ideal tail at code 16. Cause:
  the closed switches' channel capacitance let the pair draw current peaks at twice the
  oscillation frequency. Fix: switches four times narrower; about +5% remains.
- **Tail overshoot on enable and on each code step.** Symptom: settle_mv 28.6 / 25.5 /
  32.4 mV (tt / ss / ff), tail +26% on enable, the tank 50 ns after a step far from its
  settled value, against the 50 ns the search allows. Cause: an off leg's mirror sits in
  deep triode at 0 V drain; closing its switches returns part of its channel charge to
  the 10 pF mirror gate, which only the 40 uA diode restores (tau about 25 ns); a
  decoupling capacitor would need about 300 pF. Fix: per leg, a dummy NMOS capacitor on
  the gate driven by NOT(en AND b) from a small CMOS NAND, which takes back the same
  charge; settle_mv 0.71 / 2.49 / 1.15 mV. Four attempts (dummy L 1.5 to 2.5 um at W/4,
  then W/8 at 3.4 um; NAND rail behind 1.4 kohm with 1, 2 and 4 pF of reservoir).
- **Settling missed at slow-cold after the PTAT reference.** Symptom: settle_mv 3.88 mV at
  ss_1v7_m40 (limit 3; tt 0.71, ff 1.15), the 16 -> 8 step 3.9 mV high 50 ns after it
  (signoff run in CI). Cause: the PTAT reference runs the mirror at about 31 uA at -40 C,
  so its gate recovers more slowly (tau about 20 ns against 17), and the dummies, a few %
  strong at slow-cold, leave more of their excess charge after 50 ns. Fix: dummy L 3.4 ->
  3.2 um, which balances at slow-cold and leaves fast-hot a little weak. Attempts (settle
  bench, ss_1v7_m40 / ff_1v9_105): L = 3.2 um 2.61 / 1.96 mV (tt 1.62), L = 3.0 um 3.43 /
  4.05 mV (past the balance at slow-cold); kept 3.2 um.
- **First dummies raised the tank peak 7% at code 0.** Cause: the NANDs ran straight from
  the tail and loaded it. Fix: their rail vn behind about 1.4 kohm of res_high_po with a
  4 pF MIM reservoir; +0.7% left. Cost: the reservoir is about 2000 um2, twice the tank.

### Detector and comparator (cuelc_det, cuelc_cmp)

- **Replica, det and thr too low at slow-cold** (rep 0.54 V, det under 0.7 V). Cause: a
  1 um replica at 10 uA, V_GS about 0.9 V. Fix: 5 uA a path, det followers 8 um, replica
  and thr 4 um at L = 0.3 um, from a sweep over the three corners.
- **Comparator systematic offset 0.4 to 3.4 mV.** Cause: the StrongARM outputs drove the
  NAND SR latch directly, and a NAND input's capacitance depends on the latch state. Fix:
  a kit inverter on each output.
- **Decision time 2.4 to 3.0 ns at 0.7 V, slow-cold** (limit 2 ns). Cause: the input pair
  near threshold, and the pair-drain precharge stage. Fix: no pair-drain precharge, pair
  112/0.35 um, tail 16 um; 1.81 ns.
- **Comparator output dropped at the reset edge.** Cause: the output that stayed high
  charge-shared onto the discharged pair drain and reset the SR latch. Fix: the latch
  inputs gated by clk (nand2).
- **Detector not settled between evaluations** (det - rep moved 5 to 9 mV). Cause: a 60 to
  100 mV common-mode kick onto the hold capacitors through the pair's C_gs. Fix: 50 fF
  MIM from clk to each comparator input (68 -> 19 mV at tt), hold capacitors 1.35 pF, and
  the reading taken at the third clock period.
- **Gain G = 0.336, not about 0.38.** Cause: the coupling capacitor, the follower's gate
  capacitance and body effect. Not changed: the detector-side terms grow by about 13%
  when referred to the tank.

### Fused code over supply and temperature (hold bench; doc/design_review.rst S1)

- **Attempt 1, constant 40 uA reference.** Symptom: code 5 searched at 1.8 V, 25 C gave
  507 mV; held, 678 mV at 1.7 V, -40 C and 366 mV at 1.9 V, 105 C (hold, tt_1v8_25).
  Cause: the tank's loss is the coil's metal (+0.35%/K), so R_p falls 22% from 25 to
  105 C and rises 29% at -40 C, and the clipped-current amplitude follows I_ss*R_p; a
  search at each corner's own temperature hides it. Fix: the tail reference is PTAT
  (40 uA at 25 C, +0.335%/K), which tracks the metal's coefficient to first order.
- **Attempt 2, PTAT reference.** Held amplitudes 470 to 520 mV over the three processes
  (tt 478 / 520, ss 481 / 520, ff 470 / 516 mV hot / cold; searched 492 to 498 mV): met.
  The remaining drift, about +-24 mV, is the pair's device term and second-order terms;
  it is now a line of the trim-error budget (README).

# Design notes

We keep here the reasons behind each block's sizes and every design failure met, with its
symptom, cause, fix and the attempts it took. Each figure names the run that made it.
Figures are from the schematic unless a line says extracted. The core (pair, tank and tail
DAC) has been simulated from its extracted layout since it was drawn, so figures of the
core written before that section are schematic figures of the first cut.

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

### Comparator (cuelc_cmp)

- A StrongARM latch with a clock-gated NAND SR latch and a kit output buffer. It evaluates
  while its clk is high (the top drives it with clkb, so the decision falls after the
  system clock's fall) and resets while clk is low, when the SR latch holds the last
  decision. cmp = 1 when inp > inn, the amplitude above target.
- An NMOS input pair, so the input common mode (det and thr, 0.7 to 1.2 V at every corner)
  needs only one V_GS above the tail switch. The pair is 39 um2 a side for an offset sigma
  of 0.8 mV (0.8 to 1.0 mV in the mismatch runs). At 0.7 V and slow-cold it runs near
  threshold, which sets the decision time (1.81 ns there, limit 2 ns).
- The pair drains are not precharged. They reset to vdd - V_T through the latch NMOS, so
  the outputs start to fall as soon as the tail turns on (0.4 ns faster at 0.7 V,
  slow-cold).

### Tail DAC (cuelc_dac)

- I_tail = 1.5 mA + 80 uA x (16 b4 + 8 b3 + 4 b2 + 2 b1 + b0), 1.5 mA at code 0 to
  3.98 mA at code 31. Every mirror device is built of units of 20 uA, one unit a finger of
  W = 4 um, L = 1.5 um (V_dsat about 0.2 V, long L for matching and output resistance, clear
  of the kit's model-bin edges at 1 and 2 um). The diode is 2 units, the base leg 75 and
  the bits 4, 8, 16, 32 and 64, one instance a leg with nf scaled, and every total W is at
  least 8 um so that all of them fall in one model bin.
- Each leg has a series NMOS switch between its mirror drain and the tail: the base leg
  one on en, each bit two in series (en on the tail side, then the bit). The mirror gate
  stays biased whatever en is, so enabling only closes switches, and the tail is on within
  a few ns.
- The switches are narrow on purpose. A closed switch's channel capacitance loads the tail,
  and capacitance there lets the pair draw its current in peaks at twice the oscillation
  frequency, which raises the amplitude above the clipped-current law (0.67 pF on the tail
  gave +15% at code 16; these sizes leave 0.1 to 0.15 pF, about +5%). The en switches sit
  on the tail side so that the tail sees nearly the same capacitance at every code. The
  base switch is 0.27 um a unit and the bit switches 0.5 um a unit each, so a bit's two
  switches drop about what the base switch drops (0.23 V at typical, code 0). At
  slow-cold, code 31, the mirror drains sit at 0.54 V at the tail's 0.77 V trough.
- Charge-balanced switching. An off leg's mirror is in deep triode at 0 V drain. Closing
  its switches lifts the drain to about 0.8 V, and the device gives part of its channel
  charge back to the mirror gate (about 10 pF, which only the 40 uA diode restores, time
  constant about 25 ns). Each leg therefore has a dummy NMOS capacitor on the mirror gate,
  driven by NOT(en AND b) from a small CMOS NAND (NOT(en) for the base), which takes back
  the same charge. Both charges scale with C_ox and the overdrive, so the balance holds
  across corners to a few %. The dummy is 1/8 of its leg's W at L = 3.2 um, set at
  slow-cold by the settle bench (the attempts are under Design failures).
- The NANDs run from vn, a copy of the tail through about 1.4 kohm of poly with no DC
  current, held by a 4 pF MIM reservoir, because in a first cut they loaded the tail
  directly and raised the peak 7% at code 0. The b-input PMOS has 1 um for each unit of its
  leg, so n rises fast enough at slow-cold from a 1 V rail. No gate draws static current,
  so the code law is unchanged, and the PMOS n-well is on vn.
- The switches, dummies and NAND PMOS are drawn in fingers of up to 10 um, whose gate RC
  (about 20 ps) is nothing against a code step.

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

### Band bank (cuelc_bank)

- Four binary bits across the tank, each a MIM square on tp and one on tn with an NMOS
  switch between them, one instance a bit with the size scaled. Band 0 (all off) is the
  highest frequency. The unit is a 7 um square (103 fF a side) on a 54 um switch; the larger
  squares (9.98, 14.19, 20.14 um) are sized so that area and edge together give exactly 2, 4
  and 8 units at typical. A step is 41 fF differential at tt (47 at ss, 36 at ff), so 2.45
  GHz at vtune 0.85 V falls near band 7 and the bands span 619 fF at tt.
- The switch is 54 um a unit in 4.5 um fingers, 14 ohm on. The bank alone has Q 101 at band
  15 and 2.45 GHz (tt, .ac), 58 with the estimated tank bus (tune bench). A wider switch
  buys Q but its off-state junction and overlap load (about 10 fF differential a unit)
  shrinks the step.
- While a bit is off, its switch's drain and source are held at vdd through 50 kohm of
  res_high_po from kb, the bit's complement from a kit inv_1, so no junction forward-biases on
  the swing and the gate sits 1.8 V below the channel. When the bit is on, kb pulls both to
  vss and the gate has the full supply. 50 kohm costs under 4% of the tank's parallel
  resistance at band 0 and switches the largest bit in about 50 ns.

### Varactor (cuelc_var)

- The kit's lvt varactor steps its capacitance about +0.3 V gate to well (+0.15 V at ff,
  +0.4 V at ss, from its model's corner parameters). Its wells are the AC-coupled plates, held
  at vss through res_high_po, and its gates take fixed fractions of vtune from a poly ladder
  (100 kohm, vtune to vss): one group of gates on 0.5 vtune (the step's middle at tt and ss),
  one on 0.15 vtune (its foot at tt, its middle at ff). Every DC level comes from vtune and vss.
  The ladder draws up to 13 uA from vtune, which the PLL's loop filter must supply.
- Fingers of 1 x 0.18 um, the size with the least series resistance in the kit's model,
  still give Q of only 12 to 16 in the middle of the step. Each group is coupled through a MIM
  of about a third of its largest varactor capacitance (34.2 and 18.6 um squares), which raises
  the cell's Q to 55 or more at every corner and setting (.ac, tt/ss/ff).
- Low group 3400 fingers, high group 1000: 89 fF differential over vtune 0.4 to 1.3 V at tt,
  76 at ss and 75 at ff, on about 1.03 pF. The wells' 3.2 and 8.2 kohm settle in about 20 ns;
  the ladder's taps settle in about 40 ns against the gates' 3 to 8 pF.

### Tank bus and tuning cell (cuelc_tune)

- cuelc_tune places the bank and the varactor behind an estimated tank bus, 0.3 ohm and
  0.04 nH a side: about 40 um of met4, 8 um wide, from the pair's tp/tn tracks to the middle
  of the bank and varactor beside it (47 mohm/sq and the via3 stacks; 1 nH/mm). It holds about
  1.85 pF of the tank, so the bus alone is a parallel loss of about 2.1 kohm.
- The fixed tank MIM halves shrink from 21 to 9.3 um (0.18 pF each) for the 1.5 pF that the
  tuning cells add at band 7.5 and vtune 0.85 V.
- Loss at band 15 and vtune 1.3 V, tt: bank 8.5 kohm, varactor 3.4 kohm and bus 2.1 kohm in
  parallel, 1.12 kohm, which takes the tank's 370 ohm to 278 ohm (a quarter is allowed).

### Trim logic (cuelc_trim)

- clk runs at 10 MHz. The rise that sees start (edge-detected, ignored while busy) sets
  code = 10000. At each following rise cmp is sampled: cmp = 1 (amplitude above target)
  clears the trial bit, cmp = 0 keeps it, and the next lower bit becomes the trial. At
  the fifth rise b0 is decided, the result goes to code and fuse_data, fuse_wr is high for
  one cycle and done rises. The search takes 6 rises (600 ns), and each trial code has
  half a period (50 ns) to settle before the comparator evaluates on clkb.
- fuse_valid = 1 bypasses the search: code follows fuse_code, done = 1, no fuse_wr.
  rst_n is asynchronous, active low, and clears every output.
- A band code that differs from the one registered at the last search, fuse load or
  correction starts the channel correction (see "Channel correction" below).
- The d_cosim wrapper gives Verilator one input vector {clk, rst_n, start, cmp,
  fuse_valid, fuse_code, band} and one output vector {code, busy, done, fuse_wr, fuse_data}.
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

### Band bank and varactor (cuelc_bank, cuelc_var, tune bench)

- **Varactor step below vtune 0.4 V.** Symptom: with its gates on vtune and its wells at vss,
  the capacitance was 78% of the way up its step at vtune 0.4 V and flat above 0.7 V (kit
  model, tt), so K_VCO would fall to near zero in the upper half. Cause: the lvt varactor's
  step is centred near +0.3 V gate to well and moves +-0.14 V over the corners. Fix: two gate
  groups on 0.5 and 0.15 of vtune from a poly ladder; K_VCO at the picked band 51 to 76 MHz/V
  at tt (ratio 1.47). The price is up to 13 uA from vtune.
- **Varactor Q of 3.** Symptom: 4 x 0.5 um fingers gave Q 3 to 10 at 2.45 GHz. Cause: the
  model's series resistance peaks in the step. Fix: 1 x 0.18 um fingers (Q 12 to 16) behind
  MIM coupling of a third of their capacitance (Q 55 or more).
- **Overlap 29% at ss with the first bank step.** Symptom: a 7.4 um unit stepped 54 fF at
  ss against a varactor span of 58 fF. Fix: a 7 um unit and the high varactor group grown by
  half; overlap 39% at ss.
- **A vtune staircase in one transient does not settle.** Symptom: 90 ns after a step from
  0.4 to 1.3 V the frequency still moved 0.9 MHz each 6 ns (tt). Cause: the ladder's taps
  (12.75 kohm on 3 to 8 pF) and the wells (3.2 kohm on 6.4 pF). Fix: the tune bench runs each
  vtune of the staircase as its own 20 ns run from its operating point, 7 runs of 20 ns
  against about 7 x 150 ns for a settled staircase. A faster bias costs Q (the wells' Q is
  about 2 pi f x tau x C_var/C_coupling, 80 at 3 ns) or draws more current from vtune.
- **Tune runs unsettled at ss.** Symptom: 16 ns runs drifted 4 to 5% between the windows
  4 to 8 and 8 to 16 ns at ss_1v7_m40. Fix: 20 ns runs, windows 8 to 12 and 12 to 20 ns, as
  the freq bench; drift 1% or less.
- **Kick steps doubled the run time.** Symptom: 0.53 CPU-s per simulated ns with the kick's
  10 ps steps, 0.28 without. Fix: the tune bench's kick steps every 100 ps with its sigma
  scaled by sqrt(10), the same density. Every other bench kept the 10 ps kick until the
  CI-time work below.
- **First band pick one or two bands off.** Symptom: the band nearest 2.45 GHz by .ac at
  0.85 V was band 5 at tt, the running tank's band 7. Cause: the .ac resonance at the balanced
  operating point lies 1.0 to 1.4% below the running frequency (ff / ss). Fix: a first guess
  of +1.3% and a new pick after the first run.

- **Coverage short at the cold crossing with the capacitors low.** Symptom: band 15 at
  vtune 1.3 V reaches only 2.4072 GHz at ss 1.7 V, -40 C, res and cap low (limit 2.390),
  while band 0 at 0.4 V reaches 2.5024 GHz at ff 1.9 V, 105 C, res and cap high (limit
  2.495; tune bench, crossings.toml). Cause: the bank and varactor span a capacitance ratio
  of about 1.37 at the cold corner against about 1.40 needed, so no fixed MIM serves both ends:
  10 um halves gave 2.3812 GHz at the cold corner, 2.5729 at ss 1.7 V, 105 C, and about
  2.47 at the hot one (estimated from tt), and put 2.45 GHz on band 5 at tt. Not fixed: the
  9.3 um halves stay (band 7 at tt), and the row is open. A wider span needs a larger step
  and varactor together, which the overlap (31% at the cold corner), K_VCO (76 MHz/V at tt)
  and the loss budget (24.8%) do not leave room for as sized.

### Settling with the bank in (settle bench)

- **Symptom.** settle_mv 6.75 mV at ss_1v7_m40 against 3 mV, on the search's second step
  (code 16 to 8): 466.1 mV 50 ns after the step, 461.9 mV at 75 ns and 460.4 mV at 98 ns
  against 459.3 mV settled (`signoff sim signoff/cuelc.toml settle --corner ss_1v7_m40`,
  extracted core). At tt_1v8_25 it is 2.43 mV.
- **Cause.** Not the varactor's bias: a step-only deck at ss with the well resistors at a
  third gave the same tail (5.9 against 5.6 mV from 50 to 98 ns), and with the gate ladder
  at a tenth 6.2 mV. The tail DAC recovers slowly after its MSB leg turns off, as before;
  without the bank, code 16 drove the pair into its voltage limit at ss (718 mV), which hid
  most of it, while with the bank's loss code 16 gives 601 mV and the amplitude follows the
  tail current.
- **Fix.** Not made in this change. The DAC's leg switches or its reservoir must recover
  within 50 ns at slow-cold, which changes the drawn core. The row stays in
  signoff/pending with this figure.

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

## Detector and comparator matching

The trim compares det with thr in the StrongARM comparator, so the tank amplitude at which a
decision flips (the trip) moves with the threshold mismatch of the two det followers, of the
thr follower and of the comparator's input pair, each divided by the detector gain G. As first
built the followers had 1.2 to 2.4 um2 of gate each, and the trip spread 3 sigma 42 mV at the
tank against the 15 mV budgeted for all offsets. The threshold path is now sized for matching:
the trip's 3 sigma is 11.8 mV at typical (30 samples), every sample lands in its window at the
three corners, and the reading error meets 25 mV at the three corners and at every crossing
run, the failed slow-hot one included.

All figures are schematic (cuelc_det and cuelc_cmp have no layout) and come from `signoff sim`
with ngspice 45 and sky130A. The design attempts ran through a scratch configuration in
build/dev/ (not committed) with the same benches, corners and comparator and the cell variant
named; the final figures come from signoff/cuelc.toml and signoff/crossings.toml.

### Mismatch in the kit

The kit's models draw only a threshold shift per device, 3.356 mV um / sqrt(W L), scaled by
(0.008 * 8 / L + 0.992) (0.035 * 7 / W + 0.965) (0.001 * 56 / (W L) + 0.999), W and L in um.
The first factor is 1.20 at L = 0.3 um, 1.12 at 0.5 um and 1.42 at 0.15 um, so a longer
channel gives more matching for the same gate area. There is no current-factor term: a
follower's V_GS moves by its threshold shift at any density, and a mirror's current by gm/I
times it.

### Sizes

| device | size | reason |
|---|---|---|
| Xccp, Xccn (coupling) | MIM 14 x 14 um, 392 fF | eight times the follower's gate-side load (about 47 fF): the gate sees 0.89 of the tank swing, and G is 0.343 against 0.315 with 200 fF |
| Xccr, Xcct | MIM 14 x 14 um to vdd | rep and thr see vdd as det sees the tank's AC ground |
| Xrb* (gate bias) | res_high_po 0.35 x 36 um, about 34 kohm | 15 ns with 440 fF, about the det hold's own time constant; 54 um (22 ns) left a one-LSB step 8.6 to 11% short at the next decision at 105 C |
| Xmdp, Xmdn (det followers) | 24 / 0.5 um, nf = 6 | 12 um2, sigma_VT 1.06 mV each, about 0.75 mV for the pair at det |
| Xmr, Xmt (rep, thr) | 160 / 0.5 um, nf = 40 | 80 um2, sigma_VT 0.40 mV; the width sets the density at which det - rep at 500 mV holds from -40 to 105 C |
| Xchd, Xchr, Xcht (hold) | MIM 37 x 37 um, 2.74 pF | halves the comparator's kick, which det and thr shed at different rates (below) |
| Xmb (diode) | 4 / 8 um | 10 uA from idet; L = 8 um for matching and output resistance |
| Xmsd (det sink) | 6 / 8 um | 15 uA: det falls only through its sink after the search steps the code down, and must be down by the next decision at 105 C (first 7.5 uA, see Design failures) |
| Xmsr, Xmst (rep, thr sinks) | 48 / 8 um, nf = 12 | 120 uA each, the det sink's density ratio kept |
| Cw_gp, Cw_gn / Cw_gr, Cw_gt / Cw_rep, Cw_thr | 4 / 8 / 15 fF | wiring estimates scaled with the wider followers and larger MIMs |

All followers have L = 0.5 um, so the threshold of det, rep and thr tracks over process and
temperature. The comparator is unchanged (pair 112 / 0.35 um, 39 um2 a side): its offset sigma
is 0.8 to 1.0 mV, and a larger or longer pair would add C_gs (kickback) and slow the decision at
slow-cold, where tdec is 1.81 ns against 2 ns.

The bench reference vthr is 1.635 V (benches/lib/detref.spice), which puts the typical trip at
508.00 mV on the loaded tank's peak (trip, tt_1v8_25), with 493.69 mV at ss_1v7_m40 and
521.24 mV at ff_1v9_105 (trim bench section, trip in place). The
detector draws 255 uA from vdd (15 + 120 + 120 uA) and 10 uA through idet, 0.46 mW at 1.8 V.
The rest of this section was written with the first matched cell (sinks 7.5 and 60 uA, vthr
1.639 V, 0.25 mW), whose figures it keeps; the figures of the cell as it is now are in the
README, doc/crossings.md and doc/mc.md. With that first cell the
function bench's power at typical rises from 5.466 to 5.670 mW (limit 16, below). The MIM area is about
4 x 196 um2 of coupling and 3 x 1369 um2 of hold.

#### Trip budget at typical (estimate)

| term | sigma at det | sigma at the tank (G = 0.343) |
|---|---|---|
| det followers (two 12 um2, averaged) | 0.75 mV | 2.2 mV |
| thr follower (80 um2) | 0.40 mV | 1.2 mV |
| comparator (measured at 0.7 and 1.2 V) | 0.78 mV | 2.3 mV |
| sinks (det 24 um2, thr 192 um2, one diode) | about 0.3 mV | 0.9 mV |
| comparator noise (estimate below) | 0.16 mV rms | 0.45 mV |
| sum | 1.2 mV | 3.5 mV, 3 sigma 10.5 mV |

The 30-sample run gives sigma 3.94 mV at the tank, 3 sigma 11.8 mV.

### Load on the tank

Each tank node sees the 392 fF coupling MIM in series with the gate side: the det follower's
gate and 4 fF of wire, about 47 fF averaged over a cycle (from the change of G with the
coupling), beside the 34 kohm bias resistor to vbd. That is about 42 fF and 44 kohm to AC
ground. The
detector bench measures it at 500 mV from the fundamental of the current through a 0 V source
in series with each coupling MIM (benches/lib/det_load).

| cell | corner | load_ff | load_kohm |
|---|---|---|---|
| as first built (7 x 7 um MIM, 8 / 0.3 um followers) | tt_1v8_25 | 12.2 | 70.0 |
| as now | tt_1v8_25 | 42.5 | 44.0 |
| as now | ss_1v7_m40 / ff_1v9_105 | 42.3 / 42.9 | 45.6 / 42.4 |
| as now, crossings | five runs | 41.3 to 44.1 | 36.5 to 52.9 |

The core benches (freq, startup, pushing, settle) load each tank side with 75 fF, of which
their comment gives the detector about 25 fF. The detector now takes about 43 fF, so the figure
becomes about 93 fF a side (43 fF and the buffer's 50 fF), 18 fF more than those benches carry.
On the tank's 4.2 pF a side that is 0.4% of C, about -5 MHz at 2.45 GHz. The parallel loss,
about 44 kohm a side (mostly the gate resistors seen through the coupling), takes 0.4% off the
tank's 180 ohm a side. The smaller det followers of attempt F cut the load to 30 fF but left
less margin on the trip's 3 sigma (see Attempts).

### Trip under mismatch

benches/trip.sp drives the detector from the tank's impedance and runs a successive
approximation on the drive (515 mV, steps 16 mV down to 0.5 mV, one per clock period, the
decision read 50 ns after each step as in the trim); benches/lib/det_trip takes the middle of
the closest tank peaks judged either side. The tables below were made with the earlier
search (508.5 mV, steps from 64 mV) on the drive at a 10 ps step, about 9.5 mV above the
loaded peak at 5 ps (trim bench section, trip in place). The row
trip holds every sample to 481.5 to 535.5 mV: the target 508.5 mV within the +-50 mV budget less the quantisation (10.5 mV) and the model
error at the picked code (12.5 mV), which the trip does not see.

`signoff sim signoff/cuelc.toml trip --corner tt_1v8_25,ss_1v7_m40,ff_1v9_105` (the row's six
samples; trip_mv, mV):

| sample | tt_1v8_25 | ss_1v7_m40 | ff_1v9_105 |
|---|---|---|---|
| 1 | 506.75 | 495.25 | 515.75 |
| 2 | 506.25 | 494.75 | 515.75 |
| 3 | 509.25 | 497.75 | 519.25 |
| 4 | 511.25 | 499.75 | 520.75 |
| 5 | 512.25 | 500.75 | 521.75 |
| 6 | 511.25 | 500.75 | 521.25 |
| mean | 509.50 | 498.17 | 519.08 |
| sigma | 2.52 | 2.69 | 2.71 |
| 3 sigma | 7.6 | 8.1 | 8.1 |
| without mismatch | 509.75 | 498.25 | 519.25 |

Six samples give sigma only to about +-30%; the 30-sample run at typical gives the better
estimate, and G is 3% higher at ss_1v7_m40 and 4.5% lower at ff_1v9_105 than at typical, so 3
sigma there is about 11.5 and 12.4 mV by that run. The lowest sample lies 13.25 mV above the
window and the highest 13.75 mV below it.

`signoff sim signoff/cuelc.toml trip --corner tt_1v8_25 --samples 30` (trip_mv, mV):

| sample | trip | sample | trip | sample | trip |
|---|---|---|---|---|---|
| 1 | 506.75 | 11 | 508.75 | 21 | 511.75 |
| 2 | 506.25 | 12 | 512.75 | 22 | 506.75 |
| 3 | 509.25 | 13 | 503.75 | 23 | 509.75 |
| 4 | 511.25 | 14 | 504.75 | 24 | 512.25 |
| 5 | 512.25 | 15 | 512.25 | 25 | 511.75 |
| 6 | 511.25 | 16 | 502.25 | 26 | 515.25 |
| 7 | 506.25 | 17 | 498.75 | 27 | 513.25 |
| 8 | 510.75 | 18 | 511.75 | 28 | 511.25 |
| 9 | 508.75 | 19 | 512.25 | 29 | 507.75 |
| 10 | 517.75 | 20 | 507.75 | 30 | 510.75 |

Mean 509.53 mV, sigma 3.94 mV, 3 sigma 11.8 mV, range 498.75 to 517.75 mV.

#### Comparator offset

`signoff sim signoff/cuelc.toml comparator --corner tt_1v8_25,ss_1v7_m40,ff_1v9_105` (the
cmp_offset row's six samples; offset_mv is the larger of the offsets at 0.7 and 1.2 V):

| corner | offset_mv range | sigma | tdec_ns (nominal) |
|---|---|---|---|
| tt_1v8_25 | -1.68 to 0.57 | 0.97 | 1.005 |
| ss_1v7_m40 | -1.70 to 0.59 | 0.98 | 1.809 |
| ff_1v9_105 | -1.87 to 0.61 | 1.04 | 0.685 |

With 16 samples at typical (`... comparator --corner tt_1v8_25 --samples 16`) the offsets are
-1.68 to 1.11 mV, sigma 0.77 mV at 0.7 V and 0.79 mV at 1.2 V. The row cmp_offset holds every
sample within +-2.5 mV, three times the 0.8 mV budgeted, about 7 mV at the tank, which leaves
the followers their share of the 15 mV.

### Reading error and crossings

The detector bench now reads with the typical corner's own constants
(`signoff sim signoff/cuelc.toml detector --corner tt_1v8_25`: gain 0.342531, off_mv -12.5598)
and prints const_drift_mv, the worst error those typed constants cause against the bench's own
line (row det_const, max 2 mV, typical only). With the earlier constants it printed 3.14 mV for a
cell whose gain had moved from 0.345992 to 0.348195, and with the final constants 0.00057 mV.

| corner | config | gain | off_mv | err 300 / 400 / 500 / 600 / 700 mV | err_mv | det_lo_v, thr_lo_v | track up / down % |
|---|---|---|---|---|---|---|---|
| tt_1v8_25 | cuelc | 0.3425 | -12.56 | 4.4 / -2.7 / -3.9 / -1.4 / 3.7 | 4.36 | 0.805, 0.875 | -6.5 / -7.3 |
| ss_1v7_m40 | cuelc | 0.3534 | -15.23 | 5.5 / 2.5 / 4.6 / 10.0 / 17.6 | 17.58 | 0.749, 0.819 | -5.3 / -6.0 |
| ff_1v9_105 | cuelc | 0.3271 | -7.36 | 6.8 / -6.1 / -12.1 / -13.7 / -12.0 | 13.67 | 0.867, 0.936 | -9.7 / -10.7 |
| ss_1v7_105 | crossings | 0.3364 | -8.31 | 12.1 / 2.1 / -1.1 / 0.0 / 4.2 | 12.11 | 0.837, 0.904 | -12.0 / -13.4 |
| ff_1v9_105_rc_high | crossings | 0.3370 | -8.45 | 12.2 / 2.4 / -0.6 / 0.6 / 5.0 | 12.20 | 0.869, 0.936 | -12.5 / -13.8 |
| ff_1v9_m40 | crossings | 0.3441 | -15.08 | -2.1 / -8.0 / -8.6 / -5.9 / -0.9 | 8.56 | 0.777, 0.850 | -3.1 / -3.5 |
| ss_1v7_m40_rc_low | crossings | 0.3435 | -14.80 | -1.8 / -7.9 / -8.7 / -6.2 / -1.3 | 8.67 | 0.746, 0.819 | -2.8 / -3.3 |
| ff_1v7_105 | crossings | 0.3270 | -7.22 | 7.2 / -5.8 / -11.8 / -13.4 / -11.7 | 13.35 | 0.866, 0.934 | -9.9 / -10.9 |

Commands: `signoff sim signoff/cuelc.toml detector --corner C` and `signoff sim
signoff/crossings.toml detector --corner C`. ss 1.7 V -40 C with res and cap high is the
locked ss_1v7_m40. The crossing that failed as first built (26.9 mV at ss_1v7_105) is 12.1 mV;
ff_1v9_105_rc_high was 23.0 and is 12.2, ff_1v9_m40 was 20.5 and is 8.6. det and thr stay
within 0.746 to 1.004 V, inside the comparator's 0.7 to 1.2 V. The kick on det - thr over the
first ns of evaluation is at most 4.7 mV, the det ripple at most 1.7 mV.

The trip without mismatch at the crossings (`signoff sim signoff/crossings.toml trip --corner
C`) is 504.75 mV at ss_1v7_105, 507.25 at ff_1v9_105_rc_high, 515.25 at ff_1v9_m40, 512.25 at
ss_1v7_m40_rc_low and 519.75 at ff_1v7_105, all between the slow-cold and fast-hot trips.

signoff/crossings.toml is a copy of the crossings configuration with the trip bench added; its
row det_err_crossings (slow, 1.7 V, 105 C, res and cap high) stays. `signoff validate` passes on
it and on signoff/cuelc.toml.

The planted fault tests/faults/det_replica.patch (rep pasted from a det follower line, 24 um)
gives err_mv 249.0 / 233.4 / 288.6 mV at tt_1v8_25 / ss_1v7_m40 / ff_1v9_105 (the scratch
configuration with the patched cell), so det_err catches it at every corner.

### Comparator noise (estimate)

benches/cmp_noise.sp times the integration in a transient (clk at vdd/2 until the outputs'
common mode has fallen 0.45 V, where the latch PMOS turn on), then holds the pair drains through
1 H at their mean level over that time with the clock high and runs .noise (sparse solver;
KLU gives wrong .noise results) from the differential input to v(xp, xn). The white
input-referred density at 100 MHz over a noise bandwidth of 1/(2 t_int) gives the figure. The
comparator is clocked, so this is an estimate, not a measurement.

| corner | t_int | density | cmp_noise_mv (rms at the input) |
|---|---|---|---|
| tt_1v8_25 | 163 ps | 2.80 nV/sqrt(Hz) | 0.155 |
| ss_1v7_m40 | 189 ps | 2.49 nV/sqrt(Hz) | 0.128 |
| ff_1v9_105 | 139 ps | 3.18 nV/sqrt(Hz) | 0.191 |

Budget line: comparator input-referred noise, estimate, 0.16 mV rms at the input at typical
(0.19 mV at ff_1v9_105), 0.45 mV rms at the tank (G = 0.343), 1.4 mV at 3 sigma, inside the 15
mV for offsets when added in quadrature (11.8 mV measured becomes 11.9 mV). The row cmp_noise is
a stretch row (max 0.3 mV) that prints it.

### Design failures

- **Trip spread 3 sigma 16 mV with the cell as found** (24 / 0.3 um det followers, 96 / 0.3 um
  rep and thr, 200 fF coupling). Cause: at L = 0.3 um the kit's length factor is 1.2, and the
  comparator's 0.8 mV takes half the budget. Fix: every follower at L = 0.5 um, thr 80 um2.
- **Reading error 28 mV at ss_1v7_105 with the cell as found, 25 to 32 mV at L = 0.5 um.**
  Cause: the offset rose 0.1 mV/K (3.2 mV at -40 C to 17.6 mV at 105 C, typical process) as rep
  ran at a higher density than the det followers' peak conduction; the three locked corners mix
  process and temperature and hide it. Fix: rep and thr widened at the same current (96, 136,
  192 um tried, each over -40, 25 and 105 C at typical; 160 um chosen), which holds det - rep at
  500 mV within 2 mV over temperature.
- **Gain moved 2.5% with the MIM corner.** Cause: the coupling ratio with 200 fF against 47 fF
  of gate-side load. Fix: 392 fF coupling, which also raises G to 0.343; the tank load grows
  only about 4 fF with it (estimate from the series pair), because the gate side dominates.
- **The trip moved 11 mV lower at slow-cold than the detector's own line predicts** (trip bench
  488.75 mV against 500.1 mV from det - rep and thr - rep). Cause: the comparator's kick at
  evaluation leaves det (5 uA sink, class-C followers) and thr (40 uA follower) at different
  rates; in a debug copy of the trip bench the decision flipped with det - thr 5.1 mV below zero
  before evaluation at slow-cold and 3.0 mV at typical. Fix: hold capacitors 1.35 -> 2.74 pF
  (the same for det, rep and thr), with the det sink raised to 7.5 uA to keep det's tracking.
- **Slower tracking with the larger hold.** Symptom: at 2.74 pF and 5 uA a one-LSB step was
  16 to 19% short at the next decision (typical). Cause: a class-C follower's small-signal time
  constant is C nV_T / I. Fix: 7.5 uA (and 60 uA for rep and thr): 6.5% at typical, but up to
  13.8% at 105 C with res high (ss_1v7_105, ff_1v9_105_rc_high), about 2.3 mV at the tank on a
  17 mV step. Left open then: 10 uA gives 2.3% at typical, but widened the trip's corner
  spread from 21 to 25.5 mV.
- **The closed loop ended at 445.5 mV at ff, 1.9 V, 105 C with res and cap high** (function,
  extracted core, signoff/crossings.toml), 452.5 mV at ss, 1.7 V, 105 C. Cause: the search's
  second trial steps the code from 16 to 8, and det, which falls only through its 7.5 uA sink
  into 2.74 pF, was still above thr when the comparator evaluated 50 ns later. det - thr read
  -15.1 mV just before the sampling rise, and the decision was "above". The one-LSB tracking
  figure of the detector bench does not show a step of eight codes. Fix: the sinks doubled
  (det 15 uA, rep and thr 120 uA), vthr from 1.639 to 1.632 V to bring the trip back to
  509.75 mV, and the typical constants regenerated. The loop then gives 484.4 and 492.1 mV
  there, and the case is the row function_crossings. Cost: the trip's spread over the three
  corners grew from 21 to 27.5 mV, the reading error at slow-cold from 17.6 to 21.1 mV, and
  the detector's supply from 0.13 to 0.26 mA. One attempt.
- **The first whole CI run with the final cell failed on det_const.** Symptom: signoff
  judged const_drift_mv = 0.00058 mV against 2 mV as probably not printed in mV. Cause: the
  figure is near zero by design while the typed constants are the typical corner's own.
  Fix: the detector bench is given `as_printed = ["const_drift_mv"]` in signoff/cuelc.toml.
  The row still fails when the constants go stale (3.14 mV before they were regenerated).
- **The trip bench lost one sample** (tt sample 9 of the cell as found). Cause: benches/lib/det_trip
  was rewritten while the run was going, and the sample called the new script with the old
  deck's arguments. Not a design failure; that run has 15 samples.
- **`goto` to a label further down fails in an ngspice script** ("label done not found").
  Fix: the scripts check a flag instead.
- **Numbers passed as script arguments keep six digits** (12.121212 arrives as 12.1212), so
  known answers are compared with a tolerance of 1e-3 mV.

### Attempts

| # | cell | run (schematic) | result |
|---|---|---|---|
| A | as found: det 24 / 0.3, rep and thr 96 / 0.3 at 40 uA, 200 fF, 1.35 pF, 54 um poly | trip, tt_1v8_25, 16 samples | 502.75 to 522.25 mV, sigma 5.33 mV, 3 sigma 16.0 (15 runs) |
| A | same | detector, ss_1v7_105 (its own typical constants: gain 0.33001, off 8.226 mV) | err_mv 28.3, off_mv 16.75 |
| B | L = 0.5 um for det (24) and rep, thr (96) | detector, tt at -40 / 25 / 105 C | off_mv 3.21 / 8.44 / 17.63, gain 0.3214 / 0.3149 / 0.3049, worst 25.7 at 105 C; 31.9 at ss_1v7_105 |
| C | B with rep, thr 192 um | detector, tt at -40 / 25 / 105 C | off_mv -19.96 / -17.85 / -13.33, worst 11.6 |
| D | B with rep, thr 136 um | detector, tt at -40 / 25 / 105 C | off_mv -8.61 / -4.96 / 1.90, worst 18.3 |
| E | rep, thr 160 um, 392 fF coupling | detector at six corners | gain 0.347, worst 17.1 (ss_1v7_m40), load 40 fF; tracking -8.6 to -11% at 105 C (54 um poly) |
| F | det 16 / 0.5, rep, thr 112 / 0.5, 36 um poly | trip, tt, 16 samples | sigma 4.23 mV, 3 sigma 12.7; load 30 fF; not kept, as ff_1v9_105 has 4.5% less G |
| G | det 24 / 0.5, rep, thr 160 / 0.5, 392 fF, 36 um poly, 1.35 pF, 5 / 40 uA | trip, tt, 16 samples | 499.75 to 515.25, sigma 3.95 mV |
| G | same | trip, three corners, 6 samples | tt 500.75 to 506.75, ss_1v7_m40 485.25 to 490.75 (3.75 mV above the window), ff_1v9_105 510.75 to 516.25 |
| G | same | trip, three corners, no mismatch | 504.25 / 488.75 / 514.75 mV |
| H | G with 2.74 pF hold | trip, three corners, no mismatch; detector tt | 507.75 / 499.25 / 512.25 mV; tracking -16.2 / -18.8% |
| I | H with 10 / 80 uA | same | 525.25 / 511.75 / 537.25 mV (vthr 1.642 V); tracking -2.3 / -2.6% |
| J | H with 7.5 / 60 uA (kept) | same | 517.25 / 505.75 / 526.75 mV (vthr 1.642 V); tracking -6.9 / -7.7%; vthr then 1.639 V |

All trips in this table were made with the vthr of their time (1.643, 1.642 or 1.639 V), so
only their spreads and sigmas compare across rows.

### Whole circuit at typical

`make typ` (`signoff sim signoff/cuelc.toml function --corner tt_1v8_25`, trim logic in the
loop) with the new cell: trial codes 16, 8, 4, 6, 7 with decisions 1, 1, 0, 0, 1; final code 6,
amp_mv 491.92 (497.03 before, the README's figure), f_ghz 2.4536, power_mw 5.670 (5.466 before),
det supply 0.127 mA. At ss_1v7_m40 and ff_1v9_105 (`signoff sim signoff/cuelc.toml function
--corner ss_1v7_m40,ff_1v9_105`) the search ends at the same codes as before, 7 and 4, with
475.63 and 488.38 mV (480.23 and 494.15 before), 4.736 and 6.608 mW. The amplitude at a given
code is about 1% lower with the detector's larger load.

### CI time

The new rows add about 18 trip runs of 28 to 45 s (about 11 CPU-minutes), 18 comparator runs of
about 27 s (8 CPU-minutes) and three short .noise runs; det_const reads the detector run at
typical that det_err already makes. The detector bench itself grew from about 60 to 70 to 120 s
a run when three simulations share the machine.

The trip and comparator benches were then shortened in simulated time, and every figure
stayed the same (table below).

- **trip, 960 to 720 ns.** The search makes seven decisions from 515 mV (steps 16 mV down to
  0.5 mV) instead of nine from 508.5 mV (64 mV down to 0.5 mV). It reaches 483.5 to
  546.5 mV of drive, about 477 to 539 mV of loaded peak, so the row's window has about 4 mV
  to spare at each end. The lowest and highest trips of the 30-sample run in the Mismatch
  document (section Trip) are ss_1v7_m40 sample 17 and ff_1v9_105 sample 10. Run with the new
  bench (`--samples 17` and `--samples 10`), they give 482.79 and 528.67 mV, 5.7 and
  10.6 mV inside the range. A trip beyond the range is never bracketed, so det_trip prints
  an error and no trip_mv is printed. We checked this with the start moved to 560 and to
  470 mV (ngspice on signoff's run deck, tt_1v8_25 nominal).
- **trip, first decision at 110 ns instead of 150 ns.** The clock's first fall is at 10 ns
  instead of 50 ns, and det starts from thr's operating point (.ic). The first evaluation
  is still not judged. Until the comparator has kicked det once, det sits away from its
  clocked level, and an .ic cannot stand in for that kick (table below). A first decision
  at 50 ns would be judged 1.7 to 2.7 mV off at the tank, with or without the .ic.
- **comparator, 2 x (12 x 60 ns + 200 ns) to 2 x (12 x 20 ns + 120 ns).** The clock's first
  fall is at 10 ns instead of 50 ns, so each bisection run reads cmp at 18 ns. The
  decision-time run ends at 120 ns, with inn's step at 70 ns in the reset phase. Every run
  starts in reset from its operating point, so the 40 ns of reset that were cut changed
  nothing. The bisection keeps its 12 halvings of +-10 mV (5 uV).

det - thr at each start against its level at the fifth evaluation, with the drive held at
515 mV, sample 1 of each corner, read 0.1 ns before the evaluation (mV at det):

| first decision | tt_1v8_25 | ss_1v7_m40 |
|---|---|---|
| 50 ns, with no evaluation before it | +0.577 | +0.914 |
| 50 ns, det from thr's operating point | -0.611 | -0.616 |
| 150 ns (before) | +0.004 | +0.009 |
| 110 ns, det from its own operating point | +0.034 | +0.070 |
| 110 ns, det from thr's operating point (now) | -0.003 | -0.013 |

thr and rep were within 0.08 mV of their clocked levels at every start.

Figures before and after come from `signoff sim signoff/cuelc.toml trip --corner C` (the
six samples), the same with `--samples 0` (nominal), and `signoff sim signoff/cuelc.toml
comparator --corner C` (nominal and six samples), at C = tt_1v8_25 and ss_1v7_m40. The old
bench's nominal trip run and comparator runs at ss_1v7_m40 were made with ngspice on the
run decks that signoff wrote, with the old bench's lines put back. trip_mv and offset_mv
(mV) are the same before and after, except two trips at typical that moved by 0.001 mV
(505.022 to 505.023 and 509.499 to 509.498). tdec_ns is the same to six digits.

| run | trip_mv, tt_1v8_25 | trip_mv, ss_1v7_m40 | offset_mv, tt_1v8_25 | offset_mv, ss_1v7_m40 |
|---|---|---|---|---|
| nominal | 508.004 | 493.693 | -0.002 | -0.002 |
| 1 | 505.023 | 490.712 | 0.271 | 0.242 |
| 2 | 504.041 | 490.225 | -1.409 | -1.409 |
| 3 | 507.514 | 493.203 | -1.677 | -1.702 |
| 4 | 509.012 | 495.197 | -0.774 | -0.730 |
| 5 | 510.491 | 496.181 | 0.569 | 0.593 |
| 6 | 509.498 | 495.189 | 0.349 | 0.339 |

At ff_1v9_105 the trips of samples 1 to 6 (517.76 to 524.22 mV) and the comparator's
figures of the nominal run and the six samples were also the same before and after, with
the old bench run in the same way.

Seconds of one run. Wall time runs from deck to log. CPU time is the user time of the
signoff command divided by its runs.

| run | before | after |
|---|---|---|
| trip, tt_1v8_25 nominal, both decks side by side, wall | 58.5 | 44.8 |
| comparator, tt_1v8_25 nominal, both decks side by side, wall | 22.7 | 12.5 |
| trip, tt_1v8_25 six samples, CPU | 62.6 | 47.8 and 43.7 (two runs) |
| trip, tt_1v8_25 six samples, wall | 77 to 87 | 46 to 51 and 70 to 78 (busier) |
| trip, ss_1v7_m40 six samples, CPU | 58.6 | 44.8 |
| comparator, tt_1v8_25 nominal and six samples, CPU | 23.3 | 11.5 |
| comparator, ss_1v7_m40 nominal and six samples, wall | 23 to 27 | 11 to 12 |

A trip run costs about 0.75 of its former time, as its simulated time does. A comparator
run costs about 0.55 against 0.39 of its simulated time, because its 26 set-ups and
operating points do not shrink. Scaled from the
band-bank run in CI time (section Run with the band bank and varactor: trip 1710 s,
comparator 635 s), that is about 430 s and 290 s less, about 12 CPU-minutes. This is an
estimate, because no whole run was made.

### Measurement code and its tests

| script | what it makes | cases |
|---|---|---|
| benches/lib/det_trip | trip_mv from the drives and decisions of a search | a search above and one below the start, the same decisions reversed, the trip bench's seven-decision search just inside and just beyond each end of its range; a decision neither 0 nor 1, unequal lengths, a missing vector, one side only, crossed decisions |
| benches/lib/det_fit | gain, off_mv, each reading error, err_mv, const_drift_mv | the worst error at the top, inside (negative) and at the bottom of the range; constants that fit; unequal lengths, a missing vector, an unmeasured level, no spread, zero gain |
| benches/lib/det_load | load_ff, load_kohm | 30 fF beside 40 kohm; a flat voltage; a missing current |

`make det-test` (mk/det-test.mk) runs tests/cases/det_measures.sp, which must print
"det_measures: PASS" after all 42 checks, then applies each deliberate test bug
tests/cases/det_*.patch to a copy under build/det-test/, where the deck must print FAIL: a halved
gain, the offset's sign, a signed worst, the drift at one end only, a doubled error scale,
unequal lengths accepted, a trip without its half, inverted decisions, the last drive in place
of the closest, an unclear decision taken as below, the admittance's sign, hertz for radians.
All 12 are caught.

## Core layout and extraction

The drawn core is the leaf cell cuelc_core: the cross-coupled pair with its MIM tank
(cuelc_osc) and the tail DAC (cuelc_dac). layout/core.py writes it with klayout.db from the
kit's layers (`make layout` draws it and runs `signoff run signoff/core.toml`). The GDS is
built, never committed. doc/layout.png is drawn from it by `make layout-png`
(layout/render.py, KLayout's LayoutView with the kit's layer colours).

### Floor plan

- The pair sits on the x axis with the tank above and below it. The pair's tail is on
  the axis and the DAC is to its right, so the tail leaves the pair on its axis of symmetry.
- The DAC's unit array lies below a met2 channel, its device row (rail resistor, switches,
  charge-balancing dummies, NANDs) above it, and a second channel for the gate nets above
  that. The 4 pF reservoir is at the far right.
- Substrate and every p-tap are on vss alone: the pair's guard ring, a tap strip under each
  array row and a tap every 8 um in the device row. The NAND PMOS share one n-well on vn,
  with its own n-taps every 8 um.

#### Pair and tank

- 80 fingers of 4 um at L = 0.15 um in ABBA units of two fingers (ten ABBA groups), with
  a shorted dummy on tail at each end. A fingers contact their gates above the row and B
  fingers below, so tn's wiring is the mirror image of tp's about the axis.
- The pair keeps 4 um fingers for gate resistance: one-end contact gives about 11 ohm for
  the 40 fingers of a side, and 8 um fingers would give 43 ohm in series with 0.2 pF of
  gate (a Q of 8 at 2.45 GHz beside the tank's 12).
- Two MIM halves of 21 um x 21 um, mirror images about the axis: above the pair the top
  plate is tp, below it tn, and met4 straps take each top plate across the pair to its net.

#### Tail DAC

- Mirror units are fingers of 4 um at L = 1.5 um (20 uA), 201 in all: diode 2, base 75,
  bits 4, 8, 16, 32, 64. They are drawn as slots of two fingers about one drain stripe,
  with vss between slots, in 4 rows of 25 slots.
- The slots pair off through the array's centre (point symmetry), and each pair goes to
  the leg with the largest share still to place, nearest the centre first. The diode takes
  the slot just below the centre and the base leg the one just above it. The base leg's odd
  finger ends row 2, which moves that leg's centroid by about 0.6 um.
- A row of shorted dummy fingers lies above and below the array, and floating poly of the
  same L closes each row's ends. Each row carries six drain tracks (da, d0..d4) on met2
  over its diffusion and a vss track under its gate line, and met3 columns at its right
  take the drains and the gate line (iref) to the channels. The diode's drain rises to
  the gate line on met1.
- The switches, dummies and NAND PMOS are drawn in fingers of up to 10 um. At L = 0.15 um
  a one-end contact gives about 1.1 kohm for a 10 um finger, which settles its 15 fF of
  gate in about 20 ps against code steps of nanoseconds.
- Each stripe drops on met1 to its net's met2 track in the channel, and each gate line
  rises to its track above the row. A track runs only as far as its net's last contact.

### Ports

Every port is labelled on metal in the top cell.

| port | layer | where |
|---|---|---|
| tp, tn | met3 | the pair's drain tracks |
| vss | met1 | the pair's guard ring |
| iref, en, b4..b0 | met2 | the left end of the upper channel |

### Schematic changes

Both schematics have lost their estimated wire capacitors, since LVS refuses ideal
elements. The finger counts follow the layout, at the same W and L.

| device | before | as drawn |
|---|---|---|
| XSA (base switch) | nf = 4 | nf = 2 (10 um) |
| XCA (base dummy) | nf = 19 | nf = 4 (9.5 um) |
| XC4, XC3, XC2, XC1 | nf = 16, 8, 4, 2 | nf = 4, 2, 1, 1 |
| XB4 and XE4, XB3 and XE3, XB2 and XE2 | nf = 8, 4, 2 | nf = 4, 2, 1 |
| XP4b, XP3b, XP2b, XP1b, XPA | nf = 16, 8, 4, 2, 4 | nf = 8, 4, 2, 1, 2 |
| XP4e | nf = 2 | nf = 1 |
| XC1, XC2 of the tank | 21.7 um x 21.7 um | 21 um x 21 um |

The tank MIM was made smaller to recentre the extracted tank (see below).

### Checks

`signoff run signoff/core.toml` passes (SIGNOFF PASS, 12 s) with drc (the kit's KLayout
deck on one thread and Magic's full rules, no errors), lvs (match), pex, the dac_law row
at the three corners and the planted fault. The core's area is 15510 um2 and its wiring
1570 fF (cuelc_core.area_um2, cuelc_core.wiring_fF). The own row dac_law holds the tail current to I_ref x (37.5 + 2 x code)
within 5% at codes 0, 1, 15, 16 and 31 (benches/dac.sp, extracted core, tp and tn at vdd).

| figure | tt_1v8_25 | ss_1v7_m40 | ff_1v9_105 |
|---|---|---|---|
| dac.law_err_pct | -0.85 to -0.76 | -1.77 to -1.68 | -0.34 to -0.25 |

The planted fault tests/faults/layout_dac_unit.patch gives the slot that mirrors the
diode to bit 4 instead of the base leg. lvs catches it: XMA is W = 292 um in the layout
against 300 um, XM4 264 um against 256 um.

### Extracted netlist

Magic extracts each finger as a device. tools/merge_fingers.py (`make core-merged`) joins
the fingers of each device into one line with summed W, nf and junction areas, and keeps
every capacitor of Magic's netlist. signoff/cuelc.toml simulates that merged netlist
(build/merged/cuelc_core.spice) in every bench, and signoff still matches the layout
against the schematic.

| netlist | MOSFET lines | MIM | resistor | capacitors |
|---|---|---|---|---|
| Magic (build/extracted/cuelc_core.spice) | 450 | 3 | 1 | 358 |
| merged (build/merged/cuelc_core.spice) | 50 | 3 | 1 | 358 |

The merged netlist has two MOSFETs more than the schematic's 48, the shorted dummies of
the pair and of the array.

### Figures on the extracted core

Every figure below comes from the merged extraction of the layout as committed, one
`signoff sim signoff/cuelc.toml BENCH --corner CORNER` run each (the other blocks are
schematic, the coil is its lumped model).

| figure | corner | value | limit |
|---|---|---|---|
| freq.f_ghz, codes 0..31 | tt_1v8_25 | 2.4507 to 2.4638 GHz | 2.2 to 2.7 GHz |
| freq.f_ghz, codes 0..31 | ss_1v7_m40 | 2.3330 to 2.3471 GHz | 2.2 to 2.7 GHz |
| freq.f_ghz, codes 0..31 | ff_1v9_105 | 2.5746 to 2.5876 GHz | 2.2 to 2.7 GHz |
| freq.amp_mid_mv (code 16) | tt / ss / ff | 759.4 / 721.2 / 805.9 mV | none |
| startup.t90_ns (code 0) | ss_1v7_m40 / tt_1v8_25 | 17.27 / 15.48 ns | at most 100 ns at ss |
| pushing.mhz_per_v (code 12) | tt_1v8_25 | 5.25 MHz/V | at most 50 MHz/V |
| function.amp_mv | tt_1v8_25 | 503.4 mV | 450 to 550 mV |
| function.power_mw | tt_1v8_25 | 5.32 mW | at most 16 mW |
| function.f_ghz | tt_1v8_25 | 2.4656 GHz | none |
| function.code | tt_1v8_25 | 5 | none |
| settle.settle_mv | ss / tt / ff | 2.88 / 2.67 / 2.61 mV | at most 3 mV |

The trim search picks code 5 at typical on the extracted core, whose freq bench gives
396 mV at code 0 and about 23 mV a code.

#### Tank centre

With the tank MIM at 21.7 um the first extraction oscillated at 2.380 GHz at code 0
(freq, tt_1v8_25), 70 MHz low: the layout adds 96 fF between tp and tn and 25 fF from
each to vss. Both halves were cut to 21 um (0.882 pF each, 0.120 pF less across the tank),
which gives 2.4507 GHz at code 0 and 2.4656 GHz at the trimmed code.

### CI time

CPU seconds are user time of one `signoff sim` run (`time`), one ngspice thread, on the
shared 8-core machine while other simulations ran beside it, so they vary by about 20% (a
function run at tt on the layout before its last change took 482 s). Schematic seconds
are the wall time a corner in doc/ci-time.md.

| bench | core netlist | runs x simulated ns | CPU-s, one corner | schematic |
|---|---|---|---|---|
| freq | merged, 54 devices | 32 x 20 ns | 223 (tt), 193 (ss), 213 (ff) | 141 to 147 |
| startup | merged | 1 x 120 ns + 1 x 30 ns | 54 (ss), 48 (tt) | 32 |
| pushing | merged | 2 x 30 ns | 22 (tt) | 15 |
| pushing | Magic's, 454 devices | 2 x 30 ns | 100 (tt) | 15 |
| settle | merged | 6 x 50 ns + 1 x 660 ns | 317 (ss), 306 (tt), 300 (ff) | 224 to 228 |
| function | merged | 1 x 702 ns | 391 (tt) | 313 to 317 |

Magic's own netlist holds 450 MOSFET fingers, 3 MIM and a resistor; the merged one 50
MOSFETs, 3 MIM and a resistor, with the same 358 capacitors. On Magic's netlist the pushing
bench took 4.5 times as long and gave the same figure (5.2384 against 5.2377 MHz/V, both
on the layout before its last change). The extracted core costs about 1.2 to 1.5 times the schematic's
time a bench. Scaled from the schematic run's 4099 CPU-s in doc/ci-time.md with these
ratios, a whole run is about 5500 to 6000 CPU-s, inside the 150 CPU-minute budget (an
estimate; no whole run of signoff/cuelc.toml was made here).

### Design failures

- **Device row open on the first extraction.** Symptom: LVS found 56 nets against 34,
  every stripe of the device row on its own net. Cause: the met1 drop to the channel
  started 20 nm below the stripe's met1. Fix: drops start 0.3 um inside the diffusion.
- **Rail resistor unconnected.** Symptom: both ends of the res_high_po on their own nets in
  Magic. Cause: the heads were drawn with a gap between contact and body, and a polyres
  marker wider than the poly. Fix: Magic's own head geometry (2.08 um heads, the
  0.19 x 2 um contact from the body edge, the marker on the body alone).
- **Latch-up rules.** Symptom: Magic's LU.2 and LU.3 (diffusion more than 15 um from a
  tap) in the device row, with one tap a group. Fix: a tap every 8 um of devices, p on vss
  for NMOS and n on vn inside the PMOS well.
- **Tank 70 MHz low at typical** (see Tank centre). Fix: MIM sides 21.7 to 21 um.
- **Tail wiring 159 fF.** Cause: every channel track ran the full 130 um of the channel,
  and the rail resistor sat at the far end. Fix: each track only as long as its net needs,
  the resistor beside the tail switches (121 fF, of which 42 fF to each of tp and tn
  inside the pair).
- **Settle missed at slow-cold.** Symptom: settle.settle_mv 3.80 mV at ss_1v7_m40 (limit 3,
  2.61 on the schematic). Cause: an iref track in every array row ran beside the da track
  and d4's track ran under the gate line, 67 and 37 fF from drains that jump when a leg
  turns on to the mirror gate. Fix: the diode's drain rises to the gate line, the iref
  track is gone and a vss track shields the gate line (29 and 22 fF). That gives 2.88,
  2.67 and 2.61 mV at ss_1v7_m40, tt_1v8_25 and ff_1v9_105 (2.61, 1.62 and 1.96 on the
  schematic), so the row is met with 0.12 mV to spare at slow-cold. The rest of the
  rise is not traced yet. The mirror gate carries 220 fF of wiring to vss and each n node
  20 to 40 fF, against the 50 fF and 1 to 5 fF that the schematic estimated.

## Benches and their measurement scripts

The benches are plain ngspice decks in benches/, one a file, run by `signoff sim` and
`signoff run`. They turn waveforms into figures through a few ngspice control scripts in
benches/lib/, which the test deck tests/cases/osc_measures.sp also runs on ideal signals with
known answers (`make bench-test`). All figures below are on the schematic.

### Measurement scripts

A file whose first line is `*ng_script` runs as a control script in the current circuit. A
deck finds the scripts after `setcs sourcepath = ( $sourcepath $ROOT/benches/lib )`, and
calls each by name with its arguments as words. Each script writes its results as vectors
of the current plot, and every result starts at an impossible value, because a failed
`meas` keeps the value it had before. A result of -1 means the input was missing or
garbled, and every bench turns that into an error line, so the run is void.

| script | arguments | results |
|---|---|---|
| osc_peak | vector, from, to | osc_amp = (max - min)/2 over the window; -1 when a measure fails or the window is not centred on zero |
| osc_settled | vector, first from, first to, last from, last to, least peak, tolerance | osc_amp_first, osc_amp_last (osc_peak of each window), osc_drift = abs(last - first)/last, osc_settled = 1 when the last peak reaches the least peak and the drift is within the tolerance, else 0 |
| osc_freq | vector, delay, periods N | osc_hz = N over the time from the first rising zero crossing after the delay to the one N periods later; -1 when either is missing |
| osc_t90 | vector, enable vector, enable level, final peak | osc_t90_enable (first rise of the enable through its level), osc_t90_s from there to the earlier of the first rise through +0.9 of the final peak and the first fall through -0.9 of it; -1 when one is missing |
| osc_worst | measured vector, reference vector | osc_worst = largest abs(measured - reference), osc_worst_index its entry; -1 when the lengths differ or an entry is negative |
| osc_pushing | f low, f high (Hz), supply low, supply high (V) | osc_mhz_per_v = abs(f high - f low)/(supply high - supply low)/1e6; -1 when a frequency is not positive or the supplies are not in order |
| trim_code | time, threshold, five nodes, MSB first | trim_code_value, the code read at that time, and trim_code_bits; -1 when a node is missing or lies within a quarter of the threshold of it |

Where each bench uses them:

| bench | scripts | windows |
|---|---|---|
| freq | osc_settled, osc_freq | 12-16 and 16-20 ns, 0.1 V, 2%; 10 periods from 15 ns |
| startup | osc_settled, osc_t90 | 110-115 and 115-120 ns, 0.1 V, 2%; enable at vdd/2 |
| pushing | osc_settled, osc_freq, osc_pushing | 10-20 and 20-30 ns, 0.1 V, 2%; 40 periods from 12 ns |
| buf | osc_settled, osc_peak | lop - lon 22-26 and 26-30 ns, 1 mV, 1%; tank 26-30 ns |
| settle | osc_settled, osc_peak, osc_worst | references 46-48 and 48-50 ns, 0.1 V, 0.5%; 2 ns centred 50 ns after each step |
| function | trim_code, osc_settled, osc_freq | 650-675 and 675-700 ns, 0.1 V, 2%; 100 periods from 650 ns |
| hold | trim_code, osc_settled | search as function; held runs 200-250 and 250-300 ns |
| comparator | osc_worst | the four decision times, and the two offsets in magnitude, against zero |

The tail current and node, supply currents and power stay as `meas avg` lines in their
benches, as does the kick demonstration in the startup bench (largest abs(vd) in 20-22 ns).

### Tests of the measurements

tests/cases/osc_measures.sp drives the scripts with independent sources (no circuit): a
437 mV differential sine at 2.45 GHz centred at 1.8 V, a second sine at 2.455 GHz, a growing
sine (5e7/s), a steady 50 mV sine, a flat line, two sines that start at 10 ns with opposite
sign after an enable edge at 2.05 ns, and five logic lines that carry code 22 and then 9.
Its 35 checks hold the known answers tightly (peak within 0.1%, frequency within 1e-4,
time to 90% within 1 ps, pushing 50 MHz/V within 0.1%), take each worst in both orders and
with a negative residual largest, and give each script a missing or garbled input whose
result must be -1 (or not settled). The script tests/cases/bench_check takes a check's
name, the result, the known answer and the tolerance, and prints a PASS or FAIL line;
tests/cases/det_measures.sp uses it too.

Each planted slip is a patch in tests/cases/ (osc_*.patch, trim_code_*.patch) whose first
lines say it is a deliberate test bug. `make bench-test` (tools/slip_test.sh, which `make det-test`
shares) applies each to a copy of benches/lib under build/bench-test/, runs the deck
there, and requires it to reach its end and print FAIL. The slips: the peak doubled; the start values dropped (a missing signal
read as the last peak); the last crossing on the falling edge; half the periods counted;
the least peak dropped from the settled check; the later 90% crossing picked; the falling
crossing looked for at +90%; a signed residual; the last residual kept as the worst; the
supply step reversed; the pushing halved; the code's bit order reversed; an unclear level
read as a bit. The target closes with `osc_measures: N checks, N slips, N missed` and
fails on any miss.

### Notes on the benches

- **detector.** cuelc_det is driven at 2.45 GHz from the tank's own impedance
  (benches/lib/tankdrv.spice) and loaded by a cuelc_cmp clocked at 10 MHz through the kit
  inverter, as in the top cell (review R3). Each amplitude is one transient of 252 ns: the
  comparator evaluates at 50, 150 and 250 ns and resets at 100 and 200 ns. det - rep is
  read as its mean over the 10 ns before the third evaluation, kickback included, and the
  mean a clock period earlier must agree within 0.5 mV. reading = (det - rep - OFF_TT) /
  G_TT and err = reading - drive, with err_mv the worst magnitude (benches/lib/det_fit).
  const_drift_mv is the worst error that OFF_TT and G_TT cause against the corner's own
  line, so at typical it shows constants gone stale. load_ff and load_kohm are the
  detector's load on each tank side at 500 mV, from the fundamental of the current through
  Vsp and Vsn. A last run steps the drive 500 to 517 to 500 mV (one LSB) at clk rises and
  prints what is left of each step at the evaluation 50 ns later.
- **freq.** One run per code (alterparam and reset), 20 ns each. Each starts from an .ic
  near its expected peak a_ic = 340 mV + 21 mV/LSB (typical, as this bench measured), which
  holds tp - tn at a_ic/Q = a_ic/12 through the operating point; the coil's 2.56 ohm then
  carries a_ic/30.8 ohm, the peak inductor current of a swing of peak a_ic, at release.
  The seeded kick stays on.
- **Next-stage load.** Every core bench puts 93 fF on each tank side: the detector's
  AC-coupling MIM (392 fF) in series with its follower gate and bias resistor, about
  43 fF as the detector bench measures it (det_load, 41 to 44 fF over the corners and
  crossings), and the buffer's AC-coupling capacitor in series with its common-source
  input (W = 20 um, Miller gain about 2), about 50 fF. The detector's parallel loss, about
  44 kohm a side, is left out: it is 0.4% of the tank's 180 ohm a side.
- **startup.** en rises at 2 ns at the bench source and reaches the core through 50 ohm and
  a kit buffer, as at the top level. Vct carries the centre-tap current, which is the tail
  current, so the tail-on time (review R8) is read from it. A last run with the kick's
  deviation at zero shows that only round-off then seeds the symmetric circuit.
- **pushing.** The whole supply moves by -50 mV and +50 mV (alterparam of dv, so the .ic
  follows the supply), at code 6, the code the search picks at tt_1v8_25 (function).
- **buf.** tp and tn are 250 mV sines in antiphase centred at vdd, through 180 ohm a side
  (the tank's parallel loss is about 360 ohm differential). The gate bias settles with
  20 kohm x 0.18 pF = 3.6 ns, so the swing is read over the last 4 ns of 30 ns. ibuf_ma is
  the buffer's vdd pin plus its reference.
- **comparator.** cuelc_cmp is clocked as in the top, by the 10 MHz system clock through
  50 ohm and the kit inverter (clkb), with its first fall at 10 ns, so it evaluates at 10
  and 110 ns. Each input comes from a bench source through 1 kohm onto 1.35 pF, the
  detector's hold capacitor, and cmp carries 5 fF for the logic's input. The common mode is 0.7 V and then 1.2 V, the ends of
  the range that det and thr must stay in at every corner (review R10). At each level inp is
  fixed and inn is bisected over +-10 mV in 12 steps (5 uV), one evaluation a step, and
  the offset is inp - inn at the trip. offset_mv is the larger in magnitude of the two
  levels. The decision time is taken with 0.5 mV of overdrive beyond the offset, upwards for
  the first evaluation (cmp 0 to 1) and downwards for the second (cmp 1 to 0), from clkb to
  cmp at vdd/2. tdec_ns is the worst of the four.
- **settle.** The search changes the code on clk rise and the comparator evaluates 50 ns
  later, so the tank peak must be within a small part of an LSB of its final value then.
  Runs 1 to 6 hold each code of the sequence alone for 50 ns from .ic (6 is run once and
  used twice). The release from .ic moves the tail's DC, which the mirror gate follows with
  about 25 ns: a 20 ns reference read 0.9 mV high at code 7, typical, against a 200 ns run;
  at 50 ns it is within 0.2 mV. Run 7 enables at code 0 at 2 ns and steps through 16, 8,
  4, 6, 7, 6, one each 100 ns from 100 ns, with 100 ps edges. settle_mv is the worst
  abs(peak 50 ns after a step - reference).
- **function.** The whole circuit (spice/cuelc.spice) with cuelc_trim through d_cosim
  (benches/lib/loop.spice, `make logic-lib`). The search runs from 100 ns and ends at
  600 ns. Each trial code and decision is read 1 ns before the rise that samples it.
  Currents are averaged over 601 to 701 ns (one evaluation and one precharge); peak and
  frequency over 650 to 700 ns. power_mw is the vdd source's current, which holds the
  three reference currents, times vdd. Each block's current comes from the top's supply
  straps (1 ohm to the tank, 2 ohm to the others); their sum and the references (40 + 10 +
  20 uA at 25 C) should add up to the total.
- **hold.** A part is trimmed once at 1.8 V and 25 C and its code fused. The deck searches
  at 1.8 V and 25 C in the corner's process, then sets fuse_valid and fuse_code so the logic
  loads the code at the first clk rise, and runs 300 ns at 1.7 V, -40 C and at 1.9 V,
  105 C. The clock and bridge levels stay at the corner's {vdd}; only the macro's supply
  source and the temperature change.
- **loop.spice.** rst_n rises at 30 ns; start is high from 50 to 250 ns and is seen at the
  100 ns rise, which sets the first trial 10000; each later rise samples cmp and sets the
  next trial; the sixth rise (600 ns) ends the search with the result on b4..b0 and
  fuse_data and fuse_wr high for one cycle. XSPICE bridges sit only between the logic and
  the kit cells at the top's pins, with their delays and edges set.

### Figures at typical

Each bench was run once on the schematic at tt_1v8_25 by `signoff sim signoff/cuelc.toml
BENCH --corner tt_1v8_25` after the move to the control scripts. Every figure equals the
one that the earlier decks gave (the README's results), except pushing, whose code moved.

| bench | figure | through the scripts | earlier deck |
|---|---|---|---|
| freq | f_ghz, codes 0 to 31 | 2.4483 to 2.4592 GHz | (only ss and ff listed) |
| freq | amp_mid_mv | 716.10 | 716.1 |
| startup | t90_ns | 15.43 | 15.43 |
| pushing | mhz_per_v, code 12 | 4.5699 | 4.5699 |
| pushing | mhz_per_v, code 6 | 4.7986 | (not run) |
| buf | swing_mv | 669.27 | 669.27 |
| comparator | tdec_ns | 1.0050 | 1.00 |
| comparator | offset_mv | -0.0024 | (not listed) |
| settle | settle_mv | 1.6188 | 1.619 |
| function | amp_mv (code 6) | 497.03 | 497.03 (code 6) |
| function | f_ghz | 2.4628 | 2.4628 |
| function | power_mw | 5.4663 | 5.466 |
| hold | amp_search_mv (code 6) | 497.03 | 497.0 |
| hold | amp_hot_mv, amp_cold_mv | 478.57, 519.84 | 478.6, 519.8 |

The pushing bench ran at code 12, which the plan expected to be the typical trimmed code.
As built the search picks code 6 at typical, so the bench now runs at code 6 and gives
4.7986 MHz/V. The function bench was run once more after its frequency check was added,
with the same figures.

### Bench library

- **cuelc_iref.** The tail reference is PTAT (40 uA at 25 C, +0.335%/K at 25 C), as the
  system's bias block supplies it. The tank's loss is the coil's metal (+0.35%/K) and the
  clipped-current amplitude goes as I_ss R_p with R_p about 1/R_s, so a PTAT tail holds a
  fused code's amplitude over temperature to first order. With a constant 40 uA the held
  code drifted from 507 mV (25 C) to 678 mV at -40 C and 366 mV at 105 C (hold,
  tt_1v8_25).
- **cuelc_kick.** A symmetric oscillator enabled in common mode has no differential seed,
  and ngspice's devices are silent in transient, so without this source it does not start
  (or starts from round-off). It stands in for the tank's own noise: .noise of the
  oscillator at typical, code 0, en = 1 (coil, MIM, pair, 75 fF a side), output v(tp,tn),
  input a current across tp-tn, gives 12.4 pA/rtHz at 2.45 GHz (6.6 pA/rtHz with the pair
  off, sqrt(4kT/370 ohm), the coil's loss alone). A held Gaussian sequence of step TS and
  deviation sigma has a one-sided density of 2 sigma^2 TS below 1/TS, so sigma =
  12.4p/sqrt(2 x 100p) = 0.877 uA with TS = 100 ps (the held sequence's sinc^2 leaves 0.82 of
  the density at 2.45 GHz). trrandom draws from the seeded generator; trnoise
  cannot be seeded. Each step is a breakpoint, after which ngspice cuts its time step and
  restarts its integration, so the step is 100 ps and not the 10 ps of the first cut (below).
- **clk10m.** The system clock starts high, so the comparator, clocked by its inverse, is
  in reset at the operating point.
- **cuelc_mixer_in.** Per side, two nfet_01v8 of 10/0.15 um with gate on the LO line, drain
  and source held at mid-rail through 500 ohm (the order of the RF and IF port impedance),
  plus 20 fF of wire: about 65 fF a side at the LO's bias.

### Design failures

- **The benches found no script in a clone at a path with capital letters.** Symptom:
  `.ci/run` in a clone under `mktemp -d` (/tmp/tmp.oaSMeV0ons) failed with "det_load: no
  such command available in ngspice". Cause: ngspice lowercases the deck's control lines,
  so `set sourcepath = ( $ROOT/benches/lib )` named a folder that does not exist. Fix:
  `setcs`, which keeps the value's case, in every bench. One attempt.
- **A script's arguments are gone after it calls another script.** Symptom: in a trial
  deck, a script that printed $argv[1], called a second script and printed $argv[1] again
  got "no such variable" the second time. Cause: ngspice keeps one argv, and the inner
  call's return clears it. Fix: osc_settled copies its arguments into its own variables
  before it calls osc_peak. One attempt.
- **vector(N) is 0 to N-1, not N zeros.** Symptom: in a trial deck, a vector(5) with two
  entries written, compared with 0.5, gave 0 1 1 1 1, which looked like a broken
  comparison with a scalar. Cause: vector(N) holds 0 to N-1. Fix: every entry of a
  vector(N) is written before it is read (trim_code, settle, pushing), and zeros are made
  as vector(N)*0. One attempt.
- **The held runs lost the fused code.** Symptom: hold at tt_1v8_25 read held_code 0 and
  285.5 mV at 1.7 V, -40 C, with no error from ngspice. Cause: once a tran or a .ac has run,
  a later tran in the same circuit leaves d_cosim's logic without the clock edges of the new
  run, so the fuse load at the first rise never happened (a 30 ns tran, then the fuses and
  a 130 ns tran: done stayed low). The first hold bench most likely worked only because the code
  that the search left behind carried over into the held runs. Fix: `reset` before every
  tran after the first (hold's held runs, and the rerun of function and hold when the band
  moves), then every alter again: the same deck then loaded the fuses at the 100 ns rise.
  Three attempts: an earlier clock edge by alter (no change), no .ac between the runs (no
  change), reset (fixed).
- **The hold ran at the wrong temperatures.** Symptom: hold in the CI run at 870e4af printed
  "bad type given for option temp" after each reset, and picked the same band at 1.9 V,
  105 C as at 25 C. Cause: `option temp=...` inside an ng_script changes nothing (a
  literal value too, in a three-line trial deck), so the search ran at the corner's own
  temperature and the held runs at it as well. Fix: the hold decks set the temperature in
  their own control lines and no longer call scripts for the search and the held runs.
  One attempt.
- **The held runs picked their bands from a wrong tank.** Symptom: at ss_1v7_m40 the
  hold picked band 2 for 2.45 GHz at both extremes against band 5 at 25 C, and its .ac
  lines read the tank at about 57 ohm and 80 MHz below the first pick. Cause: a .ac of the
  whole circuit after one of its trans did not see the tank as the first .ac did (not
  traced further; the tail looked on). Fix: the hold decks take the band maps at both
  extremes before any tran and pick from them after the search. One attempt.
- **Vectors made after an analysis die with its plot.** Symptom: hold's fuse lines failed
  with "c2 * 1.8 invalid", and model_check with "&tune_vtank: no such variable". Cause: a
  vector first made while a tran or op plot is current belongs to it, and `destroy all`
  removes it. Fix: every vector that must outlive a run is made at the start of its deck or
  script, before any analysis. One attempt each.

### Model frequency against transistors (model_check)

- The model's tank capacitance is c_fixed plus the bits plus the varactor at vtune, each
  from the tail-off .ac at the bench's corner through C = 1/(w^2 L). The running pair
  lacks some capacitance against its .ac, so two 12 ns runs at code 12 at bands 0 and 15
  give the shortfall at both ends, and the model takes it as linear in the bank's
  capacitance.
- **Attempt 1, one offset run at the pick.** A single shortfall at band 7 (at code 6)
  left the model 9.8 MHz low at band 0 and 4.6 MHz low at band 7, so the step from band 0
  to band 5 was 3 MHz off (model_check at tt, the run that timed out, extracted core).
- **Attempt 2, the shortfall at bands 0 and 15.** `signoff sim signoff/cuelc.toml
  model_check --corner tt_1v8_25` (extracted core): frequency within 0.0645%, band steps
  within 0.86 MHz, and the varactor's span within 1 MHz except at band 0, 1.116 MHz (66.93
  MHz on transistors). The varactor keeps its .ac span, while the running pair's shortfall
  also moves with vtune; model_span stays in signoff/pending.
- **Attempt 3, the varactor at both ends of the bank.** Symptom: before the change,
  `signoff sim signoff/cuelc.toml model_check --corner tt_1v8_25` (extracted core, the
  netlist as it then stood) gave model_span 1.218 MHz at band 0 and 0.02 to 0.69 MHz at
  the other bands. At band 0 the model was 0.13 MHz below transistors at 0.85 V, but 0.54 MHz
  below at 0.4 V and 1.76 MHz below at 1.3 V.

  Cause. Split in halves, the model's span from 0.4 to 0.85 V was about 0.8 MHz too narrow
  at bands 5 to 15 (0.4 MHz at band 0), and its span from 0.85 to 1.3 V was 1.62 MHz too wide
  at band 0, falling to 0.09 MHz at band 15. We ran a tail-off .ac grid on the same netlist
  (bands 0, 1, 2, 4, 5, 7, 8, 10 and 15 at the seven varactor points) and set it against the
  bench's running frequencies. The running shortfall at 1.3 V exceeds the one at 0.85 V by
  2.3 fF at band 0 and by 0.45 fF at band 15. At 0.4 V the excess is 0.5 fF at band 0 and
  1.1 to 1.4 fF at bands 5 to 15. The .ac varactor span itself only grows from 93.5 to
  94.1 fF over the bank. So the running varactor curve changes with the band, which one .ac
  curve with a shortfall taken at 0.85 V cannot follow. The excess follows the amplitude at
  code 12 (0.59 V at band 0 and 0.41 V at band 15, both at 1.3 V), which points at the swing
  across the varactor. We did not separate the varactor from the pair and the off switches.

  We worked each candidate term on that run's figures before changing a bench, with the
  shortfalls at 0.4 and 1.3 V taken from the bench's own tuning runs:

  | varactor term | worst span error |
  |---|---|
  | band 0's .ac (attempt 2) | 1.22 MHz |
  | scaled as the bits are (1.36% wider) | 2.12 MHz |
  | one more run at band 0 and 1.3 V, the same excess at every band | 1.71 MHz |
  | the same, the excess falling to 0 at band 15 with the bank's share | 0.93 MHz |
  | tables at bands 0 and 15 from four runs at 0.4 and 1.3 V | 0.35 MHz |

  Scaling the varactor as the bits goes the wrong way. The shortfall falls as bits are
  switched on, while the running span is narrowest with the bank off. Each one-run form
  rests on a band dependence that band 15's own figures contradict.

  Fix. The model now has two varactor tables, var_c_N with every bit off and var_c_full_N
  with every bit on, weighted by the share of the bank's capacitance that is on (see "The
  model's band terms"). chip_char makes both from the .ac at bands 0 and 15, seven more .ac
  runs (about 1 CPU-s a sample) in every bench. With the variable chip_char_tuning set, it
  also makes four 12 ns runs at code 12 at bands 0 and 15 and vtune 0.4 and 1.3 V. Each
  table is its band's .ac less the shortfall in excess of that at 0.85 V, straight from
  0.85 V to each end, and the full table is shifted to meet the other at 0.85 V. model_check
  sets chip_tuning=1 before chip_search, which puts the variable in the characterisation's
  deck, and fails when char.log lacks the four runs.
  The trim benches do not set it. They work at 0.85 V, where the runs change nothing, and
  they would pay for them 21 times in CI. Their files therefore carry the .ac tables, whose
  span at band 0 stays about 1.2 MHz too wide.

  Figures, `signoff sim signoff/cuelc.toml model_check --corner tt_1v8_25` (extracted core).
  The run after the change also had the KLU solver option, since removed (section "Run time
  of the benches"). It moved the transistor frequencies by 0.01 MHz at most and model_err by
  0.0003%.

  | row | limit | before | after |
  |---|---|---|---|
  | model_err | 5% | 4.4801% | 4.4804% |
  | model_f | 0.5% | 0.067% | 0.0219% |
  | model_step | 1 MHz | 0.841 MHz | 0.696 MHz |
  | model_span | 1 MHz | 1.218 MHz, missed | 0.306 MHz, met |

  | band | span on transistors | error before | error after |
  |---|---|---|---|
  | 0 | 66.77 MHz | +1.218 MHz | +0.061 MHz |
  | 5 | 57.25 MHz | +0.019 MHz | -0.306 MHz |
  | 7 | 53.97 MHz | -0.215 MHz | -0.277 MHz |
  | 8 | 52.38 MHz | -0.352 MHz | -0.287 MHz |
  | 10 | 49.51 MHz | -0.486 MHz | -0.192 MHz |
  | 15 | 43.33 MHz | -0.688 MHz | +0.046 MHz |

  The runs found an excess of 0.61 and 2.31 fF at band 0 (0.4 and 1.3 V) and 1.33 and
  0.34 fF at band 15. The -0.28 to -0.31 MHz left at bands 5 to 8 is there because the excess
  falls faster than the bank's share from band 0 on. model_span is met at tt_1v8_25.

  The trim bench at tt (`signoff sim signoff/cuelc.toml trim --corner tt_1v8_25 --samples
  0`) picked code 12 as before, with amp_trim 506.311 mV (506.308 mV before), model_err_pick
  0.372 mV (0.369 mV) and the channels at 499.69 and 500.92 mV (unchanged). The model's
  amplitude at the pick is 505.94 mV in both runs, so the 0.003 mV is on the transistor side.

### Tune bench

- The band map is 32 .ac runs (16 bands at vtune 0.4 and 1.3 V), each the zero of the
  tank's susceptance seen by an ac current across tp and tn, with the band and vtune sources
  altered in place; three more at 0.85 V pick the band. Each map frequency is scaled by the
  ratio of the running frequency to the .ac one at the picked band and the same vtune.
- K_VCO, the large-signal offset and the 7/8 carry come from short transient runs: seven at
  the picked band (vtune 0.4 to 1.3 V in 0.15 V steps) and two each at bands 7 and 8 unless one
  of them is picked; each starts from its own operating point and the peak of the run before.
- Runs x simulated ns x CPU-s (`signoff sim signoff/cuelc.toml tune`, one corner): 35 .ac,
  10 to 13 transients x 20 ns, 83 s at tt_1v8_25, 95 to 115 s at ss_1v7_m40 and ff_1v9_105.
- The scripts (tune_zero, tune_ac, tune_band, tune_pick, tune_overlap, tune_kvco, tune_run)
  are checked by `make tune-test` on ideal tanks and sines (tests/cases/tune_measures.sp, 33
  checks), with twelve deliberate test bugs: a swapped edge, conductance for susceptance, the
  narrower span, the first or the last pair or slope instead of the least, a factor of 2, a
  turning staircase accepted, the last entry picked, the band code MSB first and a run kept
  unsettled.

### Band choice in every bench

The band search belongs to the PLL, so every bench that runs the oscillator picks its own
band for 2.45 GHz at vtune 0.85 V, and no bench reads another's result.

- benches/lib/band_pick runs one .ac a band (16 in all, about 3 CPU-s on the whole
  circuit) with an ac current across tp and tn, and takes the zero of the tank's
  susceptance as that band's resonance and the real part of its impedance there as the
  band's parallel resistance. It must be called before any other analysis, so that its
  vectors live in the const plot.
- band_offset takes the bench's own first transient: its frequency less the .ac resonance
  of the band it ran at is the large-signal offset, and band_choose picks again with it.
  When the pick moves, the bench repeats that first run once at the new band and keeps it.
- With the tail on at the operating point (freq, pushing, settle) the offset is about +17
  to +23 MHz, because the pair at its balanced operating point carries more capacitance
  than its large-signal average. With the tail off (function, hold, startup, the
  characterisation in place) it is about -4 MHz. Either way the offset is close to a band
  step, so the correction moves the pick by one band in about half the benches.
- The band source is one voltage source read bit by bit, so .ac runs alter it in place.
  In the whole-circuit decks it is a dc level for the operating point and a pwl for the
  transient, because ngspice takes the dc level for a transient's operating point.
- The command benches write the pick into their parameter file's neighbour (chip_band,
  chip_band_low and chip_band_high for 2.402 and 2.480 GHz) and every later deck of the
  same sample starts from it.
- `make bench-test` checks band_pick, band_choose and band_offset on an ideal tank with
  ideal binary steps (tests/cases/band_measures.sp, 13 checks) with five deliberate test
  bugs: the real part for the imaginary, the offset's sign in the pick and in the offset,
  the last band kept, and the probe's sign in the resistance.

## Real-number model and logic bench

### The model

model/cuelc_model.sv stands in for the oscillator, the peak detector and the comparator in
chip simulation and in the trim search. It is real-number SystemVerilog for Icarus
(`iverilog -g2012`) and passes `verilator --lint-only -Wall` with one waiver, for dac_vt,
which only benches read.

The amplitude follows the clipped-sinusoid law of Hen-ngam and Mahatanakul, "A Simple and
Accurate Formula for Oscillating Amplitude of CMOS LC Differential Oscillator", sections 3.2
and 4. At each code the model takes V_s = sqrt(2 I_ss / k) and d = pi V_s / (I_ss R_L),
solves a^3/3 - 2a + d/kappa = 0 for the root between 0 and sqrt(2) in the closed form
a = 2 sqrt(2) cos(theta/3 + pi/3) with theta = atan2(sqrt(512 - (12d)^2), 12d), and gives
V_p = V_s / a. The frequency is 1 / (2 pi sqrt(L C)) at every code.

kappa scales the fundamental of the pair's current, I_fund = kappa (2 - a^2/3) I_ss / pi. It
carries the current peaks that the pair's and the tail's capacitance allow, which put the
transistors 8 to 10% above (2/pi) I_ss R_L. At a fit code the transistor amplitude fixes
a = V_s / V_p, and kappa = d / (2a - a^3/3) makes that a the root, so the model meets the fit
amplitude exactly. kappa is linear in code between the two fit codes and holds the nearer end
value outside them, because a line drawn through two short transients would otherwise be
extrapolated over up to 31 codes. With one fit code (or the same code given twice with the
same amplitude) kappa is constant.

The pair's k and V_T come from the square law sqrt(I_D) = sqrt(k/2) (V_GS - V_T) through
codes 0 and 31 of the .op table, with I_D = iss/2 and V_GS = vtank - vtail. The DAC's k and
V_T come the same way from its diode at two currents, and its V_dsat is sqrt(2 I / k) at
dac_i_nom. The detector is a straight line det - rep = G V_p + offset through the two driven
points. On each rise of clkb the comparator sets cmp = (det - thr > cmp_offset) with
det - thr = (det - rep) - thr_rep, and holds it until the next rise. cmp starts at 0.

The amplitude and the reading follow a code change at once. The model has no time constant
of the tank or of the detector's hold, whose settling the settle bench covers on transistors.

#### Validity flags

| flag | fires when |
|---|---|
| tail_low | vtail at the code is below the DAC's V_dsat + 50 mV |
| pair_triode | V_p is above the pair's V_T - 50 mV |
| a_high | a > 0.8, or d/kappa > 4 sqrt(2)/3 = 1.886 so that the cubic has no root (V_p is then given as 0) |
| valid | none of the above |

pair_triode compares the differential peak with V_T directly. The on device's drain falls by
V_p/2 while its gate rises by V_p/2 from the same tank potential, so V_DS = V_GS - V_T at
V_p = V_T whatever the tail potential. No flag reads a device parameter, only the node
voltages and currents of the parameter file (review E3). While code or en is unknown the
flags are unknown and amp_v is 0.

#### Ports

| port | dir | meaning |
|---|---|---|
| en | in | 0 gives amp_v = 0 |
| code[4:0] | in | tail code |
| clkb | in | comparator clock, decides on its rise |
| band[3:0] | in | bank code k3..k0 |
| vtune | in, real | varactor control (V) |
| amp_v | out, real | differential peak at the present code (V) |
| freq_hz | out, real | oscillation frequency (Hz) |
| det_v | out, real | det - rep (V) |
| cmp | out | 1 when the amplitude is above target |
| tail_low, pair_triode, a_high, valid | out | flags of the present code |
| tune_outside | out | band unknown, or vtune outside 0.4 to 1.3 V |

#### Parameter file

The file is named by `+cuelc_params=PATH` and read at time zero, one `name value` pair a line
in SI units, with `#` starting a comment. The keys are iss_N, vtail_N and vtank_N for N = 0 to
31, vdd, dac_vgs_lo, dac_i_lo, dac_vgs_hi, dac_i_hi, dac_i_nom, r_l, l_tank, c_tank,
fit_code_1, fit_amp_1, fit_code_2, fit_amp_2, det_amp_1, det_read_1, det_amp_2, det_read_2,
thr_rep and cmp_offset. vdd is read and kept but enters no equation. The band keys, which
are optional, are described under "The model's band terms" below. The model stops with
`$fatal` and a message naming the file, line and key on a missing plusarg or file, a missing,
repeated or unknown key, a line that is not one name and one number, a fit code that is not
an integer 0 to 31, two fit amplitudes that differ at one code, a fit amplitude below
V_s / sqrt(2), equal detector amplitudes, and a square law whose current falls as V_GS rises.

#### Calls for benches

| call | gives |
|---|---|
| amplitude_at(c), ratio_at(c), swing_at(c), kappa_at(c) | V_p, a, V_s and kappa at code c |
| frequency() | Hz at the present band and vtune |
| amplitude_in(c, b), ratio_in(c, b), frequency_at(b, v), capacitance_at(b, v), varactor_in(b, v), load_at(b) | the same at band b and vtune v, the tank's capacitance, the varactor's, and R_L |
| varactor_at(v) | the varactor with every bit off (var_c) |
| tail_low_at(c), pair_triode_at(c), a_high_at(c), valid_at(c) | the flags at code c |
| reading(v) | det - rep at amplitude v |
| target_amplitude() | the amplitude at which cmp flips |
| cubic_root(d), has_root(d) | the law's root at d, and whether there is one |
| parameter_value(name) | a key's value |
| set_parameter(name, value) | overrides one key and derives everything again |
| pair_k, pair_vt, dac_k, dac_vt, dac_vdsat, det_gain, det_offset, loaded | derived values, and 1 once the file is read |
| has_tank, has_loss, has_full | 1 when the file gives the bank and varactor keys, the R_L of each band, or the varactor with every bit on |

Each set_parameter call derives everything again and checks it, so a sequence of overrides
must stay consistent at every step (moving a fit point onto the other one's code with a
different amplitude stops the run).

### Known-answer tests

`make model-test` lints the model and runs tools/model_test.sh, which builds
tests/model/cuelc_model_tb.sv and runs it on hand cases in tests/cases/model/. law.params
puts codes 0 and 31 on a square law with k = 0.08 A/V^2 and V_T = 0.75 V, the DAC diode on
k = 8e-4 A/V^2, V_T = 0.5 V and V_dsat = 0.3 V, and the detector on G = 0.35 and an offset of
20 mV, with unequal fit and detector points. The interior amplitudes in the test were worked
from the same numbers with a bisection root of the cubic, not with the closed form. The
swapped file is law.params with every point 1 and point 2 exchanged, made by the script,
and must give the same answers. small_d.params has k = 800 A/V^2, so d is near 0.01 and
V_p must equal (2/pi) I_ss R_L within 1e-5.

The bad parameter files are law.params, band.params or the full case's file with one line
changed by the script, or law.params with the full table appended. Each must end the run with
a non-zero exit and the expected `$fatal` message. Each deliberate test bug is applied to a
copy of model/, and the law, the band or the full case must run to its end and print FAIL.

Figures from tools/model_test.sh, with the lint and the search top that `make model-test`
adds (Icarus 13.0, the model alone, no corner):

| case | result |
|---|---|
| law | 70 checks pass |
| swapped | 70 checks pass |
| small_d | 7 checks pass |
| band | 30 checks pass, and the three range messages are printed |
| full | 13 checks pass |
| absent file, missing r_l, `r_l 370 ohm`, `l_tank` with no value, vdd twice, iss_32, fit amplitudes 0.44 and 0.81 V both at code 0, no plusarg | each stops with its message, exit 1 |
| missing c_bit_2, r_l_band_9 or var_c_1, var_vtune_4 with no point 3, var_vtune_2 below var_vtune_1, var_vtune_0 at 0.5 V, c_bit_3 of 0 | each stops with its message, exit 1 |
| missing var_c_full_1, var_c_full_3 with no point 3, var_c_full_2 of -1 fF, the full table with no c_fixed | each stops with its message, exit 1 |
| model_swing_no_two (V_s = sqrt(I_ss / k)) | caught, 27 checks fail, first V_s at code 5 0.1591 against 0.225 V |
| model_cubic_sign (kappa fit with + a^3/3) | caught, 33 checks fail, first the amplitude at fit code 0 0.4041 against 0.44 V |
| model_det_swapped (offset from det_read_1 and det_amp_2) | caught, 8 checks fail, first the offset -0.12 against 0.02 V |
| model_bank_reversed (k0 takes c_bit_3's weight and k3 c_bit_0's) | caught, 9 checks fail, first the frequency at band 5 2.3858 against 2.5323 GHz |
| model_full_share_swapped (band 0 takes var_c_full and band 15 var_c) | caught, 10 checks fail, first the varactor at band 0, 0.55 V 0.255 against 0.275 pF |

The closing line was `model-test: 32 passed, 0 failed`. The V_s slip drops the factor of 2
under the root, a factor of sqrt(2) in V_s. It does not move the fit codes (kappa absorbs
it), so V_s, a and the codes between the fit codes catch it.

### Search on the model

model/trim_on_model.sv runs rtl/cuelc_trim.sv against the model with clk at 10 MHz and clkb
its inverse, two cycles of reset and one start pulse, and stops with `$fatal` when done has
not come 20 cycles after start. It prints each trial code and decision, model_code,
model_amp_mv, the amplitude, frequency and validity of every code, and valid_codes.
`make trim-model` builds build/model/trim_on_model.vvp, which runs as
`vvp build/model/trim_on_model.vvp +cuelc_params=FILE`. `+cuelc_band=B` and
`+cuelc_vtune=V` set the model's band and vtune (band 0 and 0.85 V when not given, printed as
model_band and model_vtune), and a setting outside the tuning range stops it. With done
never set, in a copy of rtl/cuelc_trim.sv, the top stopped with "no done within 20 cycles
of start" and exit 1.

On the logic bench's typed file tests/cases/logic/trim.params (not a simulated corner; the
typical design's 1.5 mA + 80 uA tail, R_L 373 ohm, 380.8 mV at code 0 and about 21 mV a
code, the trip at 508.5 mV) the search tried 16, 8, 4, 6 and 7 with decisions 1, 1, 0, 0, 1
and picked code 6 at 506.033 mV, with 23 valid codes (pair_triode from code 23 on).

### Logic bench

tests/logic/cuelc_trim_tb.sv runs cuelc_trim around the model on tests/cases/logic/trim.params
and moves the target by overriding thr_rep. It checks the reset values of every output
(unknown bits fail), the five trial codes MSB first, each decision against the model's
amplitude at that trial code and the target, done, busy, the picked code, fuse_data and a
single one-cycle fuse_wr pulse, and the picked code against the highest code whose
amplitude is not above target. The targets are the file's own, one midway between every
pair of neighbouring codes (so every code from 0 to 30 is picked), one 50 mV above code 31
and one 50 mV below code 0. Starts given on trials 2 to 5 must leave the search unchanged,
a start held high for 12 cycles must give one search, and a reset after trials 1 to 4 must
bring every output to its reset value at once, write no fuse, and be followed by a correct
fresh search. fuse_valid with fuse_code 10110, given together with a start, must load the
code with done set, and over the next 8 cycles (fuse_valid released after 4) start no
search and write no fuse. The bench prints one line
for each failed check, then `checks = N` and `failures = N`, and `make logic-bench` fails
when the count is not 0 or the bench does not finish.

| run | checks | failures |
|---|---|---|
| `make logic-bench` | 2024 | 0 |
| same, with tests/faults/logic_cmp_sense.patch applied (`git apply`) to a copy of the tree, benches/logic | 2714 | 520 |

The channel cases are described under "Channel correction" below. The planted fault
inverts the comparator's sense in rtl/cuelc_trim.sv. The first failures
it gave were the second trial of the file's target (code 24 against 8) and the picked codes.
Other slips, applied to copies of rtl/cuelc_trim.sv and not committed, were each caught:
the trial bit shifted up instead of down (457 failures), start accepted while busy (37), a
fuse write on bypass (1), fuse_data left out of reset (5), start taken by level instead of
edge (1, by the held start), fuse_valid losing to start (3) and busy never released (604).

## Trim logic: flow and reset test

### Flow

The trim logic goes through the kit's stock OpenROAD flow (ORFS, sky130hd platform) without
any change to the flow itself. `flow/run.sh OUTDIR` runs the flow's own Makefile with
`flow/config.mk`, and every working folder of the flow (logs, objects, reports, results) is
put under OUTDIR, so nothing is written into the flow's installation or the repository.
`make flow` runs it into build/flow/ through the flow bench, and the sign-off tool runs the
same bench into its own folder.

Synthesis maps on the platform's typical Liberty. Every later step repairs timing at two
corners, and the router's own DRC and antenna repair close the layout. The kit has no slow
view at 1.7 V, so the slow corner is taken at 1.60 V and -40 C, below the analog slow corner.
The fast corner is 1.95 V and 100 C, the kit's nearest view to 1.9 V and 105 C.

| setting | value |
|---|---|
| slow Liberty | sky130_fd_sc_hd__ss_n40C_1v60 |
| fast Liberty | sky130_fd_sc_hd__ff_100C_1v95 |
| die, core (um) | 70 x 70, about 59 x 59 |
| placement density | 0.5 |
| setup and hold repair margin | 0.1 ns |
| router seed (OR_SEED) | 42 |
| threads (NUM_CORES) | nproc, or the caller's NUM_CORES |

The stock final report gives one worst setup slack over both corners and one worst hold
path. A hook of the flow (POST_FINAL_REPORT_TCL, flow/corner_slack.tcl) therefore appends to
that report the time unit, each corner's worst setup and hold paths to 1 ps, and the overall
worst setup and hold slacks, in the report's own section format.

#### Constraints

clk is 10 MHz (100 ns). Cells and nets carry a 5% derate, early 0.95 and late 1.05, and the
clock an uncertainty of 0.25 ns. Inputs are driven by a buf_2 and outputs load 10 fF.

| port | input or output delay (ns) | reason |
|---|---|---|
| cmp | 50, min and max | The comparator decides while clk is low and its latch holds while clk is high, so cmp changes only after the fall. |
| rst_n, start, fuse_valid, fuse_code | max 20, min 0 | System logic on the same clock. |
| code | max 95, min 0 | The tank's 50 ns settling budget counts from the rise, so code must reach the DAC buffers within 5 ns of it. |
| busy, done, fuse_data, fuse_wr | max 20, min 0 | System logic on the same clock. |

#### Result

Made by `make flow` in a fresh clone of the branch (commit de74071) with an empty HOME and
NUM_CORES=3, on this machine. An earlier clone and `signoff sim signoff/cuelc.toml flow
--corner tt_1v8_25` gave the same three figures, in 62 s and 67 s of wall time.

| figure | value |
|---|---|
| violations (routing DRC, antenna nets, setup and hold counts) | 0 |
| setup_slack_ns, worst of slow and fast | 2.735 (code[2] at slow; 4.064 at fast) |
| hold_slack_ns, worst of slow and fast | 0.115 (trial[4] at fast; 0.895 at slow) |
| cells after routing, without fill and taps | 133, of which 31 hold buffers |
| wall time, 3 threads | 61 s |
| CPU time (user + system) | 77 s |

Setup is bound by the 5 ns allowed to code after the rise. The 31 hold buffers (dlygate4sd3)
come from the zero minimum input delay of the system inputs against the clock tree's latency,
the 0.25 ns uncertainty and the 0.1 ns margin at the fast corner. The routed GDS also passes
the platform's KLayout deck (sky130hd.lydrc, run on one thread from a copy in build/) with no
item.

#### Reading the reports

flow/report.py reads the final report (6_finish.rpt) and the route log (5_2_route.log) and
prints the three figures of the flow bench. Slacks are scaled by the time unit of the report.
The per-corner worst must agree with the overall worst to 1.5 ps, and each slack's sign must
match its MET or VIOLATED. A missing section, a path without a slack or a corner, and a route
log that does not reach the end of detailed routing each stop the reader with a message.

`make flow-test` runs the reader on report excerpts in tests/cases/flow/, each with its
expected figures or the message it must stop with.

| case | what it shows |
|---|---|
| slow_setup_worse | setup 2.735 at slow against 4.064 at fast, hold worse at fast |
| fast_setup_worse | setup 1.874 at fast against 3.512 at slow, worse path second, hold worse at slow |
| negative_setup | -0.412 ns read with its sign, three setup violations counted |
| picoseconds | a report in ps gives the same figures in ns |
| counted_violations | last routing count (4) plus last antenna net count (2) plus one hold violation |
| garbled_slack, sign_lost | a slack that is no number, or lost its minus sign, fails |
| cut_report, corner_missing, units_missing | a cut report, a corner's section missing or no time unit fails |
| worst_disagrees | per-corner worst unequal to the overall worst fails |
| route_unfinished | a route log without the end of detailed routing fails |

Each of these slips, applied by hand to a copy of the reader, made at least one case disagree:
the best corner or the first or last path taken in place of the worst, the time unit ignored,
a factor of 2, slack taken as its magnitude, the first routing or antenna count taken in
place of the last, and the antenna or timing counts left out.

### Reset test

tests/logic/cuelc_trim_reset_tb.sv runs in Icarus (iverilog -g2012). It holds rst_n low with
every input known, releases it and runs a search for eight cycles. It then starts a second
search, asserts rst_n in the middle of it with start, cmp, fuse_code and fuse_valid at x, and
releases it and searches again with known inputs. Last, a search is followed by a band
change, rst_n is asserted while the correction steps the code up with every input at x
(band too), and after release a search and a correction run with known inputs. Each check
counts the output bits (code, busy, done, fuse_data, fuse_wr) and the correction's state
bits (band_q, fuse_q, correcting, first, step_up, corrected) that are not 0 or 1. The state
is counted because Icarus takes an unknown condition as false, so an unreset band_q would
never reach an output there. Checks fall in the middle of clk's low half, and one follows
each assertion by 1 ns to see the asynchronous clear.

`make logic-reset` fails unless the design gives reset_unknowns = 0, and it applies each
tests/cases/reset_*.patch to a copy of the RTL and fails unless that copy gives unknowns.

| run | reset_unknowns | checks |
|---|---|---|
| rtl/cuelc_trim.sv | 0 | 55 |
| reset_fuse_data_unreset (fuse_data left out of the reset branch) | 55 | 55 |
| reset_band_unreset (band_q left out of the reset branch) | 24 | 55 |

The first slip's 55 are the five fuse_data bits at the four checks in reset and the seven
after release until the first search writes them. The second slip's 24 are the four band_q
bits at the four checks in reset and the two after release, until the start of the first
search registers the band.

### Failures met

- The first flow run with the per-corner hook stopped at the final report with STA-0564.
  report_units takes no output redirection, so it is now written into the report between
  sta::redirect_file_append_begin and sta::redirect_file_end.

## Channel correction (cuelc_trim)

A code fused at 2.45 GHz moves by about -30 to -47 mV at 2.402 GHz and +19 to +31 mV at
2.480 GHz, because the coil's R_p falls as f^2 toward the low channels and the bank's loss
grows as bands switch on. cuelc_trim therefore corrects its code whenever the PLL changes
the band code, with the comparator already in the loop and no full search.

### Operation

- After a search or a fuse load (done = 1), a band code that differs from the registered
  one (band_q) starts a correction. band_q is taken at the start of every search, at every
  fuse load and at the start of every correction.
- The rise that sees the new band registers it and raises busy (done falls). The code is
  not moved at that rise, because the decision sampled there was made at the fall before
  the band changed.
- From the next rise on, each rise acts on the decision made at the fall before it, with
  the search's timing: the code changes on the rise, settles for 50 ns, the comparator
  decides on the fall and cmp is sampled at the next rise. The first decision sets the
  direction (cmp = 1 steps down, cmp = 0 steps up), one LSB a clock.
- Stepping down, the correction ends at the first code whose decision is 0. Stepping up,
  the first decision of 1 steps the code back one LSB and ends. Either way the code ends,
  as the search's does, at the largest code whose decision is 0.
- It stops at 0 when cmp = 1 there, and at 31 when cmp = 0 there.
- busy falls and done rises at the rise that ends it. A correction never writes the fuse,
  so fuse_wr stays low and fuse_data keeps the searched result.

| correction | rises after the one that registers the band | codes the tank sees |
|---|---|---|
| up by n LSBs | n + 2 | from the start code to the end code + 1 |
| down by n LSBs | n + 1 | from the start code to the end code |
| no change | 2 | the start code and one above it |
| up to 31 from code c (saturated) | 32 - c | c to 31 |
| down to 0 from code c (saturated) | c + 1 | c to 0 |

The tank never sees more than one LSB above the end code, against the 16-code first trial
of a search.

### Why it starts from the fused code

Each correction starts from the code in use. After a search or a fuse load that is the
fused code, which is already within a code of the target at the band it was searched at,
so a channel change costs one to three steps and the amplitude stays near 500 mV while the
PLL relocks. Later corrections go on from the corrected code rather than jumping back to
the fused one, so no step ever exceeds one LSB. The decision is monotonic in code, so the
end code does not depend on where the correction starts.

### Special cases

- A band change while busy is acted on only after the search or correction has ended,
  because a correction needs done. A search then ends and writes its fuse as before, and a
  correction follows at the next rise. A correction that sees the band move half-way ends
  at the flip it finds, and the next correction settles the code at the new band.
- A start edge takes precedence over a pending band change, and the new search registers
  the band. A start while a correction runs is ignored, as one during a search is.
- While fuse_valid is high and no correction has moved the code, the code follows
  fuse_code every cycle as before. A band change then corrects the code, and the corrected
  code is kept while fuse_valid stays high (register corrected). A new rise of fuse_valid
  reloads fuse_code and registers the band present.
- The fuses hold no band, so a fused code is taken as right for the band present at its
  load. The system must load the fuses with the band of the production search (the band
  the PLL picks for 2.45 GHz) and let the PLL move the band only after that.
- band is sampled on clk like start and fuse_valid, so it must be synchronous to clk. The
  SDC gives it the system inputs' input delay (20 ns max, 0 min).

| register | bits | holds |
|---|---|---|
| band_q | 4 | band at the last search start, fuse load or correction start |
| fuse_q | 1 | fuse_valid one clock earlier, to see its rise |
| correcting | 1 | a correction is running |
| first | 1 | the next decision is the correction's first |
| step_up | 1 | direction of the correction |
| corrected | 1 | a correction has moved the code while fuse_valid is high |

Every register is cleared by rst_n.

### Tests and results

The logic bench (tests/logic/cuelc_trim_tb.sv) runs the channel cases after all the earlier
ones, with the model's band input driven together with the logic's. The home band is 7 at
vtune 0.85 V (2.455 GHz in trim.params). For a channel the bench picks the band whose
frequency at 0.85 V is nearest and the vtune that reaches the channel, and checks that the
model flags neither. A band change is made 10 ns after a fall, so each decision sees one
band only. Through every correction it checks each decision against the model's amplitude
at that code and band, a step of at most one LSB a rise in the direction the decision
asks, a first step at the rise after the registering one, busy high and done low until the
end, no fuse write and fuse_data kept. At the end it checks the code against the highest
code not above target at the new band, that the tank saw no code outside the start and end
codes plus one, and that the code then holds for three cycles.

| case | result (`make logic-bench`, tests/cases/logic/trim.params) |
|---|---|
| search at band 7, the file's target (508.5 mV) | code 6, 506.0 mV |
| 2.402 GHz after the search: band 9, vtune 0.735 V | code 6 gives 482.3 mV there, corrected to 7 in 3 rises; back at band 7, 6 again |
| 2.480 GHz after the search: band 6, vtune 0.833 V | code 6 gives 518.6 mV there, corrected to 5 in 2 rises; back at band 7, 6 again |
| 2.402 to 2.480 GHz and back, directly | one correction each |
| the same after a fuse load of code 6, fuse_valid held high | the same codes; the corrected code is kept while fuse_valid stays high, and a new rise of fuse_valid at band 9 loads 6 with no correction |
| saturation at 31: code 28 searched at band 7, then band 15 | 31 in 4 rises, then held |
| saturation at 0: code 2 searched at band 7, then band 0 | 0 in 3 rises, then held |
| band 12 given after the second trial of a search | the search ends with one fuse write, then the correction |
| band 9, then band 4 given after the second decision of that correction | the correction ends, and a second one ends at band 4's code |
| a search after the corrections | picks as before, and no correction follows at the same band |

The whole bench gave checks = 2024, failures = 0, and `taskset -c 4,5 signoff sim
signoff/cuelc.toml logic` gave failures 0 of 2024 checks and reset_unknowns 0 of 55 checks
(no corner). The channel moves of one code each come from typed estimates, not from a
simulated corner.

The d_cosim deck (tests/cases/trim_bitorder.sp) adds a third search after the reset (code
12) and two band changes, with the scripted comparator's threshold moved to 14.5 and then
11.5 codes. It checks the code, busy and done at the rise that registers each band and at
every following rise (12, 12, 13, 14, 15, 14, then 14, 13, 12, 11, 11), and that neither
correction writes the fuse. `make logic-cosim` passed with 31 checks. The planted slips
were each caught: outputs reversed (26 checks fail), clk and rst_n swapped (28), and the
band listed ahead of fuse_code (trim_band_before_fuse, 11, first the bypass loading 0 for 3).

benches/lib/loop.spice passes k3..k0 to the logic, tied to 0 V there until the band
sources drive them. With it, `taskset -c 4,5 signoff sim signoff/cuelc.toml function
--corner tt_1v8_25` (extracted core, 9 min 42 s) ended at code 5 with 497.66 mV, 2.4556 GHz
and 5.758 mW, the figures of the run before the band input was added.

`taskset -c 4,5 make flow` (NUM_CORES 2, the stock flow with band added to the SDC's
system inputs) routed the new RTL with no violation.

| figure | value |
|---|---|
| violations (routing DRC, antenna nets, setup and hold counts) | 0 |
| setup_slack_ns, worst of slow and fast | 2.218 (code[2] at slow; 3.951 at fast) |
| hold_slack_ns, worst of slow and fast | 0.099 (trial[0] at fast; 0.854 at slow) |
| cells after synthesis (synth_stat.txt) | 155 |
| instances in the routed netlist other than fill, tap and decap | 217, of which 35 dlygate hold buffers |

`taskset -c 4,5 signoff sim signoff/cuelc.toml flow` gave the same three figures in 1 min
50 s of wall time.

Setup is still bound by the 5 ns allowed to code after the rise, now with the incrementer
and decrementer in front of the code register. The hold slack sits at the 0.1 ns repair
margin less 1 ps.

## The model's band terms

The model gives the frequency from L and the tank's capacitance at the present band and
vtune, and the amplitude from the R_L of the present band. The keys are optional, in two
groups, and a file without them behaves as before (c_tank and r_l at every band).

| key | unit | meaning |
|---|---|---|
| c_fixed | F | differential capacitance of the tank's fixed part |
| c_bit_0 .. c_bit_3 | F | capacitance that bank bit k0 .. k3 adds when on |
| var_vtune_0 .. var_vtune_N | V | varactor points, rising, N at most 15, spanning at least 0.4 to 1.3 V |
| var_c_0 .. var_c_N | F | varactor capacitance at each point |
| r_l_band_0 .. r_l_band_15 | ohm | tank parallel resistance at each band |
| var_c_full_0 .. var_c_full_N | F | varactor capacitance at each point with every bit on, optional |

- C = c_fixed + the c_bit of every bit that is on + the varactor's capacitance at vtune,
  straight between points, and f = 1 / (2 pi sqrt(l_tank C)).
- With var_c_full_N given, the varactor's capacitance at band b is (1 - s) var_c + s
  var_c_full at vtune, where s is the sum of the bits on at b over the sum of all four
  c_bit. Band 0 takes var_c and band 15 var_c_full. The table needs the tank group and a
  value at every var_vtune point, and none past them. A missing value, one past the points
  or a negative value stops the model with a message naming the key. Without the table
  var_c applies at every band.
- The tank group (c_fixed, c_bit_N, var_vtune_N, var_c_N) and the loss group (r_l_band_N)
  are each all or none. A key missing from a group that is given stops the model with a
  message naming it and the first key of the group that is given. Every capacitance and
  resistance must be positive, the points must rise, and they must span 0.4 to 1.3 V.
- r_l and c_tank stay required. r_l is the R_L of the tank with which the fit amplitudes
  were taken, so kappa is fitted with r_l, and the amplitude at band b uses r_l_band_b with
  that kappa. This takes the pair's current peaks (kappa) as independent of the band, which
  model_check at the bands it runs will have to confirm.
- tune_outside rises, and a message with the time is printed once for each new value, when
  vtune is outside 0.4 to 1.3 V or band has an unknown bit. Nothing is clamped. Outside the
  points the end segment is extended, so the frequency keeps moving, and the amplitude is
  still given. With band unknown and band keys given, amp_v and freq_hz are 0, the validity
  flags unknown, and a call such as amplitude_at() stops the run.
- trim_on_model takes the band and vtune from `+cuelc_band` and `+cuelc_vtune`.

The logic bench's tests/cases/logic/trim.params carries hand estimates from the tuning
budgets, not a run. The band step of about 25 MHz at 2.45 GHz is 43 fF differential, so the
bits are 43, 86, 172 and 344 fF. The varactor spans 64 fF (0.262, 0.230 and 0.198 pF at 0.4,
0.85 and 1.3 V), so neighbouring bands overlap by about a third of a band's span. c_fixed is
1.570 pF, so band 7 at 0.85 V gives c_tank (2.455 GHz), and C_max / C_min is 1.40. R_L is
the coil's share (404 ohm at 2.455 GHz, as f^2) in parallel with the on bank capacitors and
the varactor at Q 40, which makes band 7 equal to r_l (373 ohm) and runs from 451 ohm at
band 0 to 313 ohm at band 15. Which way the varactor moves with vtune is an assumption
until the varactor is built.

The known answers are in tests/cases/model/band.params (law.params with a 1.5 pF fixed part,
bits of 0.05, 0.1, 0.2 and 0.4 pF, varactor points 0.30, 0.25 and 0.15 pF at 0.4, 0.7 and
1.3 V, and r_l_band_N = 385 - 5N ohm, so band 3 has r_l). They were computed outside the
model, the amplitudes with a bisection root of the cubic.

| check | value |
|---|---|
| frequency at band 0, 0.85 V (1.725 pF) | 2.709634 GHz |
| frequency at band 5, 0.85 V (1.975 pF), also on freq_hz | 2.532337 GHz |
| frequencies at bands 1 and 2, 0.4 V (the bit weights) | 2.616491 and 2.581834 GHz |
| band step 7 to 8 at 0.85 V (the carry) | 29.238 MHz |
| varactor at 0.55 and 1.0 V (inside each segment) | 0.275 and 0.200 pF |
| amplitude at code 0, band 3 (r_l_band_3 = r_l) | 0.44 V, the fit amplitude |
| amplitude at code 0, bands 0 and 15 | 0.45936 and 0.36150 V |
| vtune 0.4 and 1.3 V, then 0.39 and 1.4 V | tune_outside 0, 0, then 1, 1 with a message |
| frequency at 1.4 V (the end segment extended, 1.6333 pF) | 2.784631 GHz |
| band 4'bx01x | tune_outside 1, amp_v 0, freq_hz 0, a message |
| law.params at band 9 and 1.2 V | the same frequency and amplitudes as at band 0 |

The full case is band.params with tests/cases/model/varactor_full.params appended (var_c_full
of 0.27, 0.24 and 0.18 pF at 0.4, 0.7 and 1.3 V, unequal to var_c at every point), worked
outside the model as well.

| check | value |
|---|---|
| varactor at band 0, 0.55 V, and varactor_at(1.0) | 0.275 and 0.200 pF, var_c |
| varactor at band 15, 0.55 and 1.0 V | 0.255 and 0.210 pF, var_c_full |
| varactor at band 5, 1.0 V (a third of the bank on) and at band 10, 0.4 V (two thirds) | 0.20333 and 0.280 pF |
| frequency at band 0, 0.85 V (1.725 pF) | 2.709634 GHz, as without the table |
| frequency at band 15, 1.3 V (2.43 pF), also on freq_hz | 2.282979 GHz |
| frequency at band 5, 1.0 V (1.95333 pF) and band 10, 0.4 V (2.28 pF) | 2.546343 and 2.356881 GHz |
| frequency at band 15, 1.4 V (the end segment extended, 2.42 pF) | 2.287691 GHz |

### Failures met

- **The logic bench did not compile** (syntax error at a task's local variable). Cause:
  `before` is a SystemVerilog keyword. Fix: the variable is named from_code.
- **The model did not elaborate in Icarus** when a function took the array of key lines as
  an argument. Cause: Icarus passes no unpacked array to a function. Fix: the array is a
  module variable.
- **A search right after a band change found code 7 at its first trial.** Cause: the band
  change had started a correction, and the start came while it was busy, so it was ignored
  as designed. Fix: the bench waits for the correction before it starts a search.
- **The no-excursion check failed at code 31.** Cause: the end code + 1 was cast to 5 bits
  and wrapped to 0. Fix: the check compares integers.
- **The d_cosim deck reported a fuse write during the corrections.** Cause: the window began
  before the third search's one-cycle fuse_wr ended. Fix: it begins after that pulse.
- **The range message gave 5000 ns for 5 ns.** Cause: %t prints in the precision's unit
  (ps). Fix: $realtime with %.1f.
- **The planted logic fault and the model slips applied only with an offset and fuzz** once
  the lines had moved. Fix: each was regenerated from the current file with its first
  lines kept, so it applies cleanly with `git apply`.
- **The trim bench stopped with "c_fixed must be positive"** after the varactor's second
  table was added (c_fixed -3 F). Cause: ngspice's vector(4) is 0, 1, 2, 3, and the excess
  shortfall kept those values where the varactor runs are not made. Fix: it starts as
  0*vector(4), and so do the runs' frequencies.

## Datasheet generator

doc/datasheet.md is written by tools/datasheet.py from one sign-off run folder, by default
build/signoff/cuelc after `signoff run signoff/cuelc.toml`. `make datasheet` runs it, and
stops with a message when that run is missing. The plots go to doc/datasheet/ as PNG files of
640 by 400 pixels at 100 dpi, 20 to 60 kB each on the test run. The datasheet is generated, so it is
not kept in the repository by hand.

### What it reads

The results table is spec/table.md of the run, row for row and cell for cell. signoff writes a
row's `about` text in the Row column, so the generator reads the configuration
(signoff/cuelc.toml and the limits file it includes) to find each row's name and figure. A row
whose text matches no `about`, a changed header or a row of the wrong width stops it.

The key parameters and the plots come from the run logs, spec/BENCH/RUN/run.log. The runs that
must exist for a bench follow from the configuration. A row without `corners` asks for every
corner, and a row with `samples = N` asks for CORNER_sample_1 to CORNER_sample_N at each of its
corners. So trip has sample runs only, and comparator has its nominal ss_1v7_m40 run and the
samples. A figure is taken from a line `name = number`, also where ngspice's measure output
follows the number (`from=`, `to=`, `at=`). The number is printed in the datasheet as the log
wrote it. Any other text after the number, a number that does not parse (nan included), a list
of the wrong length (32 for the per-code figures) or a log line that begins with "Error" stops
the generator. It collects every missing or garbled input of the run, prints each with its file
and figure, and writes nothing.

Typical is tt_1v8_25, nominal and samples alike. Min and max are over every run that the
parameter takes, with the run and, for the per-code figures, the code. They are left empty
where every value comes from the typical corner, and typical is left empty where the bench has
no typical run (startup, the decision time at ss_1v7_m40).

### Views

| benches | view |
|---|---|
| freq, trim, model_check, function, hold, settle, startup, pushing | extracted |
| detector, comparator, trip, cmp_noise, buf | schematic |
| any figure named model_* | model |
| logic | RTL |
| flow | routed |

A bench that is not in this table stops the generator, so that a new bench cannot take a view by
default. signoff's own state for the rows of signoff/cuelc.toml reads "on the schematic" because
the coil and the kit's cells have no layout, and the datasheet prints that state unchanged
beside the view.

### Plots

| file | inputs | view |
|---|---|---|
| amplitude.png | freq.amp_code_mv and trim.model_code_amp_mv at the nominal corners, the model at the codes where model_code_valid is 1 | extracted and model |
| frequency.png | freq.f_ghz and trim.model_code_f_ghz, likewise | extracted and model |
| detector.png | detector.err_300_mv to err_700_mv at the nominal corners, against the det_err limit | schematic |
| trim.png | trim.amp_mv at every corner and sample, against the amp_trim window | extracted |

The layout picture is doc/layout.png, linked from the datasheet. A model_code_valid other than
0 or 1, or a corner at which the model marks no code valid, stops the generator rather than
drawing an empty model curve.

### Known-answer test

`make datasheet-test` (part of `make test`) runs tests/test_datasheet.py on
tests/cases/datasheet/, a run folder of made-up logs with its own configuration (three corners,
two mismatch samples a corner). The values are unequal and placed so that the least and
greatest of each parameter fall at different corners, inside the code range where possible, in
both orders, with negative offsets. The test checks every key-parameter cell, the results cells
of seven rows, the captions, and the size of each PNG. Twenty-one cases of missing, repeated
and garbled inputs must each end with a non-zero exit, a message naming the file or figure, and
no output. Each
deliberate test bug (tests/cases/datasheet_*.patch) is then applied to a copy of the generator,
and the test must fail on that copy. The generator does no arithmetic on a figure, so there is
no factor of 2 to plant in it. The made-up values are distinct enough that a figure read from
the wrong bench, corner or sample shows in the cells.

### Python environment

matplotlib 3.11.2 and the packages that pip pulls in for it are pinned in
tools/datasheet-requirements.txt and installed by `make venv` into build/venv from PyPI, without
pip's cache, so that a clone with an empty HOME can build it. matplotlib's font cache goes to build/mplconfig. The
environment was built from the machine's python3 (3.11.7) and, in a separate folder, from
/usr/bin/python3 (3.13.5), which needs Debian's python3-venv. The known-answer test passed on
both.

### Runs

| command | corner | result |
|---|---|---|
| `signoff sim signoff/cuelc.toml detector --corner tt_1v8_25` (to see the folder that sim leaves) | tt_1v8_25 | det_err 4.92694 mV, schematic |
| tools/datasheet.py on a complete run of signoff/cuelc.toml made before the trim and model_check benches existed | all three | stops, naming trim/tt_1v8_25/run.log and model_check/tt_1v8_25/run.log as missing |
| the same run, results table, key parameters other than trim and model_check, and detector.png | all three | written, with the figures that README.md lists (for example 2.32839 to 2.58132 GHz over the codes, detector error 4.92694 to 21.1235 mV) |
| `make datasheet-test` | - | 26 tests pass, 10 deliberate test bugs caught |


## Trim and model_check benches

Both are command benches that simulate one whole-circuit netlist, benches/lib/chip.spice:
the top cell cuelc with its references, the clock, the kick, the mixer-input load, a
current source across the tank for .ac, and bench sources for the code and the enable.
benches/lib/chip.sh writes chip.cir (signoff's header and cells, the kit's inv_2 and buf_2,
the top cell and the bench library) once for a corner or sample, and every deck of that run
includes it unchanged. The analyses change only parameters (alterparam with reset) and
sources (alter), so ngspice draws the same mismatch in every run of a sample. The
picked-code run repeats the .op at its code and prints same_chip_ppm, its tail current
against the characterisation's. The own row same_chip holds it to 10 ppm, the rounding of
the echoed table. A different draw moves a tail current by about 0.1 to 1%.

### Characterisation in place (benches/lib/chip_char)

| step | analysis | gives |
|---|---|---|
| tail table | .dc of the code source, 0 to 31 | iss (current through the tank's 1 ohm strap, the pair's only DC path), vtail, vtank at each code |
| DAC diode | .op with 40 uA more into iref | dac_vgs at two currents |
| tank | .ac with the tail off, 2.0 to 2.9 GHz | r_l (real part at zero phase), Q from the 3 dB points, then C and L |
| fit codes | from the table | the codes nearest 450 and 560 mV by 1.09 (2/pi) I_ss R_L, which bracket the target |
| oscillator | tran 48 ns at each fit code from .ic near the peak | fit amplitude, det - rep, thr - rep (mean of 43 to 48 ns) |
| comparator | six tran of 30 ns at the first fit code, clock's first fall at 25 ns | the det - thr at which the decision flips (bisection of vthr over 12 mV) |

The .ic sets the coil's current from a differential step of peak/Q (as in the freq bench),
the tank at its own DC potential from the table, det near its expected level, and the
detector's gates at 0.89 of the tank's step. Started at vbd, the gates' coupling capacitors
held vic/2 of extra charge, which bled through the 34 kohm bias for about 50 ns and kept
det - rep moving by a few mV (seen at tt: 0.1534 V rising and 0.1521 V falling at 40 ns
from two starts). With the gates started right, det - rep settles to 0.1 mV by 45 ns. A run
that is not settled (amplitude within 1% between 38 to 43 and 43 to 48 ns, det - rep within
0.5 mV) is run once more from where it ended; a second miss fails the bench.

The kick steps every 100 ps in every run, as in every deck (lib/kick.spice). With 10 ps
steps an idle 100 ns run took 38 s, against 1 s with the kick off.

### Comparator offset

The first cut bisected vbd with the tank idle and the clock at 10 MHz, as the plan had it.
At typical it gave -3.2 mV at det, and in sample 4 the decision followed no sign: at
det - thr of -27.7, -19.1, -13.1, -8.9, -5.4, -2.0, -0.3, +1.4, +4.8, +9.1, +15.1 and
+23.7 mV it read 0, 0, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, the same on a rerun. The same sample
with the tank running at code 5 decided by the sign at -11.8, -7.5, +6.2 and +10.5 mV.
With the tank idle det is a plain follower whose two devices conduct all the time, while in
the search it holds the peak, so the idle bisection measured another circuit. The
bisection now runs with the tank oscillating at the first fit code and moves vthr; the
clock's first fall is brought to 25 ns so that each step is a 30 ns run. Results (at det):
-2.00 / -3.44 / -0.77 mV at tt / ss / ff, and -1.2 to -2.3 mV over the six samples at tt.
The trip on the model, (thr_rep + offset - det offset) / G, is 501.3 / 487.1 / 516.5 mV.
These figures are from the cell as first built, before the trip bench's correction below.

### Trip in place against the trip bench

Symptom: as first built, the in-place bisection put the comparator's flip at det - thr =
-2.0 / -3.4 / -0.8 mV (tt / ss / ff), and the trip on the model at 501 / 487 / 517 mV,
while the trip bench gave 509.75 / 495.25 / 522.75 mV, 2 to 3 mV apart at det. At
ss_1v7_m40 the search on transistors and the search on the model both ended one code low.

We tested each candidate by a short run on copies of the trim bench's chip.cir and the trip
bench's deck (tt_1v8_25 unless named, schematic core, 5 ps step):

| candidate | run | seen |
|---|---|---|
| tank common mode at 2 f0 | loop at code 13, 350 ns clocked from 50 ns; trip bench's tank at a 510 mV drive | common mode 9.5 mV peak to peak in the loop, 2.2 mV with the ideal tank. det - rep at the same loaded peak is 0.9 mV lower in the loop with no clock, 0.15 mV lower once clocked. The in-place fit runs read det in the loop, so this is in the model |
| det ripple against the 1.9 ns average | same runs | det ripple 0.9 to 1.2 mV peak to peak, thr 0.01 mV. Not separated from the next line; bounded by it |
| kick, clock edge, supply straps | same runs, det, thr, the pair drains, vdd_det and vdd_cmp around each edge | det and thr both rise about 13 mV as clkb rises (the 50 fF neutralisation leads the tail), det - thr rises 1.5 to 2.5 mV, then falls to -7 to -10 mV after the decision and recovers over 50 ns (det more slowly). vdd_det moves 0.12 mV and vdd_cmp 0.6 mV. The flip at det is the same in both settings: -1.96 mV with the trip bench's ideal tank (bisection on vthr, judged at the second edge, 2.5 ps gives -1.98 mV) against -2.08 mV in place, and -2.03 / -1.86 mV either side of the flip inside the trip bench's own search |
| the trip bench's own measure | trip bench at 10 and 5 ps; tank peak against the drive | at a 508.5 mV drive det - thr before the first decision is -2.36 mV at 10 ps and -1.50 mV at 5 ps, so the 10 ps step moved the trip 3 mV up (509.75 -> 506.75 mV). The detector's load takes 1.3% off the drive's peak (503.29 mV of peak at a 510 mV drive), and the bench reported the drive, another 6.7 mV |

Cause: the comparator decides about 2 mV (tt) to 3.5 mV (ss) low at det in the loop and in
the trip bench alike, because det, which holds its peak, sheds the evaluation's kick more
slowly than thr. The model carries it as cmp_offset and the trip bench saw it in its
search. What differed was the trip bench's own measure: its 10 ps step left det 0.9 mV low,
and it reported the drive rather than the loaded tank's peak, which the trim's
characterisation measures. Together these put the trip bench's trip about 9.5 mV (3 mV at
det) above the trip that the loop sees.

Fix: the trip bench runs at 5 ps (within 0.1 mV of 2.5 ps at det) and finds the trip on
the tank's differential peak over the 10 ns before each decision (it still prints the
drive's, trip_drive_mv). With vthr at 1.632 V the corrected trips are 500.07 / 486.25 /
513.31 mV, 8 to 9 mV under the 508.5 mV target that the trip row's window is centred on, so
vthr is raised to 1.635 V. thr moves 0.86 of vthr (the follower's body effect), 2.58 mV.

| corner | in-place offset, det (mV) | model trip, before / after (mV) | trip bench, before / after (mV) | after, model - bench at det (mV) |
|---|---|---|---|---|
| tt_1v8_25 | -2.08 / -1.80 | 500.69 / 509.11 | 509.75 / 508.00 | +0.38 |
| ss_1v7_m40 | -3.48 / -3.52 | 486.86 / 494.02 | 495.25 / 493.69 | +0.12 |
| ff_1v9_105 | - / -0.88 | - / 525.18 | 522.75 / 521.24 | +1.25 |

Runs: `signoff sim signoff/cuelc.toml trim --corner C --samples 0 --schematic` (in-place
offset and the model trip, (thr_rep + cmp_offset - det offset) / G from char.log) and
`signoff sim signoff/cuelc.toml trip --corner C --samples 0`, before at commit 4e2f82b and
after at the fix. The bisection steps 0.37 mV at det, so two runs of one corner can
differ by that much (tt: -2.08 and -1.80 mV, both flanking -1.94 mV).

The trip bench's six samples a corner now give 504.04 to 510.49 mV (tt), 490.23 to 496.18 mV
(ss) and 517.76 to 524.22 mV (ff) (`signoff sim signoff/cuelc.toml trip --corner
tt_1v8_25,ss_1v7_m40,ff_1v9_105`), inside the row's 481.5 to 535.5 mV.

At ff_1v9_105 the trip on the model stays 1.25 mV at det above the trip bench's. Two terms
make it up. The in-place bisection judges the comparator's first evaluation after the
operating point, with the pair drains at 1.44 V, while in the loop they recharge only to
about 1.14 V in the 50 ns of reset. With the trip bench's ideal tank at ff and the decision
judged at the second edge, the flip is at -1.33 mV against -0.88 mV in place (+0.45 mV).
The in-place fit runs also read det before the first clock edge, 0.71 mV below the clocked
trip bench at the same peak (520.98 mV). At tt the two terms are 0.1 to 0.3 mV. Judging a
second evaluation in place would cost four times the bisection's 180 ns a run, so it is
left open.

### Results (signoff sim, extracted core)

| corner | fit codes | G | r_l (ohm) | valid codes | code | model (mV) | transistors (mV) |
|---|---|---|---|---|---|---|---|
| tt_1v8_25 | 3, 9 | 0.3441 | 366.9 | 0 to 13 | 5 | 497.48 | 498.10 |
| ss_1v7_m40 | 5, 12 | 0.3590 | 429.2 | 0 to 18 | 5 | 470.86 | 470.84 |
| ff_1v9_105 | 1, 7 | 0.3254 | 320.7 | 0 to 8 | 4 | 504.43 | 505.93 |

From `signoff sim signoff/cuelc.toml trim --corner C` (the row samples ran with it). Six
samples a corner: tt 483.34 to 504.97 mV (codes 4 and 5), ss 469.14 to 480.95 mV (code 5),
ff 504.79 to 512.45 mV (code 4). The model's error at the picked code is 0.005 to 1.59 mV.
model_check at tt (`signoff sim signoff/cuelc.toml model_check --corner tt_1v8_25`) ran
the 14 valid codes on transistors: errors from +1.43% at code 0 to -0.48% at code 13, and
within 0.16% between the fit codes 3 and 9. The model's frequency, from L and C with the
tail off, is 2.4470 GHz at tt against 2.4454 to 2.4585 GHz on transistors.

CPU: seven trim runs at tt (nominal and six samples, side by side) took 21 minutes of CPU,
about 180 s a run; fourteen at ss and ff took 47 minutes with other runs on the machine.
model_check took 583 s.

### Design failures

- Symptom: the first fault planted for the model, the detector fed from the tank's supply
  strap, was not caught (model error at the picked code 0.97 mV at tt). Cause: the tail
  currents read through the strap gain a constant 0.26 mA, and kappa, fitted at two codes
  on transistors, absorbs it. Fix: the planted fault feeds the output buffer (1 mA) from
  the strap instead. The fit codes then fall to 0 and 1, and the error grows away from
  them to -19.7% at code 18 (model_check at tt on a patched copy: model_err 19.69%).
- Symptom: under that fault the first fit run did not settle (det - rep 0.1158 then
  0.1148 V at code 0). Cause: the start, made from the strap's current, lay 65% above the
  peak. Fix: an unsettled run is run once more from where it ended.

## Phase noise

We estimate the phase noise at 1 MHz offset by the impulse sensitivity function (Hajimiri
and Lee, "A General Theory of Phase Noise in Electrical Oscillators", the sections on the
impulse sensitivity function and on cyclostationary noise sources). The bench,
benches/phase_noise, runs the core on the coil with the bank and varactor (cuelc_tune) at
the band picked for 2.45 GHz at vtune 0.85 V and at its own trimmed code, and judges the
own row pn_1mhz (at most -110 dBc/Hz, typical only; the goal is -118).
`signoff sim signoff/cuelc.toml phase_noise --corner tt_1v8_25` runs it.

### Method

- The bench's one circuit (circuit.cir, included by the search and the impulse decks) holds
  the core, the coil, the 93 fF detector and buffer loads a side, iref, the band source
  (cuelc_band), vtune at 0.85 V through cuelc_vtune, and `Xtune tp_tune tn_tune k3 k2 k1 k0
  vtune vdd 0 cuelc_tune` behind two 0 V probes from tp and tn (Vprobe_tp, Vprobe_tn). The
  bench's cell list names cuelc_bank and cuelc_var, so signoff supplies both.
- Band: benches/lib/band_pick runs .ac over the 16 bands with a 1 A probe from tp to tn,
  before any other analysis. The first trial's transient gives the offset from the .ac
  resonance, band_offset picks again once, and that trial runs again at the new band.
- Code: the largest tail code whose settled differential peak is at most the trim target of
  508.5 mV. Each trial is a 16 ns run from an .ic at the expected peak, settled when the
  peaks over 8 to 12 ns and 12 to 16 ns agree within 1%. The first trial is code 13. The
  next is the code that the measured peaks put at the target (one measured peak and 16 mV a
  code, until both ends of the bracket are measured), kept inside the bracket, until the
  bracket is one code wide. Six trials without an answer, an unsettled trial, or a target
  outside codes 0 to 31 end the bench with an "Error:" line.
- The impulse deck takes the band, the code and the code's peak (for its .ic) from the
  search. The circuit has no start-up kick, because the kick's random draws differ between
  the reference and the impulse run.
- One reference transient with no impulse, then one transient with 18 charge impulses
  between tp and tn (benches/lib/pn_isf, benches/lib/pn_impulses.spice). The impulse times
  come from the reference's mean period: sixteen of 10 fC each at phases 0, 1/16, ... 15/16
  of a period, then 20 fC and -10 fC at the phases of the first two, which check linearity.
  Impulses are 20 periods and 1/16 apart, so each amplitude disturbance has decayed (time
  constant about 1.7 ns) before the next.
- tools/phase_noise.py matches each rising zero crossing of v(tp) - v(tn) in the impulse
  run with the reference's. An impulse's phase shift is the change of the mean offset over
  the last 4 periods before the next impulse, and its phase is read from the impulse run's
  own crossings. Gamma = q_max x shift / charge. A harmonic fit (up to the 7th) of the 16
  points gives Gamma(phi) on 256 phases.
- q_max is half the peak-to-peak charge that the coil's differential current carries over a
  period, folded over every period of the reference.
- The run fails when 2q or -q give a Gamma more than 5% of the peak away from q, when an
  impulse's phase still moves by more than 5% of the peak shift in its last 4 periods, or
  when the runs differ by more than 2% of it before the first impulse.

| source | density | noise-modulating function |
|---|---|---|
| coil | 4kT (R_p + R_n) (I_1/V_1)^2: each resistor's R from v x i in the reference (so the temperature coefficient is in), the series loss as a parallel conductance at f0 through the fundamental coil current I_1 and tank voltage V_1 | none |
| bank and varactor | 4kT G, G the power into cuelc_tune through its probes over V_1^2/2 (`--tune`), from the periodic parts of each side's voltage and probe current, so that a current still charging the coupling capacitors is not read as loss | none |
| pair, each device | 4kT gamma gm(phi), gamma from .noise of one pair device where both carry the tail current equally | its noise reaches the tank as the other device's share, g_s,other/(g_s1 + g_s2) with g_s = gm + gmbs + gds, all from the device's operating point saved over the reference |
| tail | .noise of the DAC's schematic with its output held at the run's mean tail voltage, at 1 MHz and at f0 to 4 f0 | half the difference of the pair's shares; Gamma x that function is split into harmonics, the DC term taking the density at the offset and harmonic n the density at n f0 |

L(1 MHz) = 10 log10( sum_i mean(Gamma_eff,i^2) S_i / (2 q_max^2 (2 pi 1 MHz)^2) ). The
figure of merit takes the core's power (centre-tap current plus iref, times vdd). Leeson's
estimate uses the loaded Q and the carrier power from the tank's loss in the run and
F = 1 + gamma, the tank's loss plus the pair's channel noise in the switching limit.

The kit's inv_1 (inside the bank) and buf_2 (the bench's logic lines) are written to
kit_cells.spice. The netlist that signoff supplies with cuelc_bank already defines the same
inv_1, so ngspice keeps that one and warns of the redefinition.

### Figures at typical

`taskset -c 2,3 signoff sim signoff/cuelc.toml phase_noise --corner tt_1v8_25 --schematic`,
schematic core, coil, bank and varactor. The extracted core could not be built: the layout
still carries the earlier fixed MIM (441 um2 a side against the schematic's 86.49 um2), so
`signoff extract` refuses it, and the same command without `--schematic` stops with
"there is no file build/merged/cuelc_core.spice". The earlier figures, on the extracted
core with no bank or varactor at code 5, were -114.99 dBc/Hz and a figure of merit of
-177.4 dBc/Hz.

| figure | value |
|---|---|
| band: .ac pick, offset of the first trial, final | 7 (2.4475 GHz), +25.6 MHz (2.4731 GHz at code 13), 8 |
| trials at band 8 | code 13 505.8 mV, code 14 522.6 mV: code 13 (3 runs with the one at band 7) |
| f0, differential peak | 2.4458 GHz, 500.2 mV |
| q_max; impulse charge | 1055 fC; 0.95% of it |
| Gamma_rms; peak; DC | 0.710; 1.010; 0.005 |
| linearity (2q, -q against q) | 0.05%, 1.69% of the peak |
| settling; runs apart before the first impulse | 1.83%; 0 of the peak shift |
| coil series resistance at 25 C | 2.542 ohm |
| bank and varactor loss | 678 uS (1.47 kohm parallel) |
| pair gamma | 1.27 |
| coil | -125.98 dBc/Hz (8.9%) |
| bank and varactor | -131.93 dBc/Hz (2.3%) |
| pair, each device | -127.8 dBc/Hz (5.9% each), Gamma_eff,rms 0.370 |
| tail | -116.64 dBc/Hz (77%), of which 76% through the DC term at 1 MHz; -122.8 dBc/Hz from f0 and its harmonics |
| pn_1mhz_dbc | -115.50 dBc/Hz |
| core power; fom_dbc | 4.613 mW; -176.6 dBc/Hz |
| loaded Q; carrier power; leeson_1mhz_dbc | 9.68; 0.419 mW; -121.5 dBc/Hz with F = 2.27 |

The row is met, by 5.5 dB, and the goal of -118 is missed. The bank and varactor add a
quarter of the coil's loss at band 8, so the code rises from 5 to 13 and the tail carries
2.52 mA. Their own noise is small (2.3%). The tail's flicker noise at 1 MHz (1.4e-19 A^2/Hz
against 5.8e-22 at 2 f0, from the DAC's mirror) still dominates through the DC term of
Gamma times the tail's steering. Gamma is not symmetric about the zero crossing (0.086 at
the positive peak, -0.109 at the negative), because a charge at the peak moves the
amplitude and the amplitude moves the phase while it settles. Leeson's estimate has no
such term and reads 6.0 dB lower. Filtering the mirror's gate (the DAC's diode to its legs)
would be the first thing to try for the goal.

Left out: the tail node's capacitance (it would take part of the tail's and the pair's noise
at f0 and 2 f0, so their terms read high), the pair's flicker noise (its DC term is small
because the pair's function is symmetric over the half periods) and the noise of the
bias reference that feeds iref.

### CPU

Measured on the schematic run above (each deck rerun alone for its share).

| run | simulated | CPU-s |
|---|---|---|
| band pick (.ac, 16 bands x 241 points) and 3 code trials | 3 x 16 ns | 16.7 |
| reference and impulse transients, 5 ps largest step | 2 x 168 ns | 89.5 |
| .op and six .noise points of the tail and one pair device | - | 0.3 |
| tools/phase_noise.py | - | about 1 |
| whole bench, `signoff sim` | - | 101.4 (1 min 42 s of wall time) |

`make pn-test` takes about 84 CPU-s (70 s of wall time on two cores), with the lossy-capacitor deck
run in the clean copy and in the one copy whose slip changes the impulse source.

### Tests of the measurement

tests/cases/pn_tank.sp is an ideal tank (2 nH with 0.616 ohm in series, 2.11 pF, so
2.45 GHz at Q 50) on a B-source i = -g1 v + g3 v^3 with g1 four times the tank's loss
and g3 set for a 0.5 V peak. Its only noise is the series resistor, and the closed form is
L = kT R_s / (L C V^2 dw^2) (Gamma = cos, q_max = C V, the series loss R_s C/L as a
parallel conductance). The deck runs the same pn_isf script and the tool reads it as the
bench does. tests/test_phase_noise.py holds Gamma at each impulse to cos(phi) within 0.1,
Gamma_rms^2 to 1/2 within 5%, q_max to C V within 3%, f0 within 1%, the resistor within 1%,
L and Leeson's estimate to the closed form within 1 dB (-132.12 against -132.13 dBc/Hz),
and the figure of merit to its formula. Synthetic pair conductances check the pair's and
the tail's functions against hand integrals (3/64 for a device, 0.315 for the tail), a
small netlist checks that the pair is found through a subcircuit, and a missing, garbled
or cut waveform, a log without the impulse times or an unknown column must end with an
"Error:" line and a non-zero exit.

tests/cases/pn_tank_tune.sp checks `--tune`. It is the same tank with 0.5 pF of its
capacitance moved behind two 0 V probes as a lossy capacitor (Cx = 0.5 pF with Rx = 11 ohm
in series). At w0 that is a parallel conductance G_x = w0^2 Cx^2 Rx / (1 + (w0 Cx Rx)^2)
(648 uS, about the coil's R_s C/L), so L = kT (R_s C/L + G_x) / (C^2 V^2 dw^2) and the
capacitor's share is G_x over the sum (0.500). The tests hold the tool's loss to G_x within
3% (647.96 against 648.11 uS), the share within 0.03 (0.499), L and Leeson's estimate to
the closed form within 1 dB (-129.08 against -129.11 dBc/Hz), and a missing probe column
must fail. pn_test.sh runs this deck in tune/ of each copy, because pn_isf writes fixed
file names.

`make pn-test` (tools/pn_test.sh) runs the deck and the tests in a copy of the tree under
build/pn-test/, then applies each deliberate test bug (tests/cases/pn_*.patch) to its own
copy, where the tests must fail: q_max peak to peak, 2kT in place of 4kT, the 2 of the
denominator left out, the charge's sign reversed, the phase read from tn against tp, a pair
device's noise passed by its own share, the tail's whole difference in place of half, the
tail's density read one harmonic up, the impulse source carrying twice the logged
charge, the tuning cell's loss over V_1^2 in place of V_1^2/2, and its loss read on the tp
side only. Gamma of the ideal tank departs from cos(phi) by up to 0.035 (the cubic's
harmonics), within the 0.1 that a sign or a factor of 2 breaks.

### Design failures

- **Runs apart before the first impulse with the tuning cell.** Symptom: the first run at
  band 8, code 13 failed its check with the runs 2.2% of the peak shift apart before the
  first impulse, and the settling read 4.3%. Cause: the start-up kick's random draws are not
  the same in the reference and the impulse run (the runs differed from their second time
  point), so each run carried its own phase noise. Fix: the bench's circuit has no kick and
  the .ic starts the tank. Then 0 and 1.8%, and the whole bench took 101 CPU-s instead of
  239, because the kick's 10 ps steps had held the time step down. One attempt.
- **Gain of the pair constant over the run.** Symptom: the saved gm of one pair device
  read 34.67 mS and the other 0.02 mS at every point. Cause: a device parameter saved
  before `reset` keeps its first value. Fix: pn_isf saves pn_write after each reset. One
  attempt.
- **Runs apart before the first impulse.** Symptom: the impulse run and the reference
  differed by 4.7% of the peak shift before any impulse. Cause: the reference's zero-charge
  pulses set time-step breakpoints where the impulse run had none. Fix: the reference's
  pulses start after the end of the run (0.34% left, below the 2% check). One attempt.
- **Ideal tank stuck at its first step.** Symptom: "timestep too small" at 36 ps in the
  tank deck. Cause: `^` in the B-source's expression is not a power in this mode, so the
  current grew without bound. Fix: v x v x v. One attempt.
- **Control-script traps.** wrdata rejects `i(lt)` in a list (the branch name lt#branch
  works), `.noise` wants an AC value on its input source, and a one-point .noise gives a
  scalar onoise_spectrum that cannot be indexed, so each frequency is its own one-point run.

## Run time of the benches

A whole sign-off run had grown to about 360 CPU-minutes (`.ci/run` on a clean clone of
806cd42: 63:32 on 8 cores, 21,682 s of user time), against the 150 CPU-minutes and 30
minutes on 8 cores that CI must fit (design review J4). The changes below cut it. Each
was checked beside the old deck with `signoff sim signoff/cuelc.toml BENCH --corner
tt_1v8_25` (extracted core; a clean clone of 806cd42 run side by side on the same machine
for the old figures). CPU seconds are user time of one run with six to nine others
running, with the default Sparse solver; doc/ci-time.md has the whole run.

| bench, tt_1v8_25 | old figure | new figure | old CPU-s | new CPU-s |
|---|---|---|---|---|
| trim (nominal) | 504.212 mV, code 12 | 506.308 mV, code 12 | 371 | 165 |
| function | 502.987 mV, code 12, band 7, 2.4495 GHz | 504.826 mV, code 12, band 7, 2.4489 GHz | 691 | 353 (132 ns probe) |
| freq | 2.4598 to 2.4762 GHz; code 16 597.38 mV | 2.4592 to 2.4756 GHz; 599.42 mV | 352 | 156 |
| settle | 2.427 mV | 2.190 mV | 498 | 224 |
| hold | 498.18 to 509.24 mV (806cd42, recorded) | 499.92 to 511.77 mV | not run | 586 (300 ns held runs) |
| startup, ss_1v7_m40 | 17.62 ns (CI at 870e4af) | 18.12 ns (CI at 8897e83) | - | 37 (CI) |
| pushing | 9.49 MHz/V (CI at 870e4af) | 9.51 MHz/V | - | 24 |

The start-up is 0.5 ns later because the kick's density at 2.45 GHz is 0.82 of the
tank's noise with 100 ps steps (lib/kick.spice), against about 1 with 10 ps steps.

### Design failures

- **The kick's steps held the time step down.** Symptom: the function bench at tt took 691
  CPU-s for 702 simulated ns, and a 150 ns whole-circuit run 125 CPU-s against 62 s with no
  kick (design review J4). Cause: trrandom sets a
  breakpoint at every step, and at each breakpoint ngspice cuts its time step and restarts
  its integration with a first-order step. A 20 ns run at tt took 4,609 time points at the
  5 ps ceiling, where the ceiling alone gives 4,000, and the restarts' damping read the
  amplitude low. Fix: the kick steps every 100 ps in every bench, with its deviation scaled
  to keep its low-frequency density (lib/kick.spice). The amplitudes rise by about 2 mV
  (table above): the trim's picked-code run gives 506.31 mV at a 5 ps step and 506.41 mV at
  2.5 ps, against 504.21 mV with the 10 ps kick, so the new figure is the nearer one. One
  attempt.
- **The whole search ran twice when the band moved.** Symptom: hold at ff ran its 700 ns
  search a second time ("the search runs again"), and so did function wherever the first
  run's large-signal offset moved the band. Fix: benches/lib/loop_probe runs the loop deck
  with code 12 loaded from the fuse inputs, reads 30 periods, and picks the band once before
  the one search. First with the fuse loaded at the 100 ns rise (132 ns), then with the
  probe's clock altered to rise first at 50 ns (82 ns, periods from 62 ns): at tt it read
  +7.615 and +7.605 MHz and kept band 7 both times, and the search gave 504.826 mV.
- **A probe at code 0 picks the wrong band.** Symptom: a first probe of 45 ns, before the
  search starts (code 0), read -5.9 MHz at tt and moved the band from 7 to 6. Cause: the
  running frequency rises with the amplitude, 2.4592 GHz at code 0 against 2.4696 GHz at
  code 12 at tt (freq bench), so a probe far from the searched code picks a band that a PLL
  at the fused code would not. Fix: the probe at code 12, near the searched code at every
  corner (10 to 13). One attempt.
- **argv lost after a nested script.** Symptom: the probe stopped with "argv[1]: no such
  variable". Cause: a control script called from another replaces argv, and the caller's
  is gone when it returns. Fix: the probe keeps its argument in a vector first.
- **The held runs waited for the clock.** Symptom: each held run of the hold bench spent
  its first 100 ns at code 0, because the fused code loads at the first clock rise after
  the reset, at 100 ns. Fix: the held runs alter the clock to fall at 0, so it first rises
  at 50 ns, 20 ns after the reset ends. Each held run is 250 ns instead of 300. At tt the
  held amplitudes moved by +0.29 and +0.04 mV (cold and hot) and the fused code alone at
  the channels by +0.20 and +0.11 mV.

### Solver and faults

- **KLU diverged at ff.** Symptom: with `.options klu` in the transient decks, the hold
  bench's search at ff_1v9_105 (band 10, 1.8 V, 25 C) stopped at 144 ns with "-1034.96 out
  of range for cosh" in the varactor model and "Timestep too small". Rerun alone, the same
  deck stopped at the same point with KLU and ran to its end with the default Sparse
  solver. KLU had saved 4 to 18% of CPU (function at tt: 290 against 353 CPU-s) with the
  same figures to 0.003 mV. Fix: every deck keeps Sparse. One attempt.
- The planted faults det_replica and bank_bit_units are judged by det_err_tt and
  tune_overlap_tt, the same figures at typical alone: each slip fails its row at every
  corner (patched copies at tt: det_err 296.2 mV, overlap -120.9%), and a fault run at one
  corner costs a third.
- The trip and comparator benches were shortened (section "CI time" of the detector and
  comparator part).

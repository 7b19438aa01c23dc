# Design notes: failures met, with cause and fix

Each entry: symptom, cause, fix, and the attempts it took. Figures name the run that made
them; all are schematic (no layout exists yet).

## Output buffer (cuelc_buf)

- **Tail current 13% high** (1.13 mA against a 50x mirror of 20 uA). Cause: the diode had
  2 um fingers and the tail 5 um, so their narrow-width threshold differed. Fix: the same
  2 um finger in both (tail nf = 50); now 0.98 mA. One attempt.
- **First cut drew 1.3 to 1.47 mA for 750 to 935 mV** at lop/lon, far above the 400 mV
  needed. Cause: the tail was sized for small-signal gain, but the pair switches fully at a
  500 mV input, so the swing is I_tail x R_L. Fix: tail cut to 1.0 mA, load raised to
  0.73 kohm; 577 mV worst (ff_1v9_105). Two attempts.

## Trim logic and its d_cosim test

- **`let dec = vp > 0.9` wrote a file named "0.9"** and five trial checks failed. Cause: `>`
  is output redirection in the ngspice shell. Fix: use `gt`.
- **The bit-order test reported a passing deck as failed.** Cause: `grep -i FAIL` matched
  "failures = 0". Fix: match `^FAIL`, case-sensitive.
- **vlnggen returns 0 when Verilator or g++ fails.** Fix: the make rule tests that the
  library exists.

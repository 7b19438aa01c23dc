# cuelc: 2.45 GHz NMOS LC oscillator with an on-chip amplitude trim (SKY130)

cuelc is an analog macro for the local oscillator of a short-range radio: an NMOS
cross-coupled LC oscillator at 2.45 GHz on the SKY130 kit whose 500 mV differential peak
is set by a production trim of its tail current. A source-follower peak detector and a
StrongARM comparator tell a successive-approximation search (synthesisable SystemVerilog)
whether the tank's amplitude is above target; the 5-bit code it picks goes to fuse pins.
Every analog block is a hand-written SPICE subcircuit on kit devices, and the search runs
in the loop on transistors in ngspice through d_cosim and Verilator.

This is the first cut: every block as transistors and the trim loop closed, judged on the
schematic. The layout, the real-number model and its trim bench, and the logic's own
bench and flow are not built yet (see "Open items").

```
              vdd ── ct ┐  cuelc_coil: lumped 2 nH differential, Q 12 (outside the core)
                   tp ──┴── tn
   ┌────────────────┼───────┼──────────────────┐
   │ cuelc_core                                │──tp,tn──► cuelc_buf ──► lop,lon ──► mixer input
   │  cuelc_osc: nfet_01v8 pair + MIM tank     │──tp,tn──► cuelc_det ──det,thr──► cuelc_cmp ──cmp──┐
   │  cuelc_dac: 1.5 mA + 5-bit x 80 uA ◄─ iref│           ▲vbd ▲vthr ▲idet      ▲clkb   ▲ibuf     │
   └────────▲ en_a, b_a[4:0] ──────────────────┘                   (kit inv_2) ─┘                  │
            └─ kit buf_2 ◄─ en (system)      b[4:0] ◄─ cuelc_trim (SV; d_cosim) ◄── cmp ◄──────────┘
                                                          ├─► fuse_data[4:0], fuse_wr
                                                          ◄── clk, rst_n, start, fuse_code, fuse_valid
```

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (read
`signoff help`); it is not part of this repository. `signoff run signoff/cuelc.toml`
runs every bench at the corners its rows name and holds each figure to the
specification's locked limits (signoff/cuelc.limits.toml). Only its last line
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, signoff/pending, which CI prints; that is the state today.

## Set up and test

    make logic-lib     # builds the trim logic's Verilator library for d_cosim (from source)
    make test          # the project's own tests, then signoff run on each configuration

`.ci/run` does both on a clean clone (it installs the Debian packages it uses). `make typ`
runs the whole oscillator at typical and prints each trial code and decision, the final
code, amp_mv, f_ghz, power_mw and each block's supply current; `make corners` does that
at the three corners, `make hold` runs the fused-code hold bench. `make mc`, `make trim`,
`make layout`, `make model-check` and `make datasheet` stop with a message naming what
is missing.

Tools on PATH: ngspice 45 (XSPICE, d_cosim, vlnggen), Verilator 5, Yosys (read_slang),
signoff; the sky130A kit under $PDK_ROOT.

## Signal interface (top cell cuelc, spice/cuelc.spice)

| signal | direction | domain | description |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | macro supply: tank centre tap, detector, comparator, buffer, kit cells |
| vss | supply | 0 V | ground |
| en | in | digital, vdd | system enable of the tail current (active high), through a kit buf_2 |
| clk | in | digital, vdd | trim clock, 10 MHz; the kit inv_2 inside makes clkb for the comparator |
| b4..b0 | in | digital, vdd | tail code from cuelc_trim, MSB first, through kit buf_2 cells |
| iref | in | current | 40 uA at 25 C into the DAC's diode (bench reference) |
| idet | in | current | 10 uA into the detector's bias diode (own reference, R5) |
| ibuf | in | current | 20 uA into the buffer's bias diode (own reference, R5) |
| vbd | in | analog | detector follower gate bias, 1.45 V |
| vthr | in | analog | threshold follower gate: sets the trim target, 1.659 V |
| cmp | out | digital, vdd | comparator decision, 1 when the amplitude is above target, held by its SR latch |
| lop, lon | out | RF, 2.45 GHz | buffer outputs to the mixer's switch gates |
| tp, tn | inout | RF, 2.45 GHz | tank nodes (for probing; the coil connects here) |

cuelc_trim (rtl/cuelc_trim.sv): clk, rst_n (asynchronous, active low), start, cmp,
fuse_code[4:0], fuse_valid in; code[4:0], busy, done, fuse_data[4:0], fuse_wr out.

## Key parameters

KEY_TABLE

## Trim-error budget

BUDGET_TABLE

## Files

| path | what |
|---|---|
| spice/ | one subcircuit a file: cuelc_osc, cuelc_dac, cuelc_core, cuelc_coil, cuelc_det, cuelc_cmp, cuelc_buf, top cuelc |
| rtl/ | cuelc_trim.sv (the search), cuelc_trim_wrap.v (one-vector wrapper for d_cosim) |
| benches/ | plain ngspice decks, one a bench; benches/lib/ the bench-side parts |
| signoff/ | cuelc.toml (kind models), cuelc.limits.toml (locked copy), pending (open items) |
| mk/logic.mk | the Verilator library and the logic's tests |
| tests/cases/ | the d_cosim bit-order deck and its planted wiring slips |
| tests/faults/ | planted circuit faults for signoff's fault check |
| docs/ | review.md (R1..R11), notes.md (design failures), ci-time.md |
| doc/design_review.rst | the second review's cases and where they stand |

## Open items

OPEN_ITEMS

# Core layout notes

The drawn core is the leaf cell cuelc_core: the cross-coupled pair with its MIM tank
(cuelc_osc) and the tail DAC (cuelc_dac). layout/core.py writes it with klayout.db from the
kit's layers (`make layout` draws it and runs `signoff run signoff/core.toml`). The GDS is
built, never committed. doc/layout.png is drawn from it by `make layout-png`
(layout/render.py, KLayout's LayoutView with the kit's layer colours).

## Floor plan

- The pair sits on the x axis with the tank above and below it. The pair's tail is on
  the axis and the DAC is to its right, so the tail leaves the pair on its axis of symmetry.
- The DAC's unit array lies below a met2 channel, its device row (rail resistor, switches,
  charge-balancing dummies, NANDs) above it, and a second channel for the gate nets above
  that. The 4 pF reservoir is at the far right.
- Substrate and every p-tap are on vss alone: the pair's guard ring, a tap strip under each
  array row and a tap every 8 um in the device row. The NAND PMOS share one n-well on vn,
  with its own n-taps every 8 um.

### Pair and tank

- 80 fingers of 4 um at L = 0.15 um in ABBA units of two fingers (ten ABBA groups), with
  a shorted dummy on tail at each end. A fingers contact their gates above the row and B
  fingers below, so tn's wiring is the mirror image of tp's about the axis.
- The pair keeps 4 um fingers for gate resistance: one-end contact gives about 11 ohm for
  the 40 fingers of a side, and 8 um fingers would give 43 ohm in series with 0.2 pF of
  gate (a Q of 8 at 2.45 GHz beside the tank's 12).
- Two MIM halves of 21 um x 21 um, mirror images about the axis: above the pair the top
  plate is tp, below it tn, and met4 straps take each top plate across the pair to its net.

### Tail DAC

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

## Ports

Every port is labelled on metal in the top cell.

| port | layer | where |
|---|---|---|
| tp, tn | met3 | the pair's drain tracks |
| vss | met1 | the pair's guard ring |
| iref, en, b4..b0 | met2 | the left end of the upper channel |

## Schematic changes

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

## Checks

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

## Extracted netlist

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

## Figures on the extracted core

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

### Tank centre

With the tank MIM at 21.7 um the first extraction oscillated at 2.380 GHz at code 0
(freq, tt_1v8_25), 70 MHz low: the layout adds 96 fF between tp and tn and 25 fF from
each to vss. Both halves were cut to 21 um (0.882 pF each, 0.120 pF less across the tank),
which gives 2.4507 GHz at code 0 and 2.4656 GHz at the trimmed code.

## CI time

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

## Design failures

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

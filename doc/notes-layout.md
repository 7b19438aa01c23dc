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
  same L closes each row's ends. Each row carries the seven drain tracks (iref, da,
  d0..d4) on met2 over its diffusion, and met3 columns at its right take them to the
  channel.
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

`signoff run signoff/core.toml` passes: drc (the kit's KLayout deck on one thread and
Magic's full rules, no errors), lvs (match), pex, the dac_law row at the three corners and
the planted fault. The own row dac_law holds the tail current to I_ref x (37.5 + 2 x code)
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

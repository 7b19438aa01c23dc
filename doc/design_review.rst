Second review of the plan
=========================

Cases found by reading the plan and the specification. Each case names the shortest run
that shows it, the project's row or pending item that keeps it, and where it stands. The
first review's findings R1..R11 and their runs are in docs/review.md.

.. list-table::
   :header-rows: 1

   * - Case
     - What fails
     - Shortest run that shows it
     - Kept as
     - Status
   * - S1 (fused code held over supply and temperature)
     - A part is trimmed once, at 1.8 V and 25 C, and its code is fused; the function and
       trim benches instead search afresh at each corner's own supply and temperature, so
       the drift after fusing is trimmed out and no row sees it. The trim-error budget had
       no term for it.
     - ``signoff sim signoff/cuelc.toml hold --corner CORNER``: the whole circuit with the
       trim logic in the loop searches at 1.8 V and 25 C at the corner's process, then the
       code is held through the fuse pins (fuse_valid) and the amplitude is measured at
       1.7 V / -40 C and at 1.9 V / 105 C.
     - Own row ``amp_hold`` (hold.amp_mv, 450 to 550 mV, every corner) in
       signoff/cuelc.toml; a budget line "drift after fusing" in the README.
     - Fixed. The case held, and more strongly than estimated: with a constant 40 uA
       reference the code searched at 1.8 V, 25 C (507 mV) gave 678 mV at 1.7 V, -40 C
       and 366 mV at 1.9 V, 105 C (hold, tt_1v8_25), because the tank's loss is the
       coil's metal, whose resistance rises 0.35%/K, and the amplitude follows
       I_ss x R_p. Fix: a PTAT tail reference (40 uA at 25 C), which tracks the metal to
       first order; held amplitudes are then 470 to 520 mV at tt, ss and ff. The
       remaining drift, about +-24 mV, has its own line in the README's budget. Not run
       yet: the hold under mismatch samples (listed in signoff/pending).

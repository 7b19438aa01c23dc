cuelc hold_channel: the code searched at 1.8 V and 25 C, fused, held at the extremes, then corrected at the channels by the logic in the loop

.include benches/lib/loop.spice

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )
hold_search
hold_held 1
.endc
.end

cuelc hold: the code searched at 1.8 V and 25 C, fused, then held at the supply and temperature extremes and at the channel settings

.include benches/lib/loop.spice

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )
hold_search
hold_held 0
.endc
.end

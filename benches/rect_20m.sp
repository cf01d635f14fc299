BLURT rectifier, 20 mV peak at 2 MHz after calibration

.param famp=20m fsig=2meg tsig=11u tstop=19u
.include $ROOT/benches/include/rig.spice
.include $ROOT/benches/include/fsm.spice
.include $ROOT/benches/include/rect_run.spice
.end

BLURT rectifier, 20 mV peak at 10 MHz after calibration

.param famp=20m fsig=10meg tsig=9.5u tstop=17.5u tmax=2n
.include $ROOT/benches/include/rig.spice
.include $ROOT/benches/include/fsm.spice
.include $ROOT/benches/include/rect_run.spice
.end

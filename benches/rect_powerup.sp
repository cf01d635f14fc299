BLURT rectifier after a power-up from zero, 200 mV peak at 10 MHz

* VDD, VDDD and VREF rise together in 2 us with no initial condition, reset is released at
* 100 us, and the sine starts after the calibration, as in rect_200m.
.param famp=200m fsig=10meg tramp=2u trel=100u tsig=109u tstop=111u tmax=10n
.include $ROOT/benches/include/ramp.spice

* RESET
* reset is asserted at 2 ns because Icarus ignores a reset that is low from time zero
vrst rstn 0 pwl(0 {vddd} 2n {vddd} 2.2n 0 {trel} 0 {trel+200p} {vddd})

* STEP GUIDE
* A 2 ns cap over the 100 us of reset doubled the run. The cap is 10 ns, as in the power-up
* bench, and from 0.2 us before reset release this source sets a breakpoint every 4 ns, after
* each of which ngspice restarts the step at a tenth of the spacing. At tt rho read 1.0131,
* against 1.0136 with a 2 ns cap throughout. With a 25 ns cap the solver stopped on the ramp at
* tt. The guide starts 1 ns late so that no breakpoint falls on tstop, which would repeat the
* last time point.
.param tguide={trel-0.199u}
vguide guide 0 pwl(0 0 {tguide} 0 {tguide+4n} 1 {tguide+8n} 0 r={tguide})
rguide guide 0 1meg

.include $ROOT/benches/include/top.spice
.include $ROOT/benches/include/fsm.spice
.include $ROOT/benches/include/rect_run.spice
.end

settling of the filtered references after a power-up from zero

* VDD, VDDD and VREF rise together from zero in 1 us, with no initial condition, and the
* control lines rise with VDDD to their levels in operation: input connected, load on and both
* trims at the mid code.
.param tramp=1u rst=0 codea=32 codeb=32
.param famp=0 fsig=1meg tsig=1

* With reltol 1e-4 the solver stopped on VREF part-way up the ramp (powerup bench).
.option reltol=1e-5

.include $ROOT/benches/include/ramp.spice
.include $ROOT/benches/include/top.spice
.include $ROOT/benches/include/lines.spice

.control
set num_threads=1
save v(voutp) v(vref)
tran 10n 160u 0 10n

* SETTLING
* The time after the ramp from which VOUTP stays within 0.1 mV of its final value, about
* 0.1 mV at the input.
let e = v(voutp) - v(vref)
meas tran e_end avg e from=155u to=160u
let d = abs(e - e_end)
meas tran t_last when d=0.1m cross=last
let settle_us = t_last*1e6 - 1
print settle_us
.endc
.end

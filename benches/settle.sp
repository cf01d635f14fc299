settling of the filtered references after a supply ramp

* SUPPLY RAMP
* The ramp starts at 0.1 us and ends at 1.1 us.
vsup vsup 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsup vsup vdd 10

* The tighter tolerance keeps the solver going on vdd part-way up the ramp at ff_cold, where it
* stopped with a step too small.
.option reltol=1e-4

* REFERENCE AND INPUT
vrefs vrefs 0 1.65
rref vrefs vref 100
cref vref 0 100p
rinp vref pinp 500
rinn vref pinn 500

* ANALOG BLOCKS
* Both trims sit at their mid code, the input is connected and the load is on.
xbias vdd 0 vbp vbpc vbn vbnc blurt_bias
xinsw vdd 0 pinp pinn inp inn vref 0 blurt_insw
xcore vdd 0 inp inn trz trzc z zc m mref g1 g2 vgn vgp lpg lpu vbf vpc blurt_core
xcaux vdd 0 trz trzc z zc mref 0 0 0 g1 g2 vgn vgp lpg lpu vbf vpc vbp vbpc vbn vbnc blurt_coreaux
xgms vdd 0 m mref xp xn vbp vbpc vbn vbnc blurt_gms
xload 0 xp xn vref 0 0 blurt_load
xtrima vdd 0 vref trz 0 0 0 0 0 vdd vbp vbpc vbn vbnc blurt_trimdac
xtrimb vdd 0 vref trzc 0 0 0 0 0 vdd vbp vbpc vbn vbnc blurt_trimdac
cwxp xp 0 100f

.control
set num_threads=1
tran 10n 160u 0 10n

* SETTLING
* The time after which XP stays within 0.1 mV of its final value, about 0.1 mV at the input.
let e = v(xp) - v(vref)
meas tran e_end avg e from=155u to=160u
let d = abs(e - e_end)
meas tran t_last when d=0.1m cross=last
let settle_us = t_last*1e6 - 1.1
print settle_us
.endc
.end

* Run of the rect decks: calibration, then the sine of the deck until tstop, with the
* supply current over the last microsecond and the spread of the rail-to-rail nodes.

.csparam tstop = {tstop}
.csparam tfrom = {tstop-1u}
.csparam tmax = {tmax}
.csparam tbias0 = {trel-0.2u}
.csparam tbias1 = {trel-0.05u}

.control
save v(vdd) v(pinp) v(pinn) v(voutp) v(voutn) v(vref) v(done) i(vdd) i(vddd)

* RAIL-TO-RAIL NODES
* the level shifters, the comparator latch and the switch gates see the full supply
foreach unit ucal ufa ufb uld ucr ust ua0 ua1 ua2 ua3 ua4 ua5 ub0 ub1 ub2 ub3 ub4 ub5
  save v(xafe.x{$unit}.na) v(xafe.x{$unit}.nb)
end
foreach node calh fah fbh ldoffh crsth strbh tah0 tah5 tbh0 tbh5 comph xcomp.oa xcomp.ob xcomp.p xcomp.q xcomp.sa xcomp.sb xcomp.outb xinsw.calb g1 g2 xcaux.fab xcaux.fbb
  save v(xafe.{$node})
end

* The deck's tmax is 2 ns at 10 MHz, where 4 ns already moved rho by 0.7%, and 10 ns at 2 MHz,
* where it moved rho by 0.004% and halved the run.
tran 2n $&tstop 0 $&tmax
meas tran idd_reset avg i(vdd) from=$&tbias0 to=$&tbias1
let bias_ua = 0
let bias_ua = -idd_reset*1e6
if bias_ua < 300
  echo "bias did not start: supply current $&bias_ua uA before reset release"
  quit
end
meas tran t_done when v(done)=0.6 rise=1
meas tran idd_run avg i(vdd) from=$&tfrom to=$&tstop
let cal_us = t_done*1e6
let idd_ma = -idd_run*1e3

* LARGEST DEVICE VOLTAGE
* the spread between the highest and lowest of these nodes bounds every terminal voltage
let vhi = vecmax(v(vdd))
let vlo = 0
foreach unit ucal ufa ufb uld ucr ust ua0 ua1 ua2 ua3 ua4 ua5 ub0 ub1 ub2 ub3 ub4 ub5
  let vhi = vhi + (vecmax(v(xafe.x{$unit}.na)) - vhi) * (vecmax(v(xafe.x{$unit}.na)) gt vhi)
  let vhi = vhi + (vecmax(v(xafe.x{$unit}.nb)) - vhi) * (vecmax(v(xafe.x{$unit}.nb)) gt vhi)
  let vlo = vlo + (vecmin(v(xafe.x{$unit}.na)) - vlo) * (vecmin(v(xafe.x{$unit}.na)) lt vlo)
  let vlo = vlo + (vecmin(v(xafe.x{$unit}.nb)) - vlo) * (vecmin(v(xafe.x{$unit}.nb)) lt vlo)
end
foreach node calh fah fbh ldoffh crsth strbh tah0 tah5 tbh0 tbh5 comph xcomp.oa xcomp.ob xcomp.p xcomp.q xcomp.sa xcomp.sb xcomp.outb xinsw.calb g1 g2 xcaux.fab xcaux.fbb
  let vhi = vhi + (vecmax(v(xafe.{$node})) - vhi) * (vecmax(v(xafe.{$node})) gt vhi)
  let vlo = vlo + (vecmin(v(xafe.{$node})) - vlo) * (vecmin(v(xafe.{$node})) lt vlo)
end
let vdev_max = vhi - vlo
print bias_ua
print cal_us
print idd_ma
print vdev_max
set wr_singlescale
set wr_vecnames
wrdata rho.dat v(pinp) v(pinn) v(voutp) v(vref)
.endc

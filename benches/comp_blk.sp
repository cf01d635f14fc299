Comparator block bench
.param vref=1.65

* COMPARATOR AND ITS LOAD
xdut vddc 0 inp inn clk out blurt_comp
xdn vddd 0 out outd blurt_lvldn
cbridge outd 0 5f
vddc vddc 0 {vdd}
vddd vddd 0 {vddd}

* INN AS VREF, 100 Ohm with 100 pF
vhost vhost 0 {vref}
rhost vhost inn 100
chost inn 0 100p

* INP AS XP, 2.5 kOhm with 10 pF
* Steps of +-1 mV for the delay, a square wave of +-10 mV for the current, then two slow ramps.
* vos carries the measured offset into the second run so that the steps are overdrive.
vos inos 0 0
vinb inb inos pwl(0 {vref-1m} 600n {vref-1m} 601n {vref+1m} 1100n {vref+1m} 1101n {vref-1m}
+ 1900n {vref-1m} 1901n {vref-10m} 3990n {vref-10m} 4000n {vref-5m} 14000n {vref+5m} 24000n {vref-5m})
vinsq insq inb pulse(0 20m 1950n 1n 1n 99n 200n 10)
rxp insq inp 2.5k
cxp inp 0 10p

* CLOCK
* STRB as the FSM gives it, 200 ps edges through 50 Ohm into 20 fF, shifted up by its own blurt_lvlup
* three isolated strobes, then 10 MHz from 2 us
vck1 ck1 0 pwl(0 0 500n 0 500.2n {vddd} 550n {vddd} 550.2n 0 1000n 0 1000.2n {vddd} 1050n {vddd} 1050.2n 0
+ 1500n 0 1500.2n {vddd} 1550n {vddd} 1550.2n 0)
vck2 ck2 ck1 pulse(0 {vddd} 2000n 0.2n 0.2n 49.8n 100n 220)
rck ck2 strb 50
cwstrb strb 0 20f
xstrb vddd vddu 0 strb clk blurt_lvlup
vddu vddu 0 {vdd}
cwclk clk 0 10f

bdif dif 0 v=v(inp)-v(inn)

.csparam vddv={vdd}
.csparam vddh={vdd/2}

.control
save v(clk) v(out) v(dif) v(outd) i(vddc)
foreach node ck tail p q oa ob sa1 sb1 sa sb outb na nb
  save v(xdut.{$node})
end
foreach node ing inb na nb
  save v(xstrb.{$node})
end

* FIRST RUN, TRIP POINTS
* read on the up and down ramps just before the deciding strobe
tran 0.1n 24u
meas tran tup when v(out)=vddh rise=1 from=4200n
let tfrom=tup-100n
meas tran tckup when v(clk)=vddh rise=1 from=$&tfrom
let tat=tckup-1n
meas tran vtrip_up find v(dif) at=$&tat
meas tran tdn when v(out)=vddh fall=1 from=14200n
let tfrom=tdn-100n
meas tran tckdn when v(clk)=vddh rise=1 from=$&tfrom
let tat=tckdn-1n
meas tran vtrip_dn find v(dif) at=$&tat
let offset_mv=(vtrip_up+vtrip_dn)/2*1e3
let hyst_mv=(vtrip_up-vtrip_dn)*1e3
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"

* NODE EXTREMES
* every net of the comparator and of its clock shifter, CLK and OUT included, over the ramps
let vhi = vecmax(v(out))
let vlo = vecmin(v(out))
foreach node ck tail p q oa ob sa1 sb1 sa sb outb na nb
  let vhi = vhi + (vecmax(v(xdut.{$node})) - vhi) * (vecmax(v(xdut.{$node})) gt vhi)
  let vlo = vlo + (vecmin(v(xdut.{$node})) - vlo) * (vecmin(v(xdut.{$node})) lt vlo)
end
foreach node ing inb na nb
  let vhi = vhi + (vecmax(v(xstrb.{$node})) - vhi) * (vecmax(v(xstrb.{$node})) gt vhi)
  let vlo = vlo + (vecmin(v(xstrb.{$node})) - vlo) * (vecmin(v(xstrb.{$node})) lt vlo)
end
let vhi = vhi + (vecmax(v(clk)) - vhi) * (vecmax(v(clk)) gt vhi)
let vlo = vlo + (vecmin(v(clk)) - vlo) * (vecmin(v(clk)) lt vlo)
set vhi_ramp = "$&vhi"
set vlo_ramp = "$&vlo"

* SECOND RUN, DELAY AND CURRENT
let vosv=offset_mv*1e-3
alter vos dc=$&vosv
tran 0.1n 4u

* resolution time at 1 mV of overdrive, rising and falling
meas tran tck_r when v(clk)=vddh rise=1 from=990n
meas tran tout_r when v(out)=vddh rise=1 from=990n
meas tran tck_f when v(clk)=vddh rise=1 from=1490n
meas tran tout_f when v(out)=vddh fall=1 from=1490n
let tres_rise_ns=(tout_r-tck_r)*1e9
let tres_fall_ns=(tout_f-tck_f)*1e9
let tres_ns=max(tres_rise_ns, tres_fall_ns)
echo "tres_rise_ns = $&tres_rise_ns"
echo "tres_fall_ns = $&tres_fall_ns"
echo "tres_ns = $&tres_ns"

* supply current at 10 MHz with the decision toggling every strobe
meas tran iavg avg i(vddc) from=2050n to=3950n
let idd_ua=-iavg*1e6
echo "idd_ua = $&idd_ua"

* idle current with CLK low, shows that the operating point came up
meas tran iidle avg i(vddc) from=1700n to=1900n
let idd_idle_na=-iidle*1e9
echo "idd_idle_na = $&idd_idle_na"

* NODE EXCURSIONS
* the same nets over both runs, beyond VDD and below VSS
let vhi = vecmax(v(out))
let vlo = vecmin(v(out))
foreach node ck tail p q oa ob sa1 sb1 sa sb outb na nb
  let vhi = vhi + (vecmax(v(xdut.{$node})) - vhi) * (vecmax(v(xdut.{$node})) gt vhi)
  let vlo = vlo + (vecmin(v(xdut.{$node})) - vlo) * (vecmin(v(xdut.{$node})) lt vlo)
end
foreach node ing inb na nb
  let vhi = vhi + (vecmax(v(xstrb.{$node})) - vhi) * (vecmax(v(xstrb.{$node})) gt vhi)
  let vlo = vlo + (vecmin(v(xstrb.{$node})) - vlo) * (vecmin(v(xstrb.{$node})) lt vlo)
end
let vhi = vhi + (vecmax(v(clk)) - vhi) * (vecmax(v(clk)) gt vhi)
let vlo = vlo + (vecmin(v(clk)) - vlo) * (vecmin(v(clk)) lt vlo)
let vhi = vhi + ($vhi_ramp - vhi) * ($vhi_ramp gt vhi)
let vlo = vlo + ($vlo_ramp - vlo) * ($vlo_ramp lt vlo)
let over_vdd_mv = max((vhi - vddv)*1e3, 0)
let under_vss_mv = max(-vlo*1e3, 0)
echo "over_vdd_mv = $&over_vdd_mv"
echo "under_vss_mv = $&under_vss_mv"

* output levels
meas tran out_high_v find v(out) at=1450n
meas tran out_low_v find v(out) at=1950n
meas tran outd_high_v find v(outd) at=1450n
meas tran outd_low_v find v(outd) at=1950n
.endc
.end

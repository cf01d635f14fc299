Level shifter block bench

* UP SHIFTER
* logic drive with 200 ps edges through 50 Ohm, 30 fF of load
xup vdddu vddu 0 upin upout blurt_lvlup
vddu vddu 0 {vdd}
vdddu vdddu 0 {vddd}
vupsrc upsrc 0 pwl(0 0 20n 0 20.2n {vddd} 70n {vddd} 70.2n 0)
rupsrc upsrc upin 50
cupl upout 0 30f

* UP SHIFTERS WITH THEIR LOADS IN BLURT_AFE
* the same drive into 20 fF of wire, for CAL, LDOFF, CRST and a trim bit
vddo vddo 0 {vdd}
vdddo vdddo 0 {vddd}
vref vref 0 1.65

xupcal vdddo vddo 0 calin calout blurt_lvlup
rcalsrc upsrc calin 50
cwcalin calin 0 20f
ccall calout 0 450f

xupld vdddo vddo 0 ldin ldout blurt_lvlup
rldsrc upsrc ldin 50
cwldin ldin 0 20f
xldsw vref ldout vref vref sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
cwldout ldout 0 10f

xupcr vdddo vddo 0 crin crout blurt_lvlup
rcrsrc upsrc crin 50
cwcrin crin 0 20f
xcrsw vref crout vref 0 sg13_hv_nmos w=6u l=0.6u ng=1 as=1.6p ad=1.6p ps=12.6u pd=12.6u
cwcrout crout 0 10f

xuptr vdddo vddo 0 trin trout blurt_lvlup
rtrsrc upsrc trin 50
cwtrin trin 0 20f
xtrp trb trout vddo vddo sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrn trb trout 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwtrout trout 0 10f

* DOWN SHIFTER
* VDD level with 500 ps edges through 500 Ohm, a bridge input of 5 fF
xdn vdddd 0 dnin dnout blurt_lvldn
vdddd vdddd 0 {vddd}
vdnsrc dnsrc 0 pwl(0 0 20n 0 20.5n {vdd} 70n {vdd} 70.5n 0)
rdnsrc dnsrc dnin 500
cdnl dnout 0 5f

.csparam vddv={vdd}
.csparam vdddv={vddd}
.csparam vddh={vdd/2}
.csparam vdddh={vddd/2}

.control
tran 0.01n 120n

* delays
meas tran upin_r when v(upin)=vdddh rise=1
meas tran upin_f when v(upin)=vdddh fall=1
meas tran upout_r when v(upout)=vddh rise=1
meas tran upout_f when v(upout)=vddh fall=1
meas tran dnin_r when v(dnin)=vddh rise=1
meas tran dnin_f when v(dnin)=vddh fall=1
meas tran dnout_r when v(dnout)=vdddh rise=1
meas tran dnout_f when v(dnout)=vdddh fall=1
let up_tplh_ns=(upout_r-upin_r)*1e9
let up_tphl_ns=(upout_f-upin_f)*1e9
let dn_tplh_ns=(dnout_r-dnin_r)*1e9
let dn_tphl_ns=(dnout_f-dnin_f)*1e9
echo "up_tplh_ns = $&up_tplh_ns"
echo "up_tphl_ns = $&up_tphl_ns"
echo "dn_tplh_ns = $&dn_tplh_ns"
echo "dn_tphl_ns = $&dn_tphl_ns"

* delays of the CAL copy with its 450 fF
meas tran calin_r when v(calin)=vdddh rise=1
meas tran calin_f when v(calin)=vdddh fall=1
meas tran calout_r when v(calout)=vddh rise=1
meas tran calout_f when v(calout)=vddh fall=1
let up_cal_tplh_ns=(calout_r-calin_r)*1e9
let up_cal_tphl_ns=(calout_f-calin_f)*1e9
echo "up_cal_tplh_ns = $&up_cal_tplh_ns"
echo "up_cal_tphl_ns = $&up_cal_tphl_ns"

* static current of the up shifter in both states, both supplies
let iup=-i(vddu)-i(vdddu)
meas tran iup_high avg iup from=50n to=69n
meas tran iup_low avg iup from=100n to=119n
let up_istatic_high_na=iup_high*1e9
let up_istatic_low_na=iup_low*1e9
echo "up_istatic_high_na = $&up_istatic_high_na"
echo "up_istatic_low_na = $&up_istatic_low_na"

* charge per transition, the 30 fF load included
meas tran qvdd_r integ i(vddu) from=19n to=45n
meas tran qvdd_f integ i(vddu) from=69n to=95n
meas tran qvddd_r integ i(vdddu) from=19n to=45n
meas tran qvddd_f integ i(vdddu) from=69n to=95n
let up_q_rise_vdd_fc=-qvdd_r*1e15
let up_q_fall_vdd_fc=-qvdd_f*1e15
let up_q_rise_vddd_fc=-qvddd_r*1e15
let up_q_fall_vddd_fc=-qvddd_f*1e15
echo "up_q_rise_vdd_fc = $&up_q_rise_vdd_fc"
echo "up_q_fall_vdd_fc = $&up_q_fall_vdd_fc"
echo "up_q_rise_vddd_fc = $&up_q_rise_vddd_fc"
echo "up_q_fall_vddd_fc = $&up_q_fall_vddd_fc"

* output levels
meas tran up_high_v find v(upout) at=65n
meas tran up_low_v find v(upout) at=115n
meas tran dn_high_v find v(dnout) at=65n
meas tran dn_low_v find v(dnout) at=115n

* NODE EXCURSIONS
* every node of the five up shifters, outputs included, against VDD and VSS
let vhi = vecmax(v(upout))
let vlo = vecmin(v(upout))
foreach unit xup xupcal xupld xupcr xuptr
  foreach node ing inb na nb
    let vhi = vhi + (vecmax(v({$unit}.{$node})) - vhi) * (vecmax(v({$unit}.{$node})) gt vhi)
    let vlo = vlo + (vecmin(v({$unit}.{$node})) - vlo) * (vecmin(v({$unit}.{$node})) lt vlo)
  end
end
foreach node calout ldout crout trout
  let vhi = vhi + (vecmax(v({$node})) - vhi) * (vecmax(v({$node})) gt vhi)
  let vlo = vlo + (vecmin(v({$node})) - vlo) * (vecmin(v({$node})) lt vlo)
end
let up_over_vdd_mv = max((vhi - vddv)*1e3, 0)
let up_under_vss_mv = max(-vlo*1e3, 0)
echo "up_over_vdd_mv = $&up_over_vdd_mv"
echo "up_under_vss_mv = $&up_under_vss_mv"

* their VDDD nodes against VDDD
let vhi = vecmax(v(xup.ing))
foreach unit xup xupcal xupld xupcr xuptr
  foreach node ing inb
    let vhi = vhi + (vecmax(v({$unit}.{$node})) - vhi) * (vecmax(v({$unit}.{$node})) gt vhi)
  end
end
let up_over_vddd_mv = max((vhi - vdddv)*1e3, 0)
echo "up_over_vddd_mv = $&up_over_vddd_mv"

* the down shifter against VDDD and VSS
let vhi = vecmax(v(dnout))
let vlo = vecmin(v(dnout))
let vhi = vhi + (vecmax(v(xdn.mid)) - vhi) * (vecmax(v(xdn.mid)) gt vhi)
let vlo = vlo + (vecmin(v(xdn.mid)) - vlo) * (vecmin(v(xdn.mid)) lt vlo)
let dn_over_vddd_mv = max((vhi - vdddv)*1e3, 0)
let dn_under_vss_mv = max(-vlo*1e3, 0)
echo "dn_over_vddd_mv = $&dn_over_vddd_mv"
echo "dn_under_vss_mv = $&dn_under_vss_mv"
.endc
.end

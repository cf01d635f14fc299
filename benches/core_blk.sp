BLURT gmF core and gmS: G1, G2, Req curvature and dead band with the steering free

xbias vdd 0 vbp vbpc vbn vbnc blurt_bias
xcore vdd 0 inp inn trz trzc z zc m mref g1c g2c vgn vgp lpg lpu vbf vpc blurt_core
xcaux vdd 0 trz trzc z zc mref fa fb cal g1 g2 vgn vgp lpg lpu vbf vpc vbp vbpc vbn vbnc blurt_coreaux
xgms vdd 0 m mref xp xn vbp vbpc vbn vbnc blurt_gms
xload 0 xp xn vref ldoff crst blurt_load

vdd vdd 0 {vdd}
vref vref 0 1.65
vdif dif 0 0
einp inp vref dif 0 0.5
einn inn vref dif 0 -0.5
vfa fa 0 0
vfb fb 0 0
vldoff ldoff 0 0
vcrst crst 0 0
vcal cal 0 0
* ideal trim currents, positive into the core
itz 0 trz 0
itzc 0 trzc 0
isig m 0 0

* STEERING GATE SWITCHES
* The drawn core's devices cannot be probed in its extraction, so a steering device's current is
* read as the step of M when the bench turns that device off.
bg1 g1c 0 v = v(g1)*(1 - v(off1))
bg2 g2c 0 v = v(g2)*(1 - v(off2))
voff1 off1 0 0
voff2 off2 0 0
cwg1 g1 0 50f
cwg2 g2 0 50f
.csparam vlogic = {vdd}
* trim DAC outputs and the comparator input
cwtrz trz 0 100f
cwtrzc trzc 0 100f
cwxp xp 0 20f

.control
* NULLS
* in each forced state, the trim current that puts M on MREF
alter vfa dc = $&vlogic

* the idle output must not disturb the null: trim B at both ends of its range
alter itzc dc = -7u
dc itz -8u 8u 0.02u
let e = v(m) - v(mref)
meas dc izlo when e=0
set izlo_keep = "$&izlo"
alter itzc dc = 7u
dc itz -8u 8u 0.02u
let e = v(m) - v(mref)
meas dc izhi when e=0
let iza_shift_na = (izhi - $izlo_keep)*1e9
print iza_shift_na
alter itzc dc = 0
dc itz -8u 8u 0.02u
let e = v(m) - v(mref)
meas dc iza when e=0
let iz_null_na = iza*1e9
print iz_null_na
let iza_run = iza
alter itz dc = $&iza_run
alter vfa dc = 0
alter vfb dc = $&vlogic
dc itzc -8u 8u 0.02u
let e = v(m) - v(mref)
meas dc izb when e=0
let izc_null_na = izb*1e9
print izc_null_na
let izb_run = izb
alter itzc dc = $&izb_run
alter vfb dc = 0

* REQ
* chord resistance over the 0.3 V swing of M against the small-signal value at rest
dc isig 0 80u 0.25u
let vm = v(m)
meas dc vm0 find vm at=0
meas dc vm1 find vm at=1u
meas dc isw when vm=vm0-0.3
let r0 = (vm0 - vm1)/1u
let rchord = 0.3/isw
let req_kohm = r0/1000
let req_curv_pct = 100*(rchord - r0)/r0
print req_kohm
print req_curv_pct
set r0_keep = "$&r0"

* REST CURRENT
* both steering devices off lift M by their rest current times Req
op
let m_free = v(m)
set m_free_keep = "$&m_free"
alter voff1 dc = 1
alter voff2 dc = 1
op
let i_rest_na = (v(m) - $m_free_keep)/(2*$r0_keep)*1e9
print i_rest_na
alter voff1 dc = 0
alter voff2 dc = 0

* HEADROOM
* the smallest margin beyond saturation of the devices that M's level sets, at rest and with
* 200 mV of input, where M is lowest. gmS is schematic and probed directly. Req's source xip
* takes its saturation voltage from xlud, the unit diode at its density. hs is the same for the
* sinks and the NMOS tail under z, from their node voltages and the vdss of xln, the diode of
* their own size, current and degeneration.
set hr_keep = 10
set hs_keep = 10
set hg_keep = 10
foreach vd 0 0.2
  alter vdif dc = $vd
  op
  let hr = $hr_keep
  let hs = $hs_keep
  let hg = $hg_keep
  foreach dev xgms.xtp xgms.xp1 xgms.xp2 xgms.xop xgms.xon
    let hr = hr + (abs(@n.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.{$dev}.nsg13_hv_pmos[vdss]) - hr)*((abs(@n.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.{$dev}.nsg13_hv_pmos[vdss])) lt hr)
  end
  foreach dev xgms.xf1 xgms.xf2 xgms.xk1 xgms.xk2
    let hr = hr + (@n.{$dev}.nsg13_hv_nmos[vds] - @n.{$dev}.nsg13_hv_nmos[vdss] - hr)*((@n.{$dev}.nsg13_hv_nmos[vds] - @n.{$dev}.nsg13_hv_nmos[vdss]) lt hr)
  end
  let hip = v(xcore.ips) - v(m) - abs(@n.xcaux.xlud.nsg13_hv_pmos[vdss])
  let hr = hr + (hip - hr)*(hip lt hr)
  let vdss_sink = @n.xcaux.xln.nsg13_hv_nmos[vdss]
  let hsz = v(z) - v(xcore.szr) - vdss_sink
  let hszc = v(zc) - v(xcore.szcr) - vdss_sink
  let htn = v(xcore.ns) - v(xcore.tnr) - vdss_sink
  let hs = hs + (hsz - hs)*(hsz lt hs)
  let hs = hs + (hszc - hs)*(hszc lt hs)
  let hs = hs + (htn - hs)*(htn lt hs)

  * every gmS device but the filters' pass devices, which carry no current
  foreach dev xtd xup xod xtp xp1 xp2 xop xon xkcs
    let hg = hg + (abs(@n.xgms.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xgms.{$dev}.nsg13_hv_pmos[vdss]) - hg)*((abs(@n.xgms.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xgms.{$dev}.nsg13_hv_pmos[vdss])) lt hg)
  end
  foreach dev xun xunc xsd xud xf1 xf2 xk1 xk2 xkcd xkcd2
    let hg = hg + (@n.xgms.{$dev}.nsg13_hv_nmos[vds] - @n.xgms.{$dev}.nsg13_hv_nmos[vdss] - hg)*((@n.xgms.{$dev}.nsg13_hv_nmos[vds] - @n.xgms.{$dev}.nsg13_hv_nmos[vdss]) lt hg)
  end
  set hr_keep = "$&hr"
  set hs_keep = "$&hs"
  set hg_keep = "$&hg"
end
let hr_m_mv = hr*1000
print hr_m_mv
let hr_gms_mv = hg*1000
print hr_gms_mv
let hr_sink_mv = hs*1000
print hr_sink_mv

* IDLE STEERING DEVICE AT THE PEAK
* with 200 mV of input one output sinks the signal and the other must pass nothing into M
let m_on = v(m)
set m_on_keep = "$&m_on"
alter voff1 dc = 1
op
let ia = abs(v(m) - $m_on_keep)/$r0_keep
set ia_keep = "$&ia"
alter voff1 dc = 0
alter vdif dc = -0.2
op
let m_on = v(m)
set m_on_keep = "$&m_on"
alter voff2 dc = 1
op
let ia = $ia_keep
let ib = abs(v(m) - $m_on_keep)/$r0_keep
let i_idle_na = 1e9*(ia + (ib - ia)*(ib gt ia))
print i_idle_na
alter voff2 dc = 0
alter vdif dc = 0
op
let idd_ua = -i(vdd)*1e6
print idd_ua
print v(m)
print v(mref)
print v(z)
print v(zc)
print v(trz)
print v(trzc)
print v(xp)
print v(xn)
dc vdif -250m 250m 1m
let dm = v(mref) - v(m)
let dx = v(xp) - v(vref)
meas dc dm0 find dm at=0
meas dc dmp1 find dm at=10m
meas dc dmp3 find dm at=30m
meas dc dmn1 find dm at=-10m
meas dc dmn3 find dm at=-30m
meas dc dmp20 find dm at=200m
meas dc dmn20 find dm at=-200m
meas dc dxp1 find dx at=10m
meas dc dxp3 find dx at=30m
let g1 = (dmp3 - dmp1 + dmn3 - dmn1)/0.04
let g1_200m = (dmp20 + dmn20 - 2*dm0)/0.4
let g2 = (dxp3 - dxp1)/(dmp3 - dmp1)
let g1g2 = g1*g2
let g1_ratio_200m = g1_200m/g1
* dead band: where the straight part of each branch extrapolates to the rest level
let dbp = 10m - (dmp1 - dm0)*0.02/(dmp3 - dmp1)
let dbn = 10m - (dmn1 - dm0)*0.02/(dmn3 - dmn1)
let deadband_mv = 500*(dbp + dbn)
print g1
print g1_200m
print g1_ratio_200m
print g2
print g1g2
print deadband_mv

.endc
.end

BLURT model parameters: gmF, Req, the pole at M, gmS, their compression, the crossing and the nulls

* CORE, GMS AND LOAD
xbias vdd 0 vbp vbpc vbn vbnc blurt_bias
xcore vdd 0 inp inn trz trzc z zc m mref g1c g2c vgn vgp lpg lpu vbf vpc blurt_core
xcaux vdd 0 trz trzc z zc mref fa fb cal g1 g2 vgn vgp lpg lpu vbf vpc vbp vbpc vbn vbnc blurt_coreaux
xgms vdd 0 m mref xp xn vbp vbpc vbn vbnc blurt_gms
xload 0 xp xn vref ldoff crst blurt_load

vdd vdd 0 {vdd}
vref vref 0 1.65
vdif dif 0 dc 0 ac 0 sin(0 0 10meg)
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
isig m 0 dc 0 ac 0
.csparam vlogic = {vdd}

* STEERING GATE SWITCHES
* A steering device's rest current is read as the step of M when the bench turns it off, since
* the drawn core's devices cannot be probed in its extraction.
bg1 g1c 0 v = v(g1)*(1 - v(off1))
bg2 g2c 0 v = v(g2)*(1 - v(off2))
voff1 off1 0 0
voff2 off2 0 0

* WIRE ESTIMATES
* the trim lines carry a DAC's output, XP the comparator and the monitor's 100 fF
cwg1 g1 0 50f
cwg2 g2 0 50f
cwtrz trz 0 100f
cwtrzc trzc 0 100f
cwxp xp 0 120f

* TRIM DAC
* one DAC with its output held at the trim node's level, for the LSB current
xdac vdd 0 vref trd t0 t1 t2 t3 t4 t5 vbp vbpc vbn vbnc blurt_trimdac
vtrd trd 0 1.65
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

* SPARE LOAD
* a second load driven from a source gives RL and CAVG
xrl 0 xl xln vref ldl 0 blurt_load
vxl xl 0 dc 1.65 ac 0
vldl ldl 0 0

.control
set wr_singlescale
set wr_vecnames

* NULLS
* In each forced state, the trim currents that put M on MREF and XP on VREF. The calibration
* leaves XP there. Trim A stays at its null while trim B is searched.
alter vfa dc = $&vlogic
dc itz -4u 4u 0.05u
let e = v(xp) - v(vref)
let em = v(m) - v(mref)
meas dc iza when e=0
meas dc iza_m when em=0
echo "iza = $&iza"
set iza_keep = "$&iza"
set iza_m_keep = "$&iza_m"
alter itz dc = $iza_keep
alter vfa dc = 0
alter vfb dc = $&vlogic
dc itzc -4u 4u 0.05u
let e = v(xp) - v(vref)
let em = v(m) - v(mref)
meas dc izb when e=0
meas dc izb_m when em=0
echo "izb = $&izb"
set izb_keep = "$&izb"
set izb_m_keep = "$&izb_m"
alter vfb dc = 0

* REST CURRENT
* with M on MREF in both states, both steering devices off lift M by twice their rest current
* times Req
alter itz dc = $iza_m_keep
alter itzc dc = $izb_m_keep
op
let m_free = v(m)
echo "m_free = $&m_free"
alter voff1 dc = 1
alter voff2 dc = 1
op
let m_off = v(m)
echo "m_off = $&m_off"
alter voff1 dc = 0
alter voff2 dc = 0
alter itz dc = $iza_keep
alter itzc dc = $izb_keep

* TRIM DAC AT BOTH ENDS
op
let vtrz = v(trz)
echo "vtrz = $&vtrz"
alter vtrd dc = $&vtrz
op
let idac_0 = i(vtrd)
echo "idac_0 = $&idac_0"
foreach bit vt0 vt1 vt2 vt3 vt4 vt5
  alter $bit dc = $&vlogic
end
op
let idac_63 = i(vtrd)
echo "idac_63 = $&idac_63"

* REQ AND THE POLE AT M, FREE STATE
alter @isig[acmag] = 1
ac dec 1 10k 10meg
let req_ohm = mag(v(m)[0])
let tau_m_ns = -imag(v(m)[3])/real(v(m)[3])/(2*pi*10e6)*1e9
echo "req_ohm = $&req_ohm"
echo "tau_m_ns = $&tau_m_ns"
alter @isig[acmag] = 0

* RL AND CAVG
alter vldl dc = $&vlogic
alter @vxl[acmag] = 1
ac lin 1 100k 100k
let cavg_pf = abs(imag(i(vxl)))/(2*pi*100e3)*1e12
echo "cavg_pf = $&cavg_pf"
alter @vxl[acmag] = 0
alter vldl dc = 0
dc vxl 1.6 1.7 0.1
let rl_ohm = 0.1/abs(i(vxl)[1] - i(vxl)[0])
echo "rl_ohm = $&rl_ohm"

* DC TRANSFER, FREE STATE
* wide for the compression, fine near zero for the crossing
dc vdif -0.22 0.22 2m
wrdata model_dc.dat v(m) v(mref) v(xp) v(vref)
dc vdif -24m 24m 0.25m
wrdata model_dc_fine.dat v(m) v(mref) v(xp) v(vref)

* CROSSING
* 20 mV at 10 MHz, where the crossings take a third of the mean. M drifts by about 1% a cycle
* for the first microsecond.
alter @vdif[sin] = [ 0 20m 10meg ]
tran 0.5n 1.5u
wrdata model_tran.dat v(m) v(mref)
.endc
.end

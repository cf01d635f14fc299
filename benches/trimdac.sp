trim DAC transfer against the gmF of the core

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbn vbnc blurt_bias
* Some mismatch samples lose the operating point without a guess on the bias rails and a
* 1 TOhm shunt on every node. The shunt moves the LSB by about 1e-5 of itself.
.nodeset v(vbn)=0.95 v(vbp)={vdd-1}
.option rshunt=1e12

* MID-RAIL REFERENCE
vref vrefs 0 1.65
rref vrefs vref 100
cref vref 0 100p

* CORE WITH IDEAL TRIM CURRENTS
* gmF is taken from the core itself in state A, at the node that trim A drives.
xcore vdd 0 inp inn trz trzc z zc m mref g1 g2 vgn vgp lpg lpu vbf vpc blurt_core
xcaux vdd 0 trz trzc z zc mref fa fb cal g1 g2 vgn vgp lpg lpu vbf vpc vbp vbpc vbn vbnc blurt_coreaux
xgms vdd 0 m mref xp xn vbp vbpc vbn vbnc blurt_gms
xload 0 xp xn vref ldoff crst blurt_load
vdif dif 0 0
einp inp vref dif 0 0.5
einn inn vref dif 0 -0.5
vfa fa 0 {vdd}
vfb fb 0 0
vcal cal 0 0
vldoff ldoff 0 0
vcrst crst 0 0
itz 0 trz 0
itzc 0 trzc 0

* DAC UNDER TEST
* The code source is swept, and each bit is an ideal 0 or vdd level.
vddac vddac 0 {vdd}
vcode code 0 0
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
vrefdac vref vrefd 0
xdac vddac 0 vrefd trim t0 t1 t2 t3 t4 t5 vbp vbpc vbn vbnc blurt_trimdac
vtrim trim 0 1.6

.control
set num_threads=1
set numdgt=12

* gmF AT TRIMZ
* The trim current that puts M on MREF is found at -1 mV and +1 mV of input, so the
* core's own offset drops out of gmF in the mismatch runs.
alter vdif dc = -1m
dc itz -8u 8u 0.02u
let n = 0
let n = length(v(m))
if n < 2
  echo "the null sweep at -1 mV did not run"
  quit
end
let e = v(m) - v(mref)
meas dc izlo when e=0
set izlo = "$&izlo"
alter vdif dc = 1m
dc itz -8u 8u 0.02u
let n = 0
let n = length(v(m))
if n < 2
  echo "the null sweep at +1 mV did not run"
  quit
end
let e = v(m) - v(mref)
meas dc izhi when e=0
set izhi = "$&izhi"
let gmf = abs($izhi - $izlo) / 2m
set gmf = "$&gmf"

* TRIMZ LEVEL AT THE NULL
* Read from the last sweep, because a fresh operating point fails in some mismatch samples.
meas dc vtrim_null find v(trz) at=$izhi
set vtrimz = "$&vtrim_null"
let isupply = -i(vdd)
meas dc isupply_null find isupply at=$izhi
set bias_ua = "$&isupply_null"

* ALL CODES AT THE TRIMZ LEVEL AND 0.2 V EITHER SIDE
* One nested sweep, so that there is a single operating point to find.
let vlo = $vtrimz - 0.2
let vhi = $vtrimz + 0.2
dc vcode 0 63 1 vtrim $&vlo $&vhi 0.2
let n = 0
let n = length(vtrim#branch)
if n < 192
  echo "the code sweeps did not run"
  quit
end
let iall = vtrim#branch
let itrim = iall[64,127]
let steps = itrim[1,63] - itrim[0,62]
let ilsb = (itrim[63] - itrim[0]) / 63
set ilsb = "$&ilsb"
let step_max = vecmax(steps)
set step_max = "$&step_max"
let step_min = vecmin(steps)
set step_min = "$&step_min"
let i0 = itrim[0]
set i0 = "$&i0"
let i63 = itrim[63]
set i63 = "$&i63"
let iddac = -vddac#branch
let idd = vecmax(iddac[64,127])
set idd = "$&idd"
let ivref = vrefdac#branch[64]
set ivref = "$&ivref"
let ilo0 = iall[0]
set ilo0 = "$&ilo0"
let ilo63 = iall[63]
set ilo63 = "$&ilo63"
let ihi0 = iall[128]
set ihi0 = "$&ihi0"
let ihi63 = iall[191]
set ihi63 = "$&ihi63"

* RESULTS, REFERRED TO THE INPUT
let gmf_us = $gmf * 1e6
let vtrimz = $vtrimz
let ilsb_na = $ilsb * 1e9
let lsb_mv = $ilsb / $gmf * 1e3
let step_max_mv = $step_max / $gmf * 1e3
let step_min_mv = $step_min / $gmf * 1e3
let range_neg_mv = -$i0 / $gmf * 1e3
let range_pos_mv = $i63 / $gmf * 1e3
let out0_lo_pct = ($ilo0 / $i0 - 1) * 100
let out0_hi_pct = ($ihi0 / $i0 - 1) * 100
let out63_lo_pct = ($ilo63 / $i63 - 1) * 100
let out63_hi_pct = ($ihi63 / $i63 - 1) * 100
let idd_ua = $idd * 1e6
let ivref_ua = $ivref * 1e6
let bias_ua = $bias_ua * 1e6

print gmf_us
print vtrimz
print ilsb_na
print lsb_mv
print step_max_mv
print step_min_mv
print range_neg_mv
print range_pos_mv
print out0_lo_pct
print out0_hi_pct
print out63_lo_pct
print out63_hi_pct
print idd_ua
print ivref_ua
print bias_ua
.endc
.end

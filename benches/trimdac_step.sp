trim DAC settling after the code steps of the calibration search

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbn vbnc blurt_bias
* The two DACs on one bias lose the operating point at ss_cold without a guess.
.nodeset v(vbn)=0.95 v(vbp)={vdd-1}
* At ss_cold the operating point also needs the tighter tolerance; with ngspice's default the
* bias core's node n1s stopped gmin and source stepping.
.option reltol=1e-4

* MID-RAIL REFERENCE
vref vrefs 0 1.65
rref vrefs vref 100
cref vref 0 100p

* CODE SEQUENCE
* 32 48 40 44, 32 16 24 20, 0 63 0 63, each held 700 ns with 200 ps edges
vt0 t0 0 pwl(0 0 6300n 0 6300.2n {vdd} 7000n {vdd} 7000.2n 0 7700n 0 7700.2n {vdd})
vt1 t1 0 pwl(0 0 6300n 0 6300.2n {vdd} 7000n {vdd} 7000.2n 0 7700n 0 7700.2n {vdd})
vt2 t2 0 pwl(0 0 2100n 0 2100.2n {vdd} 2800n {vdd} 2800.2n 0 4900n 0 4900.2n {vdd}
+ 5600n {vdd} 5600.2n 0 6300n 0 6300.2n {vdd} 7000n {vdd} 7000.2n 0 7700n 0 7700.2n {vdd})
vt3 t3 0 pwl(0 0 1400n 0 1400.2n {vdd} 2800n {vdd} 2800.2n 0 4200n 0 4200.2n {vdd}
+ 4900n {vdd} 4900.2n 0 6300n 0 6300.2n {vdd} 7000n {vdd} 7000.2n 0 7700n 0 7700.2n {vdd})
vt4 t4 0 pwl(0 0 700n 0 700.2n {vdd} 1400n {vdd} 1400.2n 0 3500n 0 3500.2n {vdd}
+ 5600n {vdd} 5600.2n 0 6300n 0 6300.2n {vdd} 7000n {vdd} 7000.2n 0 7700n 0 7700.2n {vdd})
vt5 t5 0 pwl(0 {vdd} 3500n {vdd} 3500.2n 0 6300n 0 6300.2n {vdd} 7000n {vdd} 7000.2n 0
+ 7700n 0 7700.2n {vdd})

* DAC UNDER TEST
* TRIM is held at its level in the system.
vddac vddac 0 {vdd}
xdac vddac 0 vref trim t0 t1 t2 t3 t4 t5 vbp vbpc vbn vbnc blurt_trimdac
vtrim trim 0 1.64

* STATIC COPY
* A second DAC on the same rails gives the settled current of every code.
vdds vdds 0 {vdd}
vcode code 0 0
bs0 s0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bs1 s1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bs2 s2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bs3 s3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bs4 s4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bs5 s5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
xdacs vdds 0 vref trims s0 s1 s2 s3 s4 s5 vbp vbpc vbn vbnc blurt_trimdac
vtrims trims 0 1.64

.control
set num_threads=1

* SETTLED CURRENTS AND CODE STEPS
dc vcode 0 63 1
tran 0.5n 8.4u
let istat = dc1.vtrims#branch
let ilsb = (istat[63] - istat[0]) / 63
let ilsb_na = ilsb * 1e9
let idds_ua = -dc1.vdds#branch[32] * 1e6
let itr = vtrim#branch
let idd_ua = -vddac#branch[0] * 1e6
let vbn = v(vbn)[0]
let vbp = v(vbp)[0]
if idd_ua < 20
  echo "DAC supply current $&idd_ua uA at the start, the bias did not start"
  quit
end
compose codes values 32 48 40 44 32 16 24 20 0 63 0 63

* PER-STEP ERROR AND SETTLING
* The error is the mean over 100 to 600 ns after the change against the
* settled current, and the settling time is the last excursion beyond 0.1 LSB.
let settle_err_lsb_max = 0
let tsettle_ns_max = 0
let j = 1
while j < 12
  let t0 = j * 700n
  let ta = t0 + 100n
  let tb = t0 + 600n
  let tc = t0 + 700n
  let cj = codes[j]
  let ifin = istat[$&cj]
  meas tran iavg avg vtrim#branch from=$&ta to=$&tb
  let err = (iavg - ifin) / ilsb
  let off = (time gt t0) * (time lt tc) * (abs(itr - ifin) gt 0.1 * ilsb)
  let ts = (vecmax(off * time) - t0) * 1e9
  let ts = ts * (ts gt 0)
  echo code_s$&j = $&cj
  echo err_lsb_s$&j = $&err
  echo ts_ns_s$&j = $&ts
  let settle_err_lsb_max = settle_err_lsb_max + (abs(err) - settle_err_lsb_max) * (abs(err) gt settle_err_lsb_max)
  let tsettle_ns_max = tsettle_ns_max + (ts - tsettle_ns_max) * (ts gt tsettle_ns_max)
  let j = j + 1
end

print ilsb_na
print idd_ua
print idds_ua
print vbn
print vbp
print settle_err_lsb_max
print tsettle_ns_max
.endc
.end

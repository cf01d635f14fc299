BLURT input-referred noise at 1 MHz, state A held with its pedestal

.param famp=0 fsig=1meg tsig=1
.include $ROOT/benches/include/rig.spice
.include $ROOT/benches/include/fixed.spice
.csparam vlogic = {vddd}
vdifsrc difsrc 0 dc 0 ac 1

.control
* state A forced, input connected, load on, both trims at their mid code
alter vxfa dc = $&vlogic
alter vxta5 dc = $&vlogic
alter vxtb5 dc = $&vlogic
op
let bias_ua = 0
let bias_ua = -i(vdd)*1e6
print bias_ua
if bias_ua < 300
  echo "the operating point failed or the bias did not start: supply current $&bias_ua uA"
  quit
end

* NOISE
* The estimate includes the 1 kOhm of bench source resistance (about 4.4 nV/rtHz at 105 C).
noise v(voutp, vref) vdifsrc lin 1 1meg 1meg
let vn_nv = inoise_spectrum*1e9
let von_nv = onoise_spectrum*1e9
print vn_nv
print von_nv
.endc
.end

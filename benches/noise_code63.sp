BLURT input-referred noise at 1 MHz at trim code 63, state A held with its pedestal

.param famp=0 fsig=1meg tsig=1
.include $ROOT/benches/include/rig.spice
.include $ROOT/benches/include/fixed.spice
.csparam vlogic = {vddd}
* Code 63 puts 31.5 LSB into z, so the input sits 31.5 LSB (25.2 mV) the other way to hold
* state A at its null, where the steering device carries the pedestal.
vdifsrc difsrc 0 dc -25.2m ac 1

.control
* state A forced, input connected, load on, both trims at code 63
alter vxfa dc = $&vlogic
foreach bit 0 1 2 3 4 5
  alter vxta{$bit} dc = $&vlogic
  alter vxtb{$bit} dc = $&vlogic
end
op
let bias_ua = 0
let bias_ua = -i(vdd)*1e6
print bias_ua
if bias_ua < 300
  echo "the operating point failed or the bias did not start: supply current $&bias_ua uA"
  quit
end

* NOISE
* A gain far from G1*G2 means that the null was missed and the steering device is off.
noise v(voutp, vref) vdifsrc lin 1 1meg 1meg
let vn_nv = inoise_spectrum*1e9
let von_nv = onoise_spectrum*1e9
let gain = von_nv/vn_nv
print vn_nv
print von_nv
print gain
.endc
.end

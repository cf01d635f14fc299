BLURT trim: input-referred offset at every code of one trim DAC

* trim_b selects the DAC: 0 sweeps trim A in state A, 1 trim B in state B; scripts/trim_bench.py
* runs both side by side.
.param famp=0 fsig=1meg tsig=1 trim_b=0
.include $ROOT/benches/include/rig.spice
.include $ROOT/benches/include/fixed.spice
.csparam vlogic = {vddd}
.csparam trimb = {trim_b}
vdifsrc difsrc 0 0

.control
save v(voutp) v(vref) i(vdd)
* its state forced, input connected, load on, the other trim at its mid code
if trimb = 0
  set dac = ta
  alter vxfa dc = $&vlogic
  alter vxtb5 dc = $&vlogic
else
  set dac = tb
  alter vxfb dc = $&vlogic
  alter vxta5 dc = $&vlogic
end
op
let bias_ua = 0
let bias_ua = -i(vdd)*1e6
print bias_ua
if bias_ua < 300
  echo "the operating point failed or the bias did not start: supply current $&bias_ua uA"
  quit
end

* SWEEPS
* Each code's sweep needs an operating point of its own, with gmin stepping, and that is most of
* the run. Code 0 gets a coarse sweep over the whole range and then a fine one, code 1 a sweep of
* 2.4 mV around code 0's crossing, and every later code five points around the crossing that
* the step before it predicts.
set step_max = 0
set step_min = 1000
set code = 0
repeat 64
  let c = $code
  let b0 = vlogic * (floor(c) - 2*floor(c/2))
  alter vx{$dac}0 dc = $&b0
  let b1 = vlogic * (floor(c/2) - 2*floor(c/4))
  let b2 = vlogic * (floor(c/4) - 2*floor(c/8))
  let b3 = vlogic * (floor(c/8) - 2*floor(c/16))
  let b4 = vlogic * (floor(c/16) - 2*floor(c/32))
  let b5 = vlogic * floor(c/32)
  alter vx{$dac}1 dc = $&b1
  alter vx{$dac}2 dc = $&b2
  alter vx{$dac}3 dc = $&b3
  alter vx{$dac}4 dc = $&b4
  alter vx{$dac}5 dc = $&b5
  if $code eq 0
    dc vdifsrc -40m 40m 2m
    let e = v(voutp) - v(vref)
    let xc = 1000
    meas dc xc when e=0
    if xc > 1
      echo "no crossing within -40 to 40 mV at code 0 of trim $dac"
      quit
    end
    set xcoarse = "$&xc"
    destroy all
    let lo = $xcoarse - 0.6m
    let hi = $xcoarse + 0.6m
    dc vdifsrc $&lo $&hi 0.2m
  end
  if $code eq 1
    let lo = $xprev - 1.2m
    let hi = $xprev + 1.2m
    dc vdifsrc $&lo $&hi 0.2m
  end
  if $code > 1
    let lo = $xprev + $dprev - 0.4m
    let hi = $xprev + $dprev + 0.4m
    dc vdifsrc $&lo $&hi 0.2m
  end
  * a sweep whose operating point fails leaves an empty plot; stop at the first one
  let n = 0
  let n = length(v(vref))
  if n < 2
    echo "the sweep at code $code of trim $dac did not run"
    quit
  end
  let e = v(voutp) - v(vref)
  let x = 1000
  meas dc x when e=0
  if x > 1
    echo "no crossing within the sweep at code $code of trim $dac"
    quit
  end
  let xmv = x*1000
  if $code > 0
    let step = abs(xmv - $xprev*1000)
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  if $code eq 0
    set x0 = "$&xmv"
  end
  if $code eq 31
    set x31 = "$&xmv"
  end
  if $code eq 32
    set x32 = "$&xmv"
  end
  if $code eq 63
    set x63 = "$&xmv"
  end
  if $code > 0
    let d = x - $xprev
    set dprev = "$&d"
  end
  set xprev = "$&x"
  * every sweep leaves a plot, and 128 of them ran ngspice out of memory under CI's load
  destroy all
  let next = $code + 1
  set code = "$&next"
end
let x0_mv = $x0
let x31_mv = $x31
let x32_mv = $x32
let x63_mv = $x63
let step_max_mv = $step_max
let step_min_mv = $step_min
print x0_mv
print x31_mv
print x32_mv
print x63_mv
print step_max_mv
print step_min_mv
.endc
.end

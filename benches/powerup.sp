BLURT analog top, bias start-up on a power-up from zero

* VDD, VDDD and VREF rise together from zero in tramp, with no initial condition, and the
* control lines rise with VDDD (lines.spice). Three runs hold the lines in reset (both codes 32)
* and one holds them as after a calibration, with the code 34 that both searches find at tt.
.param tramp=1.5u rst=1 codea=32 codeb=32
.param famp=0 fsig=1meg tsig=1

* With reltol 1e-4 the solver stopped on VREF part-way up the ramp at every corner.
.option reltol=1e-5

.include $ROOT/benches/include/ramp.spice
.include $ROOT/benches/include/top.spice
.include $ROOT/benches/include/lines.spice

.control
set num_threads=1

* RUNS
* three ramps in reset, and the shortest ramp with the lines as after a calibration
let ramps = vector(4)
let ramps[0] = 1.5u
let ramps[1] = 2u
let ramps[2] = 2.5u
let ramps[3] = 1u
let states = vector(4)
let states[0] = 1
let states[1] = 1
let states[2] = 1
let states[3] = 0
let codesa = vector(4) + 32
let codesa[3] = 34
let codesb = vector(4) + 32
let codesb[3] = 34

* SETTLING AFTER EACH RAMP
* The running value is the mean over the last microsecond, 20 us after the ramp. A bias unit
* that carries less than 5 uA there has not started, and the run prints no settling time.
let settle_us = 0
let started = 1
foreach case 0 1 2 3
  let tramp = ramps[$case]
  let rst = states[$case]
  let codea = codesa[$case]
  let codeb = codesb[$case]
  alterparam tramp = $&tramp
  alterparam rst = $&rst
  alterparam codea = $&codea
  alterparam codeb = $&codeb
  reset
  save @n.xafe.xbias.xcore.xmn1.nsg13_hv_nmos[ids]
  let tend = tramp + 20u
  let tfrom = tend - 1u
  tran 10n $&tend
  let ib = @n.xafe.xbias.xcore.xmn1.nsg13_hv_nmos[ids]
  meas tran ib_end avg ib from=$&tfrom to=$&tend
  let ib_ua = ib_end*1e6
  echo "ramp $&tramp s, reset lines $&rst: bias unit $&ib_ua uA at the end"
  if ib_end > 5u
    let error = abs(ib/ib_end - 1)
    meas tran t_out when error=0.05 cross=last
    let run_us = (t_out - tramp)*1e6
    let run_us = run_us*(run_us gt 0)
    let settle_us = settle_us + (run_us - settle_us)*(run_us gt settle_us)
    echo "ramp $&tramp s, reset lines $&rst: settled $&run_us us after the ramp"
  else
    let started = 0
  end
end

if started > 0
  print settle_us
else
  echo "bias did not start after every ramp"
end
.endc
.end

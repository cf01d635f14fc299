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
destroy all

* END CODES
* The forced DAC takes code 0 and code 63 in each state, with the idle DAC at 63. Each end
* code is judged at the input that puts the output on its null, as the offset that the code
* cancels would. At zero input the trim current of code 63 passes the pedestal, the steering
* device turns off and the gain collapses.
set vn_end = 0
foreach state 0 1
  foreach level 0 1
    let high = vlogic
    let low = 0
    let active = $level * vlogic
    if $state = 0
      alter vxfa dc = $&high
      alter vxfb dc = $&low
      alter vxta0 dc = $&active
      alter vxta1 dc = $&active
      alter vxta2 dc = $&active
      alter vxta3 dc = $&active
      alter vxta4 dc = $&active
      alter vxta5 dc = $&active
      alter vxtb0 dc = $&high
      alter vxtb1 dc = $&high
      alter vxtb2 dc = $&high
      alter vxtb3 dc = $&high
      alter vxtb4 dc = $&high
      alter vxtb5 dc = $&high
    else
      alter vxfa dc = $&low
      alter vxfb dc = $&high
      alter vxta0 dc = $&high
      alter vxta1 dc = $&high
      alter vxta2 dc = $&high
      alter vxta3 dc = $&high
      alter vxta4 dc = $&high
      alter vxta5 dc = $&high
      alter vxtb0 dc = $&active
      alter vxtb1 dc = $&active
      alter vxtb2 dc = $&active
      alter vxtb3 dc = $&active
      alter vxtb4 dc = $&active
      alter vxtb5 dc = $&active
    end

    alter vdifsrc dc = 0
    dc vdifsrc -35m 35m 1m
    let vo = v(voutp) - v(vref)
    let vnull = 1
    meas dc vnull when vo=0
    set vnull = "$&vnull"
    destroy all

    alter vdifsrc dc = $vnull
    op
    let vo_null_mv = abs(v(voutp) - v(vref))*1e3
    if vo_null_mv > 1
      echo "no null for state $state at code level $level: output $&vo_null_mv mV"
      quit
    end
    noise v(voutp, vref) vdifsrc lin 1 1meg 1meg
    let vn = inoise_spectrum*1e9
    echo "state $state, code level $level: null at $vnull V, $&vn nV/rtHz"
    if vn > $vn_end
      set vn_end = "$&vn"
    end
    destroy all
  end
end
alter vdifsrc dc = 0
let vn_end_nv = $vn_end
print vn_end_nv
.endc
.end

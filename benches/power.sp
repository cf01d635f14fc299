BLURT supply power over calibration, idle and a 200 mV 10 MHz input

.param famp=200m fsig=10meg tsig=10.5u
.include $ROOT/benches/include/rig.spice
.include $ROOT/benches/include/fsm.spice
.csparam vddc = {vdd}
.csparam vdddc = {vddd}

.control
save v(done) i(vdd) i(vddd)
tran 2n 12u
meas tran idd_reset avg i(vdd) from=0.3u to=0.45u
let bias_ua = 0
let bias_ua = -idd_reset*1e6
if bias_ua < 300
  echo "bias did not start: supply current $&bias_ua uA before reset release"
  quit
end
meas tran t_done when v(done)=0.6 rise=1

* WINDOWS
* calibration, idle after done, and normal operation with the input
meas tran ia_cal avg i(vdd) from=0.6u to=9.1u
meas tran id_cal avg i(vddd) from=0.6u to=9.1u
meas tran ia_idle avg i(vdd) from=9.7u to=10.4u
meas tran id_idle avg i(vddd) from=9.7u to=10.4u
meas tran ia_sig avg i(vdd) from=11u to=12u
meas tran id_sig avg i(vddd) from=11u to=12u
let cal_mw = -(ia_cal*vddc + id_cal*vdddc)*1e3
let idle_mw = -(ia_idle*vddc + id_idle*vdddc)*1e3
let sig_mw = -(ia_sig*vddc + id_sig*vdddc)*1e3
let idle_ma = -ia_idle*1e3
let total_mw = cal_mw
let total_mw = total_mw + (idle_mw - total_mw)*(idle_mw gt total_mw)
let total_mw = total_mw + (sig_mw - total_mw)*(sig_mw gt total_mw)
print bias_ua
print cal_mw
print idle_mw
print sig_mw
print idle_ma
print total_mw
.endc
.end

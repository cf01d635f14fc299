BLURT calibration, and the input-referred offset in each steering state before and after it

.param famp=0 fsig=1meg tsig=1
.include $ROOT/benches/include/rig.spice
.include $ROOT/benches/cosim/blurt_cal.spice
.include $ROOT/benches/include/clock.spice
.csparam vdddc = {vddd}
.csparam trelc = {trel}
.csparam tclkc = {tclk}
.csparam tclk0c = {tclk0}

* FSM
xfsm clk rstn comp ta0_f ta1_f ta2_f ta3_f ta4_f ta5_f tb0_f tb1_f tb2_f tb3_f tb4_f tb5_f
+ cal_f fa_f fb_f ldoff_f crst_f strb_f done blurt_cal_dig
cwdone done 0 20f
rfcal cal_f cal 50
rfldoff ldoff_f ldoff 50
rfcrst crst_f crst 50
rfstrb strb_f strb 50

* OVERRIDES
* After calibration the bench takes the state and code lines from its own sources. Four
* phases of 2 us follow: state A then B at the mid code, and A then B at the found code.
vselm selm 0 pwl(0 0 9.5u 0 9.501u 1)
vselc selc 0 pwl(0 0 9.5u 0 9.501u 1 13.5u 1 13.501u 0)
vfax fa_x 0 pwl(0 0 9.5u 0 9.501u {vddd} 11.5u {vddd} 11.501u 0 13.5u 0 13.501u {vddd} 15.5u {vddd} 15.501u 0)
vfbx fb_x 0 pwl(0 0 11.5u 0 11.501u {vddd} 13.5u {vddd} 13.501u 0 15.5u 0 15.501u {vddd})
vmid5 mid5 0 {vddd}
vmid0 mid0 0 0
bmfa fa_m 0 v = v(fa_f)*(1-v(selm)) + v(fa_x)*v(selm)
bmfb fb_m 0 v = v(fb_f)*(1-v(selm)) + v(fb_x)*v(selm)
bmta0 ta0_m 0 v = v(ta0_f)*(1-v(selc)) + v(mid0)*v(selc)
bmta1 ta1_m 0 v = v(ta1_f)*(1-v(selc)) + v(mid0)*v(selc)
bmta2 ta2_m 0 v = v(ta2_f)*(1-v(selc)) + v(mid0)*v(selc)
bmta3 ta3_m 0 v = v(ta3_f)*(1-v(selc)) + v(mid0)*v(selc)
bmta4 ta4_m 0 v = v(ta4_f)*(1-v(selc)) + v(mid0)*v(selc)
bmta5 ta5_m 0 v = v(ta5_f)*(1-v(selc)) + v(mid5)*v(selc)
bmtb0 tb0_m 0 v = v(tb0_f)*(1-v(selc)) + v(mid0)*v(selc)
bmtb1 tb1_m 0 v = v(tb1_f)*(1-v(selc)) + v(mid0)*v(selc)
bmtb2 tb2_m 0 v = v(tb2_f)*(1-v(selc)) + v(mid0)*v(selc)
bmtb3 tb3_m 0 v = v(tb3_f)*(1-v(selc)) + v(mid0)*v(selc)
bmtb4 tb4_m 0 v = v(tb4_f)*(1-v(selc)) + v(mid0)*v(selc)
bmtb5 tb5_m 0 v = v(tb5_f)*(1-v(selc)) + v(mid5)*v(selc)
rffa fa_m fa 50
rffb fb_m fb 50
rfta0 ta0_m ta0 50
rfta1 ta1_m ta1 50
rfta2 ta2_m ta2 50
rfta3 ta3_m ta3 50
rfta4 ta4_m ta4 50
rfta5 ta5_m ta5 50
rftb0 tb0_m tb0 50
rftb1 tb1_m tb1 50
rftb2 tb2_m tb2 50
rftb3 tb3_m tb3 50
rftb4 tb4_m tb4 50
rftb5 tb5_m tb5 50

* RAMPS
* each phase holds -R, ramps to +R and back; the two crossings are averaged to cancel the
* output lag of RL and CAVG. The output falls with the input in state A and rises in state B, and
* each crossing is taken in that direction, because the output can still be settling from the
* previous phase through zero when a ramp starts.
vdifsrc difsrc 0 pwl(0 0 9.5u 0 9.7u -40m 10.6u 40m 11.5u -40m 11.7u -40m 12.6u 40m 13.5u -40m
+ 13.7u -10m 14.6u 10m 15.5u -10m 15.7u -10m 16.6u 10m 17.5u -10m)
.control
save v(voutp) v(vref) v(done) i(vdd) v(dif)
+ v(ta0_f) v(ta1_f) v(ta2_f) v(ta3_f) v(ta4_f) v(ta5_f) v(tb0_f) v(tb1_f) v(tb2_f) v(tb3_f) v(tb4_f) v(tb5_f)
* The ramps are slow, so the step may grow to 10 ns; the clock edges and the comparator
* still set their own. At tt this moved the figures by 4 uV and took a third off the run.
tran 2n 17.5u 0 10n
meas tran idd_reset avg i(vdd) from=0.3u to=0.45u
let bias_ua = 0
let bias_ua = -idd_reset*1e6
if bias_ua < 300
  echo "bias did not start: supply current $&bias_ua uA before reset release"
  quit
end
meas tran t_done when v(done)=0.6 rise=1

* CYCLES
* clock periods from the first rising edge after reset release to the edge that raises done
let t_edge0 = tclk0c + tclkc*ceil((trelc - tclk0c)/tclkc)
let cycles = floor((t_done - t_edge0)/tclkc + 0.5)

* FOUND CODES
foreach bit ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
  meas tran l$bit find v({$bit}_f) at=9.4u
end
let code_a = floor((lta0 + 2*lta1 + 4*lta2 + 8*lta3 + 16*lta4 + 32*lta5)/vdddc + 0.5)
let code_b = floor((ltb0 + 2*ltb1 + 4*ltb2 + 8*ltb3 + 16*ltb4 + 32*ltb5)/vdddc + 0.5)
let e = v(voutp) - v(vref)
meas tran t1u when e=0 fall=1 td=9.7u
meas tran t1d when e=0 rise=1 td=10.6u
meas tran t2u when e=0 rise=1 td=11.7u
meas tran t2d when e=0 fall=1 td=12.6u
meas tran t3u when e=0 fall=1 td=13.7u
meas tran t3d when e=0 rise=1 td=14.6u
meas tran t4u when e=0 rise=1 td=15.7u
meas tran t4d when e=0 fall=1 td=16.6u
meas tran v1u find v(dif) at=t1u
meas tran v1d find v(dif) at=t1d
meas tran v2u find v(dif) at=t2u
meas tran v2d find v(dif) at=t2d
meas tran v3u find v(dif) at=t3u
meas tran v3d find v(dif) at=t3d
meas tran v4u find v(dif) at=t4u
meas tran v4d find v(dif) at=t4d
let precal_a_mv = 500*(v1u + v1d)
let precal_b_mv = 500*(v2u + v2d)
let residual_a_mv = 500*(v3u + v3d)
let residual_b_mv = 500*(v4u + v4d)
let cal_us = t_done*1e6
print bias_ua
print cal_us
print cycles
print code_a
print code_b
print precal_a_mv
print precal_b_mv
print residual_a_mv
print residual_b_mv
.endc
.end

BLURT calibration FSM in d_cosim with a stand-in comparator

.include $ROOT/benches/cosim/blurt_cal.spice
.include $ROOT/benches/include/clock.spice

.param target_a=45
.param target_b=18

* RESET
* Icarus sees no edge on a reset that is low from time zero, so the outputs would stay
* undriven until the first clock edge. Reset is asserted at 2 ns to use the asynchronous path.
vrst rstn 0 pwl(0 {vddd} 2n {vddd} 2.2n 0 1u 0 1.0002u {vddd})

* FSM
xfsm clk rstn comp ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
+ cal fa fb ldoff crst strb done blurt_cal_dig

* STAND-IN COMPARATOR
* It reads the trial code on the bridge outputs, so it checks the bit order as well.
bcode_a code_a 0 v = u(v(ta0)-vddd/2) + 2*u(v(ta1)-vddd/2) + 4*u(v(ta2)-vddd/2)
+ + 8*u(v(ta3)-vddd/2) + 16*u(v(ta4)-vddd/2) + 32*u(v(ta5)-vddd/2)
bcode_b code_b 0 v = u(v(tb0)-vddd/2) + 2*u(v(tb1)-vddd/2) + 4*u(v(tb2)-vddd/2)
+ + 8*u(v(tb3)-vddd/2) + 16*u(v(tb4)-vddd/2) + 32*u(v(tb5)-vddd/2)
bcomp comp_src 0 v = vddd * (u(v(fa)-vddd/2) * u(target_a+0.5-v(code_a))
+ + u(v(fb)-vddd/2) * u(target_b+0.5-v(code_b)))
rcomp comp_src comp 1k
cw_comp comp 0 20f

* LOADS
cw_ta0 ta0 0 20f
cw_ta1 ta1 0 20f
cw_ta2 ta2 0 20f
cw_ta3 ta3 0 20f
cw_ta4 ta4 0 20f
cw_ta5 ta5 0 20f
cw_tb0 tb0 0 20f
cw_tb1 tb1 0 20f
cw_tb2 tb2 0 20f
cw_tb3 tb3 0 20f
cw_tb4 tb4 0 20f
cw_tb5 tb5 0 20f
cw_cal cal 0 20f
cw_fa fa 0 20f
cw_fb fb 0 20f
cw_ldoff ldoff 0 20f
cw_crst crst 0 20f
cw_strb strb 0 20f
cw_done done 0 20f

.tran 1n 10u

* FIGURES
.meas tran t_done when v(done)={vddd/2} rise=1
.meas tran cycles param='floor((t_done-1u-tclk0)/tclk)'
.meas tran code_a find v(code_a) at=9.9u
.meas tran code_b find v(code_b) at=9.9u
.meas tran cal_reset find v(cal) at=10n
.meas tran crst_reset find v(crst) at=10n
.meas tran done_end find v(done) at=9.9u
.meas tran cal_end find v(cal) at=9.9u

.end

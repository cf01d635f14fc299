* Calibration FSM driving the control lines of the rig through 50 Ohm.

.include $ROOT/benches/cosim/blurt_cal.spice
.include $ROOT/benches/include/clock.spice

xfsm clk rstn comp ta0_f ta1_f ta2_f ta3_f ta4_f ta5_f tb0_f tb1_f tb2_f tb3_f tb4_f tb5_f
+ cal_f fa_f fb_f ldoff_f crst_f strb_f done blurt_cal_dig
cwdone done 0 20f

rfcal cal_f cal 50
rffa fa_f fa 50
rffb fb_f fb 50
rfldoff ldoff_f ldoff 50
rfcrst crst_f crst 50
rfstrb strb_f strb 50
rfta0 ta0_f ta0 50
rfta1 ta1_f ta1 50
rfta2 ta2_f ta2 50
rfta3 ta3_f ta3 50
rfta4 ta4_f ta4 50
rfta5 ta5_f ta5 50
rftb0 tb0_f tb0 50
rftb1 tb1_f tb1 50
rftb2 tb2_f tb2 50
rftb3 tb3_f tb3 50
rftb4 tb4_f tb4 50
rftb5 tb5_f tb5 50

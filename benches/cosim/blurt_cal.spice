* BLURT calibration FSM in d_cosim, with its bridges

.subckt blurt_cal_dig CLK RSTN COMP TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5
+ CAL FA FB LDOFF CRST STRB DONE

* INPUT BRIDGES
* A single threshold at half of vddd gives no unknown state on a slow edge.
* The 100 ps delay stands for the input buffer of a 1.2 V standard cell.
* CLK is a digital node: the clock drives this logic alone.
ain [RSTN COMP] [rstn_d comp_d] cal_in
.model cal_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* FSM
* The 0.5 ns output delay stands for clock-to-output of a 1.2 V flip-flop.
* It keeps every output change well clear of the clock edge that comp is sampled on.
afsm [CLK rstn_d comp_d]
+ [ta5_d ta4_d ta3_d ta2_d ta1_d ta0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d
+ cal_d fa_d fb_d ldoff_d crst_d strb_d done_d] cal_fsm
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/blurt_cal.vvp"] delay=500p

* OUTPUT BRIDGES
* 200 ps edges are those of a standard-cell output driving a level shifter input.
aout [ta0_d ta1_d ta2_d ta3_d ta4_d ta5_d tb0_d tb1_d tb2_d tb3_d tb4_d tb5_d
+ cal_d fa_d fb_d ldoff_d crst_d strb_d done_d]
+ [TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 CAL FA FB LDOFF CRST STRB DONE] cal_out
.model cal_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=200p t_fall=200p input_load=1f

.ends blurt_cal_dig

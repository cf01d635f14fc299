BLURT calibration time from reset release to the held codes

.param famp=0 fsig=1meg tsig=1
.include $ROOT/benches/include/rig.spice
.include $ROOT/benches/include/fsm.spice
.csparam vdddc = {vddd}

.control
save v(clk) v(done) i(vdd) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5)
* no signal, so the step may grow to 10 ns between the clock edges
tran 2n 12u 0 10n
meas tran idd_reset avg i(vdd) from=1.5u to=1.9u
let bias_ua = 0
let bias_ua = -idd_reset*1e6
if bias_ua < 300
  echo "bias did not start: supply current $&bias_ua uA before reset release"
  quit
end

* CYCLES
* clock periods from the first rising edge after reset release to the edge that raises done
meas tran t_edge0 when v(clk)=0.6 rise=1 td=2u
meas tran t_edge1 when v(clk)=0.6 rise=2 td=2u
meas tran t_done when v(done)=0.6 rise=1
let cycles = floor((t_done - t_edge0)/(t_edge1 - t_edge0) + 0.5)

* FOUND CODES
foreach bit ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
  meas tran l$bit find v($bit) at=11.5u
end
let code_a = floor((lta0 + 2*lta1 + 4*lta2 + 8*lta3 + 16*lta4 + 32*lta5)/vdddc + 0.5)
let code_b = floor((ltb0 + 2*ltb1 + 4*ltb2 + 8*ltb3 + 16*ltb4 + 32*ltb5)/vdddc + 0.5)
print bias_ua
print cycles
print code_a
print code_b
.endc
.end

BLURT model parameters: comparator offset from one slow ramp up and down

* COMPARATOR AND ITS LOAD
xdut vdd 0 inp inn clk out blurt_comp
xdn vddd 0 out outd blurt_lvldn
cbridge outd 0 5f
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* INN AS VREF, 100 Ohm with 100 pF
vhost vhost 0 1.65
rhost vhost inn 100
chost inn 0 100p

* INP AS XP, 2.5 kOhm with 10 pF
* +-6 mV in 3 us each way, so each strobe sees 0.4 mV more than the last
vinp insrc 0 pwl(0 1.644 0.2u 1.644 3.2u 1.656 3.4u 1.656 6.4u 1.644)
rxp insrc inp 2.5k
cxp inp 0 10p

* STROBE
* 10 MHz as the FSM gives it, 200 ps edges through 50 Ohm, shifted up by its own blurt_lvlup
vck ck 0 pulse(0 {vddd} 50n 0.2n 0.2n 49.8n 100n)
rck ck strb 50
cwstrb strb 0 20f
xstrb vddd vdd 0 strb clk blurt_lvlup
cwclk clk 0 10f

.csparam vddh = {vdd/2}

.control
save v(clk) v(out) v(inp) v(inn)
tran 0.1n 6.4u

* TRIP POINTS
* the input at the strobe edge before each change of the output
meas tran tup when v(out)=vddh rise=1 from=300n
let tfrom = tup - 100n
meas tran tckup when v(clk)=vddh rise=1 from=$&tfrom
let tat = tckup - 1n
meas tran pup find v(inp) at=$&tat
meas tran nup find v(inn) at=$&tat
meas tran tdn when v(out)=vddh fall=1 from=3.3u
let tfrom = tdn - 100n
meas tran tckdn when v(clk)=vddh rise=1 from=$&tfrom
let tat = tckdn - 1n
meas tran pdn find v(inp) at=$&tat
meas tran ndn find v(inn) at=$&tat
let offset_mv = (pup - nup + pdn - ndn)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end

* Constant-gm bias with start-up and wide-swing cascode rails.

* The mirror gate VBPM of the beta multiplier is a port of the core so that
* the loop-gain bench can break the loop there. blurt_bias ties it to VBP.
.subckt blurt_bias_core VDD VSS VBP VBPC VBN VBNC VBPM

* BETA MULTIPLIER, NMOS SIDE
xmn1 n1s VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; unit diode, VBN
xmn1c VBN VBNC n1s VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; unit cascode
xmn2 n2s VBN nrb VSS sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u       ; K = 4
xmn2c VBP VBNC n2s VSS sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u     ; four cascode units
xrb1 nrb nrbm VSS rppd w=1u l=26.6u b=0                                                       ; Rb, two unit segments
xrb2 nrbm VSS VSS rppd w=1u l=26.6u b=0

* BETA MULTIPLIER, PMOS SIDE
xmp3 p1s VBPM VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u      ; unit mirror
xmp3c VBN VBPC p1s VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmp4 p2s VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u       ; unit diode, VBP
xmp4c VBP VBPC p2s VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* VBNC GENERATOR
* The diode source sits on I*Rx, which tracks the overdrive of a constant-gm
* bias, so the unit sink keeps a fixed margin above its saturation voltage.
xmp5 p5s VBPM VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmp5c VBNC VBPC p5s VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmn5c VBNC VBNC nx VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; unit cascode diode
xrx1 nx nx1 VSS rppd w=1u l=26.6u b=0                                                         ; Rx, six unit segments
xrx2 nx1 nx2 VSS rppd w=1u l=26.6u b=0
xrx3 nx2 nx3 VSS rppd w=1u l=26.6u b=0
xrx4 nx3 nx4 VSS rppd w=1u l=26.6u b=0
xrx5 nx4 nx5 VSS rppd w=1u l=26.6u b=0
xrx6 nx5 VSS VSS rppd w=1u l=26.6u b=0

* VBPC GENERATOR
xry1 VDD ny1 VSS rppd w=1u l=26.6u b=0                                                        ; Ry, six unit segments
xry2 ny1 ny2 VSS rppd w=1u l=26.6u b=0
xry3 ny2 ny3 VSS rppd w=1u l=26.6u b=0
xry4 ny3 ny4 VSS rppd w=1u l=26.6u b=0
xry5 ny4 ny5 VSS rppd w=1u l=26.6u b=0
xry6 ny5 ny VSS rppd w=1u l=26.6u b=0
xmp6c VBPC VBPC ny VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u     ; unit cascode diode
xmn6c VBPC VBNC n6s VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn6 n6s VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* START-UP
* With no bias current the sense node is pulled up and both PMOS gate rails
* are pulled down. Running, the unit sink holds the sense node near VSS.
* The sense sink is cascoded from VBNC like xmn1, so that it reads the unit
* current. With the cascodes starved, VBN can float high while none flows.
xms4 nsu VBNC VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; weak pull-up
xms3c nsu VBNC ns3 VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; unit cascode
xms3 ns3 VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; unit sense sink
xms1 VBP nsu VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2 VBPC nsu VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE ESTIMATES
cw_n1s n1s VSS 3f
cw_n2s n2s VSS 3f
cw_nrb nrb VSS 5f
cw_p1s p1s VSS 3f
cw_p2s p2s VSS 3f
cw_p5s p5s VSS 3f
cw_nx nx VSS 5f
cw_ny ny VSS 5f
cw_n6s n6s VSS 3f
cw_nsu nsu VSS 3f
cw_ns3 ns3 VSS 3f
.ends blurt_bias_core

.subckt blurt_bias VDD VSS VBP VBPC VBN VBNC
xcore VDD VSS VBP VBPC VBN VBNC VBP blurt_bias_core
.ends blurt_bias

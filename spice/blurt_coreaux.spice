* Bias, steering gate drive, calibration pedestals and rounding of the gmF core
.subckt blurt_coreaux VDD VSS TRIMZ TRIMZC Z ZC MREF FA FB CAL G1 G2 VGN VGP LPG LPU VBF VPC
+ VBP VBPC VBN VBNC

* LOCAL MIRROR REFERENCES
* Every large current source of the core mirrors a local diode through an RC filter. Unfiltered,
* the beta multiplier's noise reached z through the tenfold mirrors at about 140 nV/rtHz
* input-referred. The filters on LPG and LPU, with those of gmS, take up to 84 us (ss_hot) to
* settle after power-up, which sets the minimum reset time. The degenerated sources mirror
* lpg0, a one-unit PMOS diode with ten times their resistance, and vbl copies LPG into an NMOS
* diode of the sinks' own size, so the bias core's single reference devices do not set the N/P
* current ratio.
xlu lus VBN VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xluc lpg0 VBNC lus VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlud lpg0 lpg0 lur VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xlur VDD lur VSS rppd w=2u l=380u b=0
xlpf LPG VSS lpg0 lpg0 sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclpf LPG VDD cap_cmim w=60u l=60u

xlp vbl LPG lpr VDD sg13_hv_pmos w=160u l=2u ng=10 as=32.6p ad=27.2p ps=196u pd=163u
xlpr VDD lpr VSS rppd w=2u l=38u b=0
xln vbl vbl lnr VSS sg13_hv_nmos w=400u l=5u ng=20 as=74.8p ad=68p ps=448u pd=407u
xlnr lnr VSS VSS rppd w=2u l=8u b=0
* VBF carries the sinks' gates, whose drains swing with z. A large gate capacitance and a short
* pass device keep its filter near 1.5 us and shrink the step that the swing couples in.
* The capacitor is short fingers of 10 um. As one 100u/100u device its channel resistance made
* it resistive at 1 MHz, and that resistance was the largest noise source at ss_hot.
xlnf VBF VDD vbl VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcvbf VSS VBF VSS VSS sg13_hv_nmos w=1000u l=10u ng=50 as=176.8p ad=170p ps=1058u pd=1017u

* PMOS TAIL GATE
* The PMOS tail has no room for degeneration at 3.0 V, so it takes a filtered copy of VBP.
xlpuf LPU VSS VBP VBP sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclpu LPU VDD cap_cmim w=60u l=60u

* CASCODE GATE
* one weakly inverted NMOS gate drop, which puts bz and TRIMZ a PMOS gate drop above it
xVPCs VPC VBP VDD VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xVPCd VPC VPC VSS VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u

* STEERING GATE BIAS
* The replica feed sets 76 nA in the core's steering replica. The dump gate follows MREF down by
* one NMOS gate drop, so z rests a fixed step below M.
xri VGN VBP VDD VDD sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgf VDD MREF VGP VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xgs VGP VBN VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FORCED-STATE GATE LEVEL
* In a forced state the steering device carries the 4 uA pedestal, and at VGN that would pull
* z about 0.1 V below its free level. The sinks' output conductance then turns the step into a
* trim error of several hundred nA at ss, 105 C, which the free state shows as rest current.
* VGNA sits one pedestal-density gate drop above a copy of z's free level, so z stays put.
* xgar is 1/8 of a steering device at 1/8 of the pedestal, xgap four xrp copies at 4x current.
xgai VGNA VBP VDD VDD sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.7u pd=16.7u          ; eight xri units
xgar VGNA VGNA ra VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.7u pd=10.7u
xgap VSS VGP ra ra sg13_hv_pmos w=320u l=0.5u ng=32 as=57.8p ad=54.4p ps=352u pd=331u
* The gate capacitance holds VGNA when an idle steering gate is switched onto it from VSS.
xcgna VSS VGNA VSS VSS sg13_hv_nmos w=20u l=20u as=6.8p ad=6.8p ps=40.7u pd=40.7u

* FORCE LOGIC
xfai fab FA VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfaip fab FA VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfbi fbb FB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfbip fbb FB VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* free = neither state forced
xfrna free FA VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfrnb free FB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfrpa frp FA VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfrpb free FB frp VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfri freeb free VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfrip freeb free VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steering gate 1: VGN when free, VGNA in state A, off in state B
xt1n VGN free G1 VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt1p VGN freeb G1 VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1n VGNA FA G1 VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1p VGNA fab G1 VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo1 G1 FB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steering gate 2: VGN when free, VGNA in state B, off in state A
xt2n VGN free G2 VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2p VGN freeb G2 VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2n VGNA FB G2 VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2p VGNA fbb G2 VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo2 G2 FA VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PEDESTALS
* State A: 4 uA drawn from z through steering device 1, and a full unit pushed into zc so
* its dump keeps conducting whatever zc's own error and zc cannot collapse the fold below it.
* The 4 uA window lets the search see the sign of an offset current at XP of up to about
* 4 uA times G2 over Req. With 2 uA one mismatch sample in 20 ended with both codes at 63,
* its XP offset beyond the window. State B swaps the roles. Every pedestal source stays on and is
* steered into the dump node pd while its state is off. Switched off, their drains collapsed
* to a rail, and the charge kicked VBN and VBP, which the filtered core references then took
* several microseconds to forget.
xpza pza VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpza2 pza VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpza3 pza VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpza4 pza VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpzas Z FA pza VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpzad pd fab pza VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpca pca VBP VDD VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xpcas ZC fab pca VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcad pd FA pca VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpzb pzb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpzb2 pzb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpzb3 pzb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpzb4 pzb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpzbs ZC FB pzb VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpzbd pd fbb pzb VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcb pcb VBP VDD VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xpcbs Z fbb pcb VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcbd pd FB pcb VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PEDESTAL REPLICA ON MREF
xpra pra VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpra2 pra VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpra3 pra VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpra4 pra VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpras MREF FA pra VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprad pd fab pra VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprb prb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprb2 prb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprb3 prb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprb4 prb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprbs MREF FB prb VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprbd pd fbb prb VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PEDESTAL DUMP
* held near the resting level of z by a diode fed from one PMOS unit
xpds pd VBP VDD VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xpdd pd pd VSS VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u

* HALF-LSB ROUNDING
* The search ends on the highest code that still reads too low, which leaves up to one LSB
* of one sign. Half an LSB (about 0.12 uA) drawn from the trim node of the forced output
* while CAL is high turns that into rounding to the nearest code. It is off whenever the
* input is connected, forced states included.
xhza hza VBN VSS VSS sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhzac hzac CAL hza VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhzas TRIMZ FA hzac VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhzb hzb VBN VSS VSS sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhzbc hzbc CAL hzb VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhzbs TRIMZC FB hzbc VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE ESTIMATES
cwvbf VBF VSS 20f
cwlpg LPG VSS 20f
.ends

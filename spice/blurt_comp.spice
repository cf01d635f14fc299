* StrongARM comparator with an SR latch that holds the decision between strobes.
.subckt blurt_comp VDD VSS INP INN CLK OUT

* CLOCK FILTER
* The reset devices push their channel charge into p, q, oa and ob in proportion to the CLK edge rate.
* The sub-ns edge from the up shifter put p 0.4 V above VDD, so the gates see CLK through an RC of about 0.7 ns.
xrck CLK ck VSS rppd w=0.5u l=80u b=0                                                    ; about 40 kOhm

* TAIL AND INPUT PAIR
xtail tail ck VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinp p INP tail VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinn q INN tail VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* REGENERATIVE PAIRS
xlna oa ob p VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlnb ob oa q VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlpa oa ob VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlpb ob oa VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET TO VDD WHILE CLK IS LOW
* On reset the losing side rises 3.3 V and its gate step lifted the winning side 88 mV above VDD, because
* the regenerative PMOS that held it was turning off. The equalizer shares that step between oa and ob.
xrsa oa ck VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; least channel charge
xrsb ob ck VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xeq oa ck ob VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; equalizer, same charge into oa and ob
xrsp p ck VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; holds p while the input pair turns on
xrsq q ck VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BUFFERS
* Two inverters keep the state-dependent load of the SR latch away from oa and ob.
* With one, the last decision moved the trip point by 0.2 mV.
xban sa1 oa VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbap sa1 oa VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbbn sb1 ob VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbbp sb1 ob VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcan sa sa1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap sa sa1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbn sb sb1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbp sb sb1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SR LATCH
* With the feedback device off, a set input that falls again on a repeated decision left the stack node
* floating, and the set device pushed it 0.12 V below VSS. A small PMOS on the set input now holds the
* node at VDD whenever the set device is off. It cannot pull OUT down from there, so the logic is unchanged.
xsap OUT sa VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsaq OUT outb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsam OUT outb na VSS sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.12p ad=0.12p ps=1.38u pd=1.38u      ; feedback
xsan na sa VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; set, xsam limits the current anyway
xsak na sa VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; keeper, small gate step on na
xsbp outb sb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbq outb OUT VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbm outb OUT nb VSS sg13_hv_nmos w=0.35u l=0.6u ng=1 as=0.12p ad=0.12p ps=1.38u pd=1.38u
xsbn nb sb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbk nb sb VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NODE CAPACITORS
* 14 to 20 fF against the few fF that each neighbouring gate couples in. With the clock filter they
* about double the supply current at a 10 MHz strobe. Without theirs, na and nb rose 77 mV above VDD
* when the keeper turned off.
xcp p VSS cap_cmim w=3.2u l=3.2u
xcq q VSS cap_cmim w=3.2u l=3.2u
xcoa oa VSS cap_cmim w=3.2u l=3.2u
xcob ob VSS cap_cmim w=3.2u l=3.2u
xcout OUT VSS cap_cmim w=3.6u l=3.6u
xcoutb outb VSS cap_cmim w=3.6u l=3.6u
xcsa sa VSS cap_cmim w=3.6u l=3.6u
xcsb sb VSS cap_cmim w=3.6u l=3.6u
xcna na VSS cap_cmim w=3u l=3u
xcnb nb VSS cap_cmim w=3u l=3u

* WIRE ESTIMATES
cw_ck ck VSS 2f
cw_tail tail VSS 2f
cw_p p VSS 2f
cw_q q VSS 2f
cw_oa oa VSS 3f
cw_ob ob VSS 3f
cw_sa sa VSS 2f
cw_sb sb VSS 2f
cw_sa1 sa1 VSS 1f
cw_sb1 sb1 VSS 1f
cw_outb outb VSS 2f
cw_out OUT VSS 5f

.ends blurt_comp

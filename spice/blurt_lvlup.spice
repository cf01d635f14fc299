* Level shifter from the 1.2 V logic supply up to VDD.
.subckt blurt_lvlup VDDD VDD VSS IN OUT

* INPUT COMPLEMENT AT VDDD
* At ss_cold VDDD is below the sum of the two thresholds, so inb floats for part of every input edge.
* The 200 ps edge of IN then lifted inb 0.22 V above VDDD, so the gates see IN through an RC of about 0.3 ns
* and inb carries its own capacitor.
xrin IN ing VSS rppd w=0.5u l=40u b=0                                                        ; about 20 kOhm
xinn inb ing VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; sinks the pull-down current of na, 1.5u still flips the latch at ss_cold
xinp inb ing VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; only turns xpda off, small to couple little of IN into inb
xcinb inb VSS cap_cmim w=3u l=3u                                                             ; 14 fF

* PULL-DOWNS
* The gates sit at VDDD and IN and inb drive the sources, so no logic edge reaches na or nb through a gate,
* and neither node can fall below the source that pulls it. A chain of VDDD buffers ahead of the sources
* held the rails as well, but the whole circuit then lost its operating point at ss_cold and under mismatch.
* Note that IN carries the pull-down current of nb while the latch flips.
xpda na VDDD inb VSS sg13_hv_nmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    ; with xinn, beats xpua at ss, -40 C and VDDD of 1.08 V
xpdb nb VDDD IN VSS sg13_hv_nmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* CROSS-COUPLED PAIR
* nb rises with IN to about VDDD less a threshold before the latch flips, and the gate of xpua couples that step into na.
xpua na nb VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; weak for the pull-downs, small gate for the coupling
xpub nb na VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT INVERTER
xon OUT na VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; drives 450 fF of switch gates within a few ns
xop OUT na VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE ESTIMATES
cw_ing ing VSS 1f
cw_inb inb VSS 2f
cw_na na VSS 2f
cw_nb nb VSS 2f

.ends blurt_lvlup

* Level shifter from VDD down to the 1.2 V logic supply.
.subckt blurt_lvldn VDDD VSS IN OUT

* FIRST STAGE
* The gate sees the full VDD level, so it takes the 3.3 V lengths. Over most of that swing the stage has
* already switched, and the rest of the edge couples into mid through the gates. A 500 ps edge put mid
* 0.18 V above VDDD and 0.17 V below VSS, so the gates see IN through an RC and mid has its own capacitor.
xrin IN ing VSS rppd w=0.5u l=80u b=0                                                     ; about 40 kOhm
xan mid ing VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; small gate load on the comparator
xap mid ing VDDD VDDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmid mid VSS cap_cmim w=4u l=4u                                                          ; 25 fF

* OUTPUT STAGE
* The fast edge of mid pushed the lightly loaded OUT 0.15 V below VSS, so OUT has its own capacitor too.
xbn OUT mid VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; drives the bridge input of the FSM
xbp OUT mid VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcout OUT VSS cap_cmim w=3u l=3u                                                          ; 14 fF

* WIRE ESTIMATES
cw_ing ing VSS 1f
cw_mid mid VSS 1f

.ends blurt_lvldn

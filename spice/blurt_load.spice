* Output load of the rectifier: RL and CAVG on XP and XN, with the calibration switches.
.subckt blurt_load VSS XP XN VREF LDOFF CRST

* RL ON XP
xrlp XP nsp VSS rppd w=2u l=24.2u b=0                      ; 3.18k less the 70 Ohm switch
xswp nsp LDOFF VREF VREF sg13_hv_pmos w=160u l=0.5u ng=16 as=30.6p ad=27.2p ps=186u pd=165u

* RL ON XN
xrln XN nsn VSS rppd w=2u l=24.2u b=0
xswn nsn VSS VREF VREF sg13_hv_pmos w=160u l=0.5u ng=16 as=30.6p ad=27.2p ps=186u pd=165u   ; always-on dummy

* CAVG
xcp1 XP VSS cap_cmim w=40.77u l=40.77u
xcp2 XP VSS cap_cmim w=40.77u l=40.77u
xcp3 XP VSS cap_cmim w=40.77u l=40.77u
xcp4 XP VSS cap_cmim w=40.77u l=40.77u
xcn1 XN VSS cap_cmim w=40.77u l=40.77u
xcn2 XN VSS cap_cmim w=40.77u l=40.77u
xcn3 XN VSS cap_cmim w=40.77u l=40.77u
xcn4 XN VSS cap_cmim w=40.77u l=40.77u

* RESET SWITCH
* The reset switch is kept small because the charge it releases when CRST falls lands on
* CAVG and reads as an offset of the search. About 1 kOhm still settles XP within 100 ns.
xrst XP CRST VREF VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* WIRE ESTIMATES
cw_nsp nsp VSS 5f
cw_nsn nsn VSS 5f

.ends blurt_load

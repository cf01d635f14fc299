* BLURT rectifier analog top: leaf blocks, trims, level shifters
.subckt blurt_afe VDD VDDD VSS VREF PINP PINN VOUTP VOUTN CAL FA FB LDOFF CRST STRB
+ TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 COMP

* BIAS
xbias VDD VSS vbp vbpc vbn vbnc blurt_bias

* SIGNAL PATH
xinsw VDD VSS PINP PINN inp inn VREF calh blurt_insw
xcore VDD VSS inp inn trz trzc z zc m mref g1 g2 vgn vgp lpg lpu vbf vpc blurt_core
xcaux VDD VSS trz trzc z zc mref fah fbh calh g1 g2 vgn vgp lpg lpu vbf vpc vbp vbpc vbn vbnc
+ blurt_coreaux
xgms VDD VSS m mref VOUTP VOUTN vbp vbpc vbn vbnc blurt_gms
xload VSS VOUTP VOUTN VREF ldoffh crsth blurt_load

* TRIMS
* trim A acts on z, which carries the signal in state A; trim B on zc
xtrima VDD VSS VREF trz tah0 tah1 tah2 tah3 tah4 tah5 vbp vbpc vbn vbnc blurt_trimdac
xtrimb VDD VSS VREF trzc tbh0 tbh1 tbh2 tbh3 tbh4 tbh5 vbp vbpc vbn vbnc blurt_trimdac

* COMPARATOR
xcomp VDD VSS VOUTP VREF strbh comph blurt_comp
xdn VDDD VSS comph COMP blurt_lvldn

* UP SHIFTERS
xucal VDDD VDD VSS CAL calh blurt_lvlup
xufa VDDD VDD VSS FA fah blurt_lvlup
xufb VDDD VDD VSS FB fbh blurt_lvlup
xuld VDDD VDD VSS LDOFF ldoffh blurt_lvlup
xucr VDDD VDD VSS CRST crsth blurt_lvlup
xust VDDD VDD VSS STRB strbh blurt_lvlup
xua0 VDDD VDD VSS TA0 tah0 blurt_lvlup
xua1 VDDD VDD VSS TA1 tah1 blurt_lvlup
xua2 VDDD VDD VSS TA2 tah2 blurt_lvlup
xua3 VDDD VDD VSS TA3 tah3 blurt_lvlup
xua4 VDDD VDD VSS TA4 tah4 blurt_lvlup
xua5 VDDD VDD VSS TA5 tah5 blurt_lvlup
xub0 VDDD VDD VSS TB0 tbh0 blurt_lvlup
xub1 VDDD VDD VSS TB1 tbh1 blurt_lvlup
xub2 VDDD VDD VSS TB2 tbh2 blurt_lvlup
xub3 VDDD VDD VSS TB3 tbh3 blurt_lvlup
xub4 VDDD VDD VSS TB4 tbh4 blurt_lvlup
xub5 VDDD VDD VSS TB5 tbh5 blurt_lvlup

* WIRE ESTIMATES
* bias rails run to every block, the trim lines and level-shifted controls are short
cwvbp vbp VSS 100f
cwvbpc vbpc VSS 100f
cwvbn vbn VSS 100f
cwvbnc vbnc VSS 100f
cwinp inp VSS 30f
cwinn inn VSS 30f
cwtrz trz VSS 20f
cwtrzc trzc VSS 20f
.ends

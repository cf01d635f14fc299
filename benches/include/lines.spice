* Control lines of the power-up decks, rising with VDDD in tramp to the levels that the
* logic holds: in reset (rst=1: CAL, FA, LDOFF and CRST high) or after a calibration (rst=0:
* every forcing line low), with the codes codea and codeb.

.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

vcal cal_s 0 pwl(0 0 {tramp} {vddd*rst})
rcal cal_s cal 50
vfa fa_s 0 pwl(0 0 {tramp} {vddd*rst})
rfa fa_s fa 50
vfb fb_s 0 0
rfb fb_s fb 50
vldoff ldoff_s 0 pwl(0 0 {tramp} {vddd*rst})
rldoff ldoff_s ldoff 50
vcrst crst_s 0 pwl(0 0 {tramp} {vddd*rst})
rcrst crst_s crst 50
vstrb strb_s 0 0
rstrb strb_s strb 50
vta0 ta0_s 0 pwl(0 0 {tramp} {vddd*bit(codea, 0)})
rta0 ta0_s ta0 50
vta1 ta1_s 0 pwl(0 0 {tramp} {vddd*bit(codea, 1)})
rta1 ta1_s ta1 50
vta2 ta2_s 0 pwl(0 0 {tramp} {vddd*bit(codea, 2)})
rta2 ta2_s ta2 50
vta3 ta3_s 0 pwl(0 0 {tramp} {vddd*bit(codea, 3)})
rta3 ta3_s ta3 50
vta4 ta4_s 0 pwl(0 0 {tramp} {vddd*bit(codea, 4)})
rta4 ta4_s ta4 50
vta5 ta5_s 0 pwl(0 0 {tramp} {vddd*bit(codea, 5)})
rta5 ta5_s ta5 50
vtb0 tb0_s 0 pwl(0 0 {tramp} {vddd*bit(codeb, 0)})
rtb0 tb0_s tb0 50
vtb1 tb1_s 0 pwl(0 0 {tramp} {vddd*bit(codeb, 1)})
rtb1 tb1_s tb1 50
vtb2 tb2_s 0 pwl(0 0 {tramp} {vddd*bit(codeb, 2)})
rtb2 tb2_s tb2 50
vtb3 tb3_s 0 pwl(0 0 {tramp} {vddd*bit(codeb, 3)})
rtb3 tb3_s tb3 50
vtb4 tb4_s 0 pwl(0 0 {tramp} {vddd*bit(codeb, 4)})
rtb4 tb4_s tb4 50
vtb5 tb5_s 0 pwl(0 0 {tramp} {vddd*bit(codeb, 5)})
rtb5 tb5_s tb5 50

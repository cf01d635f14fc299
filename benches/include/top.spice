* Input, analog top and output loads of the whole-circuit decks.

.include $ROOT/spice/blurt_afe.spice

* INPUT
* dif is a DC or ramped differential input that the sine sources ride on; a deck may
* drive difsrc, which otherwise sits at 0 V
rdifsrc difsrc 0 1g
edif dif 0 difsrc 0 1
esp spd vrefs dif 0 0.5
esn snd vrefs dif 0 -0.5
vsigp sp spd sin(0 {famp/2} {fsig} {tsig})
vsign sn snd sin(0 {-famp/2} {fsig} {tsig})
rsp sp pinp 500
rsn sn pinn 500
cwpinp pinp 0 50f
cwpinn pinn 0 50f

* ANALOG TOP
xafe vdd vddd 0 vref pinp pinn voutp voutn cal fa fb ldoff crst strb
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 comp blurt_afe

* LOADS
* the outputs drive the monitor's sampling input, about 100 fF
cwvoutp voutp 0 100f
cwvoutn voutn 0 100f
cwcomp comp 0 20f

* gmS output transconductor of the MVDTA rectifier
.subckt blurt_gms VDD VSS M MREF XP XN VBP VBPC VBN VBNC

* LOCAL REFERENCES
* M rests near 1.1 V, so the input pair is PMOS and folds into NMOS sinks, cascoded up to XP and
* XN. The tail, the folds and the output sources are degenerated, and each group mirrors a diode
* of two units with the same drop, through an RC filter like the core's. The fold diode is fed
* from the tail diode and the output diode from the fold diode, so the balance at XP is a ratio
* of local devices. With the bias rails' N/P ratio in it, the offset current at XP exceeded
* the window that the calibration pedestal gives the search.
* The drops grow with the bias current, most at ss, 3.0 V, 105 C with fast rppd. There the first
* sizes left xud 0.15 V below saturation and -5 uA at XP, so every group now runs at a lower
* density and each device keeps at least 0.1 V beyond saturation (core_blk, hr_gms_mv).
xun uns VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
xunc tg0 VBNC uns VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
xtd tg0 tg0 tdr VDD sg13_hv_pmos w=96u l=2u ng=6 as=21.8p ad=16.3p ps=131u pd=98u  ; tail density, a third of the first sizes
xtdr VDD tdr VSS rppd w=2u l=95u b=0
xtf tg VSS tg0 tg0 sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 5 um filters the tail gate better at ss_hot than 10 or 20 um
xctf tg VDD cap_cmim w=60u l=60u

xup sg0 tg0 upr VDD sg13_hv_pmos w=96u l=2u ng=6 as=21.8p ad=16.3p ps=131u pd=98u  ; copy of xtd
xupr VDD upr VSS rppd w=2u l=95u b=0
xsd sg0 sg0 sdr VSS sg13_hv_nmos w=32u l=2u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.7u  ; fold density, a quarter of the first sizes
xsdr sdr VSS VSS rppd w=2u l=180u b=0
xsf sg VDD sg0 VSS sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 20 um, because the lower sg0 turns the pass device harder on
xcsf sg VSS cap_cmim w=60u l=60u

xud og0 sg0 udr VSS sg13_hv_nmos w=32u l=2u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.7u  ; copy of xsd, lower vdss for its margin
xudr udr VSS VSS rppd w=2u l=180u b=0
xod og0 og0 odr VDD sg13_hv_pmos w=128u l=2u ng=8 as=27.2p ad=21.8p ps=163u pd=131u  ; a quarter of the first density, lifts og0 above xud
xodr VDD odr VSS rppd w=2u l=225u b=0
xof og VSS og0 og0 sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcof og VDD cap_cmim w=60u l=60u

* FOLD CASCODE GATE
* two diode drops, which hold the fold nodes near 1.2 V
xkcs kc VBP VDD VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xkcd kc kc kcm VSS sg13_hv_nmos w=12u l=2u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u  ; sets f1 and f2 between the folds' and the cascodes' margins
xkcd2 kcm kcm VSS VSS sg13_hv_nmos w=4u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* TAIL
xtp pt tg tpr VDD sg13_hv_pmos w=864u l=2u ng=54 as=152p ad=147p ps=915u pd=882u  ; nine copies of xtd
xtpr VDD tpr VSS rppd w=2u l=10.5556u b=0

* INPUT PAIR, DEGENERATED
* 90 uA each; 0.3 V at M moves 45 uA, so the pair stays within a few percent of linear
xrs1 pt s1 VDD rppd w=2u l=7u b=0
xrs2 pt s2 VDD rppd w=2u l=7u b=0
xp1 f1 M s1 s1 sg13_hv_pmos w=100u l=1u ng=8 as=21.2p ad=17p ps=128u pd=103u
xp2 f2 MREF s2 s2 sg13_hv_pmos w=100u l=1u ng=8 as=21.2p ad=17p ps=128u pd=103u

* FOLDS
xf1 f1 sg f1r VSS sg13_hv_nmos w=288u l=2u ng=72 as=50.3p ad=49p ps=321u pd=312u  ; nine copies of xsd
xf1r f1r VSS VSS rppd w=2u l=20u b=0
xf2 f2 sg f2r VSS sg13_hv_nmos w=288u l=2u ng=72 as=50.3p ad=49p ps=321u pd=312u  ; nine copies of xsd
xf2r f2r VSS VSS rppd w=2u l=20u b=0
xk1 XP kc f1 VSS sg13_hv_nmos w=144u l=1u ng=36 as=25.8p ad=24.5p ps=165u pd=156u  ; half the first density
xk2 XN kc f2 VSS sg13_hv_nmos w=144u l=1u ng=36 as=25.8p ad=24.5p ps=165u pd=156u  ; half the first density

* OUTPUT SOURCES
xop XP og opr VDD sg13_hv_pmos w=576u l=2u ng=36 as=103p ad=97.9p ps=621u pd=588u  ; 4.5 copies of xod
xopr VDD opr VSS rppd w=2u l=50u b=0
xon XN og onr VDD sg13_hv_pmos w=576u l=2u ng=36 as=103p ad=97.9p ps=621u pd=588u  ; 4.5 copies of xod
xonr VDD onr VSS rppd w=2u l=50u b=0

* WIRE ESTIMATES
cwxp XP VSS 30f
cwxn XN VSS 30f
cwps pt VSS 10f
.ends

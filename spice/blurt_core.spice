* gmF transconductor, common-gate steering and Req of the MVDTA rectifier
.subckt blurt_core VDD VSS INP INN TRIMZ TRIMZC FA FB CAL M MREF VBP VBPC VBN VBNC

* LOCAL MIRROR REFERENCES
* Every large current source here mirrors a local diode through an RC filter of about 4 us.
* Unfiltered, the beta multiplier's noise reached z through the tenfold mirrors at about
* 140 nV/rtHz input-referred. The filters must settle before calibration starts, which sets
* the minimum reset time after power-up. The degenerated sources mirror lpg, a one-unit PMOS
* diode with ten times their resistance, and vbl copies lpg into an NMOS diode of the sinks'
* own size, so the bias core's single reference devices do not set the N/P current ratio.
xlu lus VBN VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xluc lpg0 VBNC lus VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlud lpg0 lpg0 lur VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xlur VDD lur VSS rppd w=2u l=380u b=0
xlpf lpg VSS lpg0 lpg0 sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclpf lpg VDD cap_cmim w=60u l=60u

xlp vbl lpg lpr VDD sg13_hv_pmos w=160u l=2u ng=10 as=32.6p ad=27.2p ps=196u pd=163u
xlpr VDD lpr VSS rppd w=2u l=38u b=0
xln vbl vbl lnr VSS sg13_hv_nmos w=200u l=10u ng=10 as=40.8p ad=34p ps=244u pd=203u
xlnr lnr VSS VSS rppd w=2u l=8u b=0
xlnf vbf VDD vbl VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT TAILS
xtn ns vbf tnr VSS sg13_hv_nmos w=200u l=10u ng=10 as=40.8p ad=34p ps=244u pd=203u
xtnr tnr VSS VSS rppd w=2u l=8u b=0
* The PMOS tail has no room for degeneration at 3.0 V, so it takes a filtered copy of VBP.
xtp ps lpu VDD VDD sg13_hv_pmos w=160u l=2u ng=10 as=32.6p ad=27.2p ps=196u pd=163u
xlpuf lpu VSS VBP VBP sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclpu lpu VDD cap_cmim w=60u l=60u

* INPUT PAIRS
* L of 2 um as in the bias unit, so gmF follows its constant gm
xn1 bzc INP ns VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u
xn2 bz INN ns VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u
xp1 TRIMZC INP ps ps sg13_hv_pmos w=64u l=2u ng=4 as=16.3p ad=10.9p ps=98u pd=65.4u
xp2 TRIMZ INN ps ps sg13_hv_pmos w=64u l=2u ng=4 as=16.3p ad=10.9p ps=98u pd=65.4u

* FOLD SOURCES
xfpz bz lpg fzr VDD sg13_hv_pmos w=160u l=2u ng=10 as=32.6p ad=27.2p ps=196u pd=163u
xfpzr VDD fzr VSS rppd w=2u l=38u b=0
xfpzc bzc lpg fzcr VDD sg13_hv_pmos w=160u l=2u ng=10 as=32.6p ad=27.2p ps=196u pd=163u
xfpzcr VDD fzcr VSS rppd w=2u l=38u b=0

* OUTPUT CASCODES
* Both halves reach z from above: the NMOS pair through its fold, the PMOS pair directly.
xcpz z vpc bz bz sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
xcpzc zc vpc bzc bzc sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
xcqz z vpc TRIMZ TRIMZ sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
xcqzc zc vpc TRIMZC TRIMZC sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u

* OUTPUT SINKS
* Long and degenerated for output resistance and low noise within the 0.5 V that z leaves them.
xsz z vbf szr VSS sg13_hv_nmos w=200u l=10u ng=10 as=40.8p ad=34p ps=244u pd=203u
xszr szr VSS VSS rppd w=2u l=8u b=0
xszc zc vbf szcr VSS sg13_hv_nmos w=200u l=10u ng=10 as=40.8p ad=34p ps=244u pd=203u
xszcr szcr VSS VSS rppd w=2u l=8u b=0

* CASCODE GATE
* one weakly inverted NMOS gate drop, which puts bz and TRIMZ a PMOS gate drop above it
xvpcs vpc VBP VDD VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xvpcd vpc vpc VSS VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u

* STEERING AND DUMPS
xs1 M g1 z VSS sg13_hv_nmos w=40u l=0.6u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.7u
xs2 M g2 zc VSS sg13_hv_nmos w=40u l=0.6u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.7u
xd1 VSS vgp z z sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
xd2 VSS vgp zc zc sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u

* STEERING GATE REPLICA
* A steering and a dump device of four times the size in series at 76 nA put the gates at the
* edge of conduction. The dump gate follows MREF down by one NMOS gate drop, so z rests a
* fixed step below M at every corner.
xri vgn VBP VDD VDD sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn vgn vgn r VSS sg13_hv_nmos w=160u l=0.6u ng=32 as=28.9p ad=27.2p ps=182u pd=171u
xrp VSS vgp r r sg13_hv_pmos w=80u l=0.5u ng=8 as=17p ad=13.6p ps=103u pd=82.7u
xgf VDD MREF vgp VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xgs vgp VBN VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FORCE LOGIC
xfai fab FA VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfaip fab FA VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfbi fbb FB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfbip fbb FB VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steering gate 1 follows vgn unless FB forces state B
xt1n vgn fbb g1 VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt1p vgn FB g1 VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo1 g1 FB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2n vgn fab g2 VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2p vgn FA g2 VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo2 g2 FA VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PEDESTALS
xpza pza VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpza2 pza VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpzas z FA pza VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpca pca VBP VDD VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xpcas zc fab pca VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpzb pzb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpzb2 pzb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpzbs zc FB pzb VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcb pcb VBP VDD VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xpcbs z fbb pcb VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HALF-LSB ROUNDING
xhza hza VBN VSS VSS sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhzac hzac CAL hza VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhzas TRIMZ FA hzac VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhzb hzb VBN VSS VSS sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhzbc hzbc CAL hzb VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhzbs TRIMZC FB hzbc VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REQ
* Diode xr2 and follower xr1 cancel each other's square law, so Req holds over the 0.3 V swing
* of M. Both run near the input pairs' current density, so G1 = gmF*Req tracks over the corners.
xip M lpg ips VDD sg13_hv_pmos w=32u l=2u ng=2 as=10.9p ad=5.44p ps=65.4u pd=32.7u     ; 2 units
xips VDD ips VSS rppd w=2u l=190u b=0
xr2 M M VSS VSS sg13_hv_nmos w=10u l=4u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
xr1 VDD vc M VSS sg13_hv_nmos w=6.5u l=4u ng=2 as=2.21p ad=1.1p ps=14.4u pd=7.18u

* MREF REPLICA
* A full-scale copy of Req, fed by one PMOS unit directly and one through the follower-gate
* diode, so MREF sees PMOS units alone, as M does.
xim MREF lpg ims VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xims VDD ims VSS rppd w=2u l=380u b=0
xr2r MREF MREF VSS VSS sg13_hv_nmos w=10u l=4u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
xr1r VDD vc MREF VSS sg13_hv_nmos w=6.5u l=4u ng=2 as=2.21p ad=1.1p ps=14.4u pd=7.18u
xvci vc lpu VDD VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xvcd vc vc MREF VSS sg13_hv_nmos w=6.5u l=4u ng=2 as=2.21p ad=1.1p ps=14.4u pd=7.18u
xpra pra VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpra2 pra VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpras MREF FA pra VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprb prb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprb2 prb VBN VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprbs MREF FB prb VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE ESTIMATES
cwz z VSS 20f
cwzc zc VSS 20f
cwm M VSS 30f
cwmr MREF VSS 20f
.ends

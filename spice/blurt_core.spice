* gmF transconductor, common-gate steering and Req of the MVDTA rectifier
.subckt blurt_core VDD VSS INP INN TRIMZ TRIMZC Z ZC M MREF G1 G2 VGN VGP LPG LPU VBF VPC

* INPUT TAILS
xtn ns VBF tnr VSS sg13_hv_nmos w=400u l=5u ng=20 as=74.8p ad=68p ps=448u pd=407u
xtnr tnr VSS VSS rppd w=2u l=8u b=0
xtp ps LPU VDD VDD sg13_hv_pmos w=160u l=2u ng=10 as=32.6p ad=27.2p ps=196u pd=163u

* INPUT PAIRS
* L of 2 um as in the bias unit, so gmF follows its constant gm
xn1 bzc INP ns VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u
xn2 bz INN ns VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u
xp1 TRIMZC INP ps ps sg13_hv_pmos w=64u l=2u ng=4 as=16.3p ad=10.9p ps=98u pd=65.4u
xp2 TRIMZ INN ps ps sg13_hv_pmos w=64u l=2u ng=4 as=16.3p ad=10.9p ps=98u pd=65.4u

* FOLD SOURCES
xfpz bz LPG fzr VDD sg13_hv_pmos w=160u l=2u ng=10 as=32.6p ad=27.2p ps=196u pd=163u
xfpzr VDD fzr VSS rppd w=2u l=38u b=0
xfpzc bzc LPG fzcr VDD sg13_hv_pmos w=160u l=2u ng=10 as=32.6p ad=27.2p ps=196u pd=163u
xfpzcr VDD fzcr VSS rppd w=2u l=38u b=0

* OUTPUT CASCODES
* Both halves reach z from above: the NMOS pair through its fold, the PMOS pair directly.
xcpz Z VPC bz bz sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
xcpzc ZC VPC bzc bzc sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
xcqz Z VPC TRIMZ TRIMZ sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
xcqzc ZC VPC TRIMZC TRIMZC sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u

* OUTPUT SINKS
* Degenerated for low noise. W/L of 80 keeps them saturated at the 200 mV peak at ss, 105 C,
* where z falls to about 0.45 V; at 200u/10u they lost 9% of the signal there.
xsz Z VBF szr VSS sg13_hv_nmos w=400u l=5u ng=20 as=74.8p ad=68p ps=448u pd=407u
xszr szr VSS VSS rppd w=2u l=8u b=0
xszc ZC VBF szcr VSS sg13_hv_nmos w=400u l=5u ng=20 as=74.8p ad=68p ps=448u pd=407u
xszcr szcr VSS VSS rppd w=2u l=8u b=0

* STEERING AND DUMPS
xs1 M G1 Z VSS sg13_hv_nmos w=40u l=0.6u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.7u
xs2 M G2 ZC VSS sg13_hv_nmos w=40u l=0.6u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.7u
xd1 VSS VGP Z Z sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
xd2 VSS VGP ZC ZC sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u

* STEERING GATE REPLICA
* A steering and a dump device of four times the size in series at 76 nA put the gates at the
* edge of conduction, so each output rests with about 19 nA through both of its devices.
xrn VGN VGN r VSS sg13_hv_nmos w=160u l=0.6u ng=32 as=28.9p ad=27.2p ps=182u pd=171u
xrp VSS VGP r r sg13_hv_pmos w=80u l=0.5u ng=8 as=17p ad=13.6p ps=103u pd=82.7u

* REQ
* Diode xr2 and follower xr1 cancel each other's square law, so Req holds over the 0.3 V swing
* of M. xr2 runs at four times the NMOS pair's current density to hold M up. At the pairs' own
* density, with rppd to hold M, G1 spread further over the corners.
xip M LPG ips VDD sg13_hv_pmos w=32u l=2u ng=2 as=10.9p ad=5.44p ps=65.4u pd=32.7u     ; 2 units
xips VDD ips VSS rppd w=2u l=190u b=0
xr2 M M VSS VSS sg13_hv_nmos w=10u l=4u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
xr1 VDD vc M VSS sg13_hv_nmos w=6.3u l=4u ng=2 as=2.14p ad=1.07p ps=14u pd=6.98u

* MREF REPLICA
* A full-scale copy of Req, fed by one PMOS unit directly and one through the follower-gate
* diode, so MREF sees PMOS units alone, as M does.
xim MREF LPG ims VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xims VDD ims VSS rppd w=2u l=380u b=0
xr2r MREF MREF VSS VSS sg13_hv_nmos w=10u l=4u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
xr1r VDD vc MREF VSS sg13_hv_nmos w=6.3u l=4u ng=2 as=2.14p ad=1.07p ps=14u pd=6.98u
xvci vc LPU VDD VDD sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xvcd vc vc MREF VSS sg13_hv_nmos w=6.3u l=4u ng=2 as=2.14p ad=1.07p ps=14u pd=6.98u
.ends

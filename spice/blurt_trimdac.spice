* Six-bit bipolar trim current DAC with a gmF-replica LSB.

.subckt blurt_trimdac VDD VSS VREF TRIM T0 T1 T2 T3 T4 T5 VBP VBPC VBN VBNC

* VREF DIVIDER
* Rb is 25 segments of 20 kOhm. Ra sets the LSB, which is VREF * Ra / (Ra + Rb) / 64
* referred to the input. Its length puts the largest step (ff_cold) and the range (ss_cold)
* of the trim rows just inside their limits, about 0.794 mV at the centre of the range.
xra VREF VA VSS rppd w=1u l=60.945u b=0
xrb1 VA nd1 VSS rppd w=1u l=77u b=0
xrb2 nd1 nd2 VSS rppd w=1u l=77u b=0
xrb3 nd2 nd3 VSS rppd w=1u l=77u b=0
xrb4 nd3 nd4 VSS rppd w=1u l=77u b=0
xrb5 nd4 nd5 VSS rppd w=1u l=77u b=0
xrb6 nd5 nd6 VSS rppd w=1u l=77u b=0
xrb7 nd6 nd7 VSS rppd w=1u l=77u b=0
xrb8 nd7 nd8 VSS rppd w=1u l=77u b=0
xrb9 nd8 nd9 VSS rppd w=1u l=77u b=0
xrb10 nd9 nd10 VSS rppd w=1u l=77u b=0
xrb11 nd10 nd11 VSS rppd w=1u l=77u b=0
xrb12 nd11 nd12 VSS rppd w=1u l=77u b=0
xrb13 nd12 nd13 VSS rppd w=1u l=77u b=0
xrb14 nd13 nd14 VSS rppd w=1u l=77u b=0
xrb15 nd14 nd15 VSS rppd w=1u l=77u b=0
xrb16 nd15 nd16 VSS rppd w=1u l=77u b=0
xrb17 nd16 nd17 VSS rppd w=1u l=77u b=0
xrb18 nd17 nd18 VSS rppd w=1u l=77u b=0
xrb19 nd18 nd19 VSS rppd w=1u l=77u b=0
xrb20 nd19 nd20 VSS rppd w=1u l=77u b=0
xrb21 nd20 nd21 VSS rppd w=1u l=77u b=0
xrb22 nd21 nd22 VSS rppd w=1u l=77u b=0
xrb23 nd22 nd23 VSS rppd w=1u l=77u b=0
xrb24 nd23 nd24 VSS rppd w=1u l=77u b=0
xrb25 nd24 VSS VSS rppd w=1u l=77u b=0

* gmF REPLICA, NMOS HALF
* One 6.4 um finger a side at 10 uA, the current density of blurt_core xn1/xn2 (8 um fingers at
* 12.5 uA). The tail is two whole bias units under unit cascodes, because an uncascoded tail
* drifted by 1.7% against the core's NMOS tail over the corners.
xmna nna VREF ncs VSS sg13_hv_nmos w=6.4u l=2u ng=1 as=2.18p ad=2.18p ps=13.5u pd=13.5u
xmnb nnb VA ncs VSS sg13_hv_nmos w=6.4u l=2u ng=1 as=2.18p ad=2.18p ps=13.5u pd=13.5u
xmnt nts VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u          ; two sink units
xmntc ncs VBNC nts VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* gmF REPLICA, PMOS HALF
* One 8 um finger a side at 6.25 uA, the density of blurt_core xp1/xp2 (16 um fingers at 12.5 uA).
xmpa dpa VREF pcs pcs sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpb db VA pcs pcs sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpt pcs VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u          ; 1.25 source units

* PAIR CASCODES
* A drain offset between the two sides of the NMOS pair shows up in its difference current,
* so each pair drain sits under a wide cascode, which holds the two sides within a few mV.
xmnac dna VDD nna VSS sg13_hv_nmos w=64u l=1u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u
xmnbc dnb VDD nnb VSS sg13_hv_nmos w=64u l=1u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u

* NMOS HALF LOAD
* A cascoded PMOS mirror returns xmnb's current to dna, so dna draws the pair's difference from
* the xmdn diode. xmdh passes 5/8 of it to db, which weighs the NMOS half (1/5 of a core device)
* like the PMOS half (1/8).
xmlnb nlnb dnb VDD VDD sg13_hv_pmos w=64u l=2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
xmlnbc dnb VBPC nlnb VDD sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xmlna nlna dnb VDD VDD sg13_hv_pmos w=64u l=2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
xmlnac dna VBPC nlna VDD sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xmdn ndn dna VDD VDD sg13_hv_pmos w=64u l=2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u          ; eight fingers
xmdnc dna VBPC ndn VDD sg13_hv_pmos w=64u l=1u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
xmdh ndh dna VDD VDD sg13_hv_pmos w=40u l=2u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u           ; five fingers
xmdhc db VBPC ndh VDD sg13_hv_pmos w=40u l=1u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u

* PMOS HALF LOAD
* 24 units of the LSB reference's own size, so dpa rests within 50 mV of db.
xmla nlas dpa VSS VSS sg13_hv_nmos w=48u l=20u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u
xmlac dpa VBNC nlas VSS sg13_hv_nmos w=2.25u l=1u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
xmlb nlbs dpa VSS VSS sg13_hv_nmos w=48u l=20u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u
xmlbc db VBNC nlbs VSS sg13_hv_nmos w=2.25u l=1u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u

* LSB REFERENCE, 16 LSB
* Sinks (gm_n + gm_p) * vd / 8 from db.
xmr nrs db VSS VSS sg13_hv_nmos w=32u l=20u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u        ; 16 LSB units
xmrc db VBNC nrs VSS sg13_hv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u        ; unit cascode density

* PMOS REFERENCE, 8 LSB
xmcv ncvs db VSS VSS sg13_hv_nmos w=16u l=20u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u          ; 8 LSB units
xmcvc dp VBNC ncvs VSS sg13_hv_nmos w=0.75u l=1u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmd1 nd1s dp VDD VDD sg13_hv_pmos w=16u l=8u ng=16 as=3.34p ad=3.04p ps=24.7u pd=22.1u        ; 16 half-LSB units
xmd1c dp VBPC nd1s VDD sg13_hv_pmos w=3u l=1u ng=8 as=0.682p ad=0.57p ps=7.39u pd=6.04u ; unit cascode density in 0.375 um fingers
* The bit sources copy the noise of dp into TRIM in proportion to the code, and at code 63 it
* took the input noise at ss_hot above 30 nV/rtHz. About 10 pF of gate filters it at 1 MHz.
xcdp VDD dp VDD VDD sg13_hv_pmos w=280u l=10u ng=14 as=49.6p ad=47.6p ps=570u pd=529u

* FIXED SINK, 31.5 LSB FROM TRIM
* TRIM rests at 1.6 to 1.8 V, so the sink sits under a cascode to hold it at the reference's
* drain level. Without it the sink ran 0.8% above 31.5 LSB.
xmfx nfx db VSS VSS sg13_hv_nmos w=62u l=20u ng=31 as=12.1p ad=12.1p ps=76.1u pd=76.1u       ; 31 LSB units
xmfh1 nfx db nfh VSS sg13_hv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; two units in series, half LSB
xmfh2 nfh db VSS VSS sg13_hv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfc TRIM VBNC nfx VSS sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        ; unit cascode density

* STEERED SOURCE ARRAY
* A bit sends 2^k LSB into TRIM while Tk is high and into VSS while it is low,
* so the output is (code - 31.5) LSB. The sources never switch off and their
* cascodes take the swing of the steering node, which leaves dp undisturbed.
* Steered NMOS sinks would need a dump node near TRIM fed from VDD, which with
* the fixed source draws up to 94.5 LSB of supply against 63 LSB here.
* The steering switches are PMOS because TRIM sits too high for an NMOS pass
* device at 3.0 V. NMOS switches cut the upper codes off at ss_cold.
xmp0 np0 dp VDD VDD sg13_hv_pmos w=2u l=8u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u          ; half-LSB units
xmp1 np1 dp VDD VDD sg13_hv_pmos w=4u l=8u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmp2 np2 dp VDD VDD sg13_hv_pmos w=8u l=8u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u
xmp3 np3 dp VDD VDD sg13_hv_pmos w=16u l=8u ng=16 as=3.34p ad=3.04p ps=24.7u pd=22.1u
xmp4 np4 dp VDD VDD sg13_hv_pmos w=32u l=8u ng=32 as=6.38p ad=6.08p ps=46.8u pd=44.2u
xmp5 np5 dp VDD VDD sg13_hv_pmos w=64u l=8u ng=64 as=12.5p ad=12.2p ps=90.9u pd=88.3u
xmc0 nc0 VBPC np0 VDD sg13_hv_pmos w=0.375u l=1u ng=1 as=0.128p ad=0.128p ps=1.43u pd=1.43u ; as xmd1c
xmc1 nc1 VBPC np1 VDD sg13_hv_pmos w=0.75u l=1u ng=2 as=0.255p ad=0.143p ps=2.86u pd=1.51u
xmc2 nc2 VBPC np2 VDD sg13_hv_pmos w=1.5u l=1u ng=4 as=0.398p ad=0.285p ps=4.37u pd=3.02u
xmc3 nc3 VBPC np3 VDD sg13_hv_pmos w=3u l=1u ng=8 as=0.682p ad=0.57p ps=7.39u pd=6.04u
xmc4 nc4 VBPC np4 VDD sg13_hv_pmos w=6u l=1u ng=16 as=1.25p ad=1.14p ps=13.4u pd=12.1u
xmc5 nc5 VBPC np5 VDD sg13_hv_pmos w=12u l=1u ng=32 as=2.39p ad=2.28p ps=25.5u pd=24.2u
xms0 TRIM t0n nc0 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1 TRIM t1n nc1 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2 TRIM t2n nc2 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3 TRIM t3n nc3 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms4 TRIM t4n nc4 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms5 TRIM t5n nc5 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsd0 VSS T0 nc0 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsd1 VSS T1 nc1 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsd2 VSS T2 nc2 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsd3 VSS T3 nc3 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsd4 VSS T4 nc4 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsd5 VSS T5 nc5 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BIT INVERTERS
xip0 t0n T0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin0 t0n T0 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip1 t1n T1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin1 t1n T1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip2 t2n T2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 t2n T2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip3 t3n T3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin3 t3n T3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip4 t4n T4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin4 t4n T4 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip5 t5n T5 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin5 t5n T5 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE ESTIMATES
cw_va VA VSS 10f
cw_ncs ncs VSS 3f
cw_nts nts VSS 3f
cw_pcs pcs VSS 3f
cw_dna dna VSS 5f
cw_dnb dnb VSS 5f
cw_nna nna VSS 3f
cw_nnb nnb VSS 3f
cw_dpa dpa VSS 3f
cw_db db VSS 20f
cw_dp dp VSS 20f
cw_trim TRIM VSS 20f
.ends blurt_trimdac

* Common-centroid NMOS pair with a PMOS mirror load, the layout test cell of the Magic flow
.subckt ccpair VDD VSS INP INN OUT TAIL

* INPUT PAIR
* two units of two 2 um fingers each side, drawn A B B A between dummies
xa1 mir INP TAIL VSS sg13_hv_nmos w=4u l=1u ng=2 as=0.68p ad=0.76p ps=4.68u pd=8.76u
xa2 mir INP TAIL VSS sg13_hv_nmos w=4u l=1u ng=2 as=0.68p ad=0.76p ps=4.68u pd=8.76u
xb1 OUT INN TAIL VSS sg13_hv_nmos w=4u l=1u ng=2 as=0.68p ad=0.76p ps=4.68u pd=8.76u
xb2 OUT INN TAIL VSS sg13_hv_nmos w=4u l=1u ng=2 as=0.68p ad=0.76p ps=4.68u pd=8.76u

* MIRROR
xpd mir mir VDD VDD sg13_hv_pmos w=8u l=1u ng=2 as=1.36p ad=1.52p ps=8.68u pd=16.76u
xpo OUT mir VDD VDD sg13_hv_pmos w=8u l=1u ng=2 as=1.36p ad=1.52p ps=8.68u pd=16.76u
.ends

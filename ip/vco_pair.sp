.subckt vco_pair tankp tankn common vss
* CROSS-COUPLED PAIR
* Each device is split in two halves, placed ABBA about the centre of the pair.
XMpa tankp tankn common vss sg13_lv_nmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ half of 160 um, moderate inversion for gm near 19 mS a side at ss_hot
XMpb tankp tankn common vss sg13_lv_nmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ other half
XMna tankn tankp common vss sg13_lv_nmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ mirror of XMpa
XMnb tankn tankp common vss sg13_lv_nmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ mirror of XMpb
.ends vco_pair

.subckt vco_pair tankp tankn common vss
* CROSS-COUPLED PAIR
* Each device is split in two halves, placed ABBA about the centre of the pair.
XMpa tankp tankn common vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ half of 64 um, 2 mA each at balance, L for flicker corner
XMpb tankp tankn common vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ other half
XMna tankn tankp common vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ mirror of XMpa
XMnb tankn tankp common vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ mirror of XMpb

* WIRE LOADS
XCWp tankp vss cparasitic c=8f $ drain and cross-over routing, estimated
XCWn tankn vss cparasitic c=8f $ same as tankp
XCWc common vss cparasitic c=10f $ source strap to the tail inductor, estimated
.ends vco_pair

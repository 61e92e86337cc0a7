.subckt vco_buffer vdd vss nbias tankp tankn outp outn

* FOLLOWERS
* The source takes the shared diffusion because it is the output node.
XMfollowp vdd tankp outp vss sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u $ low overdrive at 0.4 mA, 13 fF differential input
XMfollown vdd tankn outn vss sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u $ low overdrive at 0.4 mA, 13 fF differential input

* SINKS
* Degeneration keeps the mirror close, because sink and XMnbias differ by up to 0.3 V in Vds over the corners.
XMsinkp outp nbias sinksourcep vss sg13_lv_nmos w=143u l=0.13u ng=26 as=28.82p ad=27.17p ps=164.5u pd=152.9u $ x13 of the nbias diode, wider adds output load
XMsinkn outn nbias sinksourcen vss sg13_lv_nmos w=143u l=0.13u ng=26 as=28.82p ad=27.17p ps=164.5u pd=152.9u $ x13 of the nbias diode, wider adds output load
XRsinkp sinksourcep vss vss rppd w=13u l=10u b=0 $ 1/13 of the nbias resistor, 77 mV, short for headroom at sf hot and 1.08 V
XRsinkn sinksourcen vss vss rppd w=13u l=10u b=0 $ mirror of XRsinkp

* WIRE LOADS
XCwiretankp tankp vss cparasitic c=3f $ estimate, tap from the core
XCwiretankn tankn vss cparasitic c=3f $ estimate, tap from the core
XCwireoutp outp vss cparasitic c=5f $ estimate, route to the divider
XCwireoutn outn vss cparasitic c=5f $ estimate, route to the divider
.ends vco_buffer

.subckt vco_macro vdd vss en ibias vctrl b2 b1 b0 outp outn tankp tankn tail common
Xbias vdd vss en ibias nbias tail vco_bias
Xfilter tail common vss vco_tailfilter
Xcore vdd vss tankp tankn common vctrl b2 b1 b0 vco_core
Xbuffer vdd vss nbias tankp tankn outp outn vco_buffer

* WIRE LOADS
XCWt tail vss cparasitic c=15f $ tail route to the filter, estimated
XCWb nbias vss cparasitic c=10f $ nbias route to the buffer, estimated
.ends vco_macro

.subckt vco_tailfilter tail common vss
* BYPASS
XCb1 tail vss cap_cmim w=45u l=45u $ 3 pF, three give 9.1 pF, about 4 ohm at 2f0
XCb2 tail vss cap_cmim w=45u l=45u $ second third of the bypass
XCb3 tail vss cap_cmim w=45u l=45u $ last third of the bypass

* COMMON NODE
* The tail inductor between tail and common is placed beside the tank's, outside this block.
XCc common vss cap_cmim w=5u l=5u $ trims common towards 0.35 pF
.ends vco_tailfilter

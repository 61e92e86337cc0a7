.subckt vco_core vdd vss tankp tankn common vctrl b2 b1 b0
Xpair tankp tankn common vss vco_pair
Xtank vdd vss tankp tankn vctrl b2 b1 b0 vco_tank
.ends vco_core

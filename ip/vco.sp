.include vco_macro.sp

.subckt vco vdd vss en ibias vctrl b2 b1 b0 outp outn
Xmacro vdd vss en ibias vctrl b2 b1 b0 outp outn tankp tankn tail common vco_macro

* INDUCTORS
Xltank tankp tankn vdd ind_tank
Xltail tail common ind_tail l=3n $ resonates the common node near 2f0
.ends vco

* brisktank bank unit: on-resistance of the switch and small-signal resistance of the plate pull-up
* corner.inc, written beside the run, holds the corner's .lib line, vdd and .temp.
.include corner.inc

* SWITCH ON
* Gate at vdd, plates at vss as the pull-downs hold them, 10 mV across.
vgate gate 0 {vdd}
vplate xp 0 0
vacross xn 0 10m
XMs xp gate xn 0 sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u $ XMs of vco_bank_unit

* PULL-UP OF AN OFF PLATE
* Gate at vss, source on vbias (0.68 vdd), body on vdd, the plate 10 mV under vbias.
vsupply vdd 0 {vdd}
vbias vbias 0 {0.68 * vdd}
vplateup plate 0 {0.68 * vdd - 10m}
XMup plate 0 vbias vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ XMup of vco_bank_unit

.control
op
let switch_ohm = 10m / abs(i(vacross))
let pullup_mohm = 10m / abs(i(vplateup)) / 1e6
print switch_ohm pullup_mohm
.endc
.end

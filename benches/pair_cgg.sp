* brisktank pair half: gate capacitance of one multi-finger instance against the extracted single fingers
.lib cornerMOSlv.lib mos_tt
.param vgs=0.54 vds=1.2

* 16 single fingers as the extraction writes them, with the kit's pre_layout switch as a parameter
.subckt fingers d g layout=0
X1 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout} $ one extracted finger, 5 um of the 80 um half
X2 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X3 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X4 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X5 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X6 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X7 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X8 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X9 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X10 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X11 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X12 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X13 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X14 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X15 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
X16 d g 0 0 sg13_lv_nmos w=5u l=0.2u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout={layout}
.ends fingers

* FOUR FORMS OF ONE HALF
* schematic: one instance, the kit's default pre_layout=1
vgs g_schematic 0 dc {vgs} ac 1
vds d_schematic 0 {vds}
Xschematic d_schematic g_schematic 0 0 sg13_lv_nmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ XMpa of vco_pair as drawn in the schematic

* extracted: 16 fingers, pre_layout=0
vge g_extracted 0 dc {vgs} ac 1
vde d_extracted 0 {vds}
Xextracted d_extracted g_extracted fingers layout=0

* extracted fingers with pre_layout=1
vgp g_prelayout 0 dc {vgs} ac 1
vdp d_prelayout 0 {vds}
Xprelayout d_prelayout g_prelayout fingers layout=1

* one merged instance that keeps the extraction's pre_layout=0
vgm g_merged 0 dc {vgs} ac 1
vdm d_merged 0 {vds}
Xmerged d_merged g_merged 0 0 sg13_lv_nmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u pre_layout=0 $ the same half with the extraction's switch

.control
ac lin 1 1g 1g
* a capacitor draws current that leads the gate voltage, which the source reports with a negative sign
let schematic_ff = -imag(i(vgs)) / (2 * pi * 1e9) * 1e15
let extracted_ff = -imag(i(vge)) / (2 * pi * 1e9) * 1e15
let prelayout_ff = -imag(i(vgp)) / (2 * pi * 1e9) * 1e15
let merged_ff = -imag(i(vgm)) / (2 * pi * 1e9) * 1e15
print schematic_ff extracted_ff prelayout_ff merged_ff
.endc
.end

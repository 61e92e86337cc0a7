.subckt vco_bias vdd vss en ibias nbias tail

* REFERENCE
XMref refmid ibias refsource vss sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u $ two tail fingers at 50 uA, always on
XMrefcas ibias vcas refmid vss sg13_lv_nmos w=7.5u l=0.2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ one cascode finger, so refmid copies the tail's Vds
XMreplica refsource vdd vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ two switch fingers, same drop as XMswitch

* CASCODE BIAS
* Always on, so the cascode gate is charged before en rises.
XMcasleg pcas ibias vss vss sg13_lv_nmos w=7.5u l=0.3u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ one tail finger, 25 uA
XMcasp pcas pcas vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ long channel, as XMpdiode
XMcaspo vcas pcas vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ same as XMcasp
XMvb vcas vcas vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ narrow, so vcas sits near 0.2 V above the cascode's Vgs
XRcas vcas casgate vss rhigh w=0.5u l=135u b=0 $ 400 kohm, corner near 54 kHz with XCvb, keeps the leg's noise off the cascode at 1 MHz
XCvb casgate vss cap_cmim w=70u l=70u $ 7.4 pF, holds the cascode gate at enable; MIM, since a MOS gate at 0.7 V leaks tens of mV across XRcas

* GATE FILTER
* A thin-oxide MOS capacitor on the gate node, since the MIM array would take three times the core's area.
* Its gate current flows through XRfilter and lowers the tail's gate by (Jg/C)*RC whatever the area, so RC is held
* near 4 us for 1.6 mV at ff_hot, and C is made large so that XRfilter's own noise at 1 MHz stays near the MIM array's.
XRfilter ibias gate vss rppd w=0.5u l=24u b=0 $ 12 kohm, corner near 40 kHz with XMfilter
XMfilter vss gate vss vss sg13_lv_nmos w=6400u l=5u ng=320 as=1222p ad=1216p ps=6562.2u pd=6521.6u $ 350 pF at 11 fF/um2; 5 um keeps the channel's series resistance near 0.8 ohm

* The tail's channel and overlaps take about 0.21 pC from the filter when en rises.
* XCcomp gives back a similar charge from a buffered copy of en, so the gate dips by little, and XCcascomp does
* the same for the cascode.
XCcomp enable gate cap_cmim w=12.9u l=12.9u $ 0.25 pF, sized on the enable transient
XCcascomp enable casgate cap_cmim w=7.3u l=7.3u $ about 80 fF, returns the cascode's gate charge, which XRcas would restore only over microseconds

* TAIL MIRROR
* The cascode holds the tail's Vds at the reference's, so the current no longer follows the pair's common node.
XMcas tail casgate tailmid vss sg13_lv_nmos w=510u l=0.2u ng=68 as=99.15p ad=96.9p ps=551.44u pd=535.84u $ x68 of XMrefcas, Vdsat near 0.1 V at 3.4 mA
XMtail tailmid gate tailsource vss sg13_lv_nmos w=1020u l=0.3u ng=136 as=196.05p ad=193.8p ps=1087.28u pd=1071.68u $ x68, so the cold tank stays under the varactor's 1.65 V at 1.32 V
XMswitch tailsource en vss vss sg13_lv_nmos w=204u l=0.13u ng=136 as=39.21p ad=38.76p ps=259.28u pd=255.68u $ 12 mV at 3.4 mA

* BUFFER BIAS
XMleg pgate ibias legsource vss sg13_lv_nmos w=7.5u l=0.3u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ one tail finger
XMlegswitch legsource en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ one switch finger
XMpdiode pgate pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ long channel for a close 1:1 copy
XMpout nbias pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ same as XMpdiode
XMnbias nbias nbias nbiassource vss sg13_lv_nmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u $ two sink fingers
XRnbias nbiassource vss vss rppd w=1u l=10u b=0 $ 13 times the sink resistor, about 77 mV

* DISABLE
XMinvp disable en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on en
XMinvn disable en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on en
XMbufp enable disable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives XCcomp
XMbufn enable disable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives XCcomp
XMpullup pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns XMpout off while en is low
XMpulldown nbias disable vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the buffer sinks off while en is low

* WIRE LOADS
XCwiretail tail vss cparasitic c=10f $ estimate, route to the tail filter
XCwiregate gate vss cparasitic c=10f $ estimate, across the filter array
XCwireen en vss cparasitic c=5f $ estimate, switch gate bus
XCwirenbias nbias vss cparasitic c=10f $ estimate, route to the buffer
.ends vco_bias

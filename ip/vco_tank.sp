.subckt vco_tank vdd vss tankp tankn vctrl b2 b1 b0
* FIXED CAPACITANCE
* Two plates in antiparallel keep the bottom-plate load equal on both sides.
XCfp tankp tankn cap_cmim w=19.8u l=19.8u $ sets the band centre with the bank at code 3
XCfn tankn tankp cap_cmim w=19.8u l=19.8u $ mirror of XCfp

* VARACTORS
* Inversion mode, source and drain on vctrl, bulk on vss. Section A has its gate on the tank, at vdd.
* Section B is coupled through cap_cmim and biased lower, so its C-V step lies about 0.35 V below A's.
XMvap vctrl tankp vctrl vss sg13_lv_nmos w=68u l=0.5u ng=16 as=14.2p ad=12.92p ps=83.18u pd=74.08u $ section A, half the tuning swing
XMvan vctrl tankn vctrl vss sg13_lv_nmos w=68u l=0.5u ng=16 as=14.2p ad=12.92p ps=83.18u pd=74.08u $ mirror of XMvap
XCcp tankp gbp cap_cmim w=45u l=45u $ 3 pF, so that the gate feed's noise sees a large node
XCcn tankn gbn cap_cmim w=45u l=45u $ mirror of XCcp
XMvbp vctrl gbp vctrl vss sg13_lv_nmos w=68u l=0.5u ng=16 as=14.2p ad=12.92p ps=83.18u pd=74.08u $ section B, other half of the swing
XMvbn vctrl gbn vctrl vss sg13_lv_nmos w=68u l=0.5u ng=16 as=14.2p ad=12.92p ps=83.18u pd=74.08u $ mirror of XMvbp

* SECTION B BIAS
* The gate feeds are 2 Mohm so that, with about 3.4 pF on each gate, their noise is filtered from 25 kHz up.
XRd1 vdd vbias vss rppd w=0.5u l=31u b=0 $ 16 kohm, vbias at 0.68 vdd
XRd2 vbias vss vss rppd w=0.5u l=66u b=0 $ 34 kohm, 24 uA in the divider
XCd vbias vss cap_cmim w=40u l=40u $ 2.4 pF, filters the divider's noise
XRgp vbias gbp vss rhigh w=0.5u l=676u b=0 $ 2 Mohm gate feed
XRgn vbias gbn vss rhigh w=0.5u l=676u b=0 $ mirror of XRgp

* BAND BANK
* Binary weights as repeated units, 1 adds capacitance
Xb0 vdd vss vbias tankp tankn b0 vco_bank_unit
Xb1a vdd vss vbias tankp tankn b1 vco_bank_unit
Xb1b vdd vss vbias tankp tankn b1 vco_bank_unit
Xb2a vdd vss vbias tankp tankn b2 vco_bank_unit
Xb2b vdd vss vbias tankp tankn b2 vco_bank_unit
Xb2c vdd vss vbias tankp tankn b2 vco_bank_unit
Xb2d vdd vss vbias tankp tankn b2 vco_bank_unit
.ends vco_tank

.subckt vco_bank_unit vdd vss vbias tankp tankn b
* SWITCHED PAIR
XCup tankp xp cap_cmim w=9u l=9.9u $ 135 fF, 68 fF differential on; sets the step, so code 7 reaches slow MOS with fast passives
XCun tankn xn cap_cmim w=9u l=9.9u $ mirror of XCup
XMs xp b xn vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u $ about 35 ohm, branch Q 22 at the top of the band

* PULL-DOWNS AND PULL-UPS
* Weak devices, so that their resistance does not load the tank.
* Off, the plates sit at vbias rather than vdd, so that their swing stays under 1.65 V from the grounded gates at 1.32 V and the switch junctions stay reverse biased.
XMdp xp b vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-down, about 100 kohm
XMdn xn b vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of XMdp
XMup xp b vbias vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up to vbias, 0.2 to 0.5 Mohm
XMun xn b vbias vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of XMup
.ends vco_bank_unit

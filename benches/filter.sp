* brisktank filter: tail-drain current reaching the pair's sources at 2f0, with and without the tail filter
.include ../ip/vco_macro.sp
.param ibias=50u

* SOURCES
* Both copies share the supply and the control pins, at Vctrl 0.6 V. The band code is set in the loop below.
vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vb2 b2_drive 0 0
rb2 b2_drive b2 1k
vb1 b1_drive 0 {vdd}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {vdd}
rb0 b0_drive b0 1k
vtune vctrl_drive 0 0.6
rtune vctrl_drive vctrl 10k
ctune vctrl 0 10p

* WITH THE FILTER
* The macro with both inductors placed as in vco, so the tail inductor carries the tail current to common.
ireference_f vdd ibias_f {ibias}
rreference_f vdd ibias_f 1meg
Xmacro_f vdd 0 en ibias_f vctrl b2 b1 b0 outp_f outn_f tankp_f tankn_f tail_f common_f vco_macro
Xltank_f tankp_f tankn_f vdd ind_tank
Xltail_f tail_f common_f ind_tail l=3n
cloadp_f outp_f 0 30f
cloadn_f outn_f 0 30f
iinject_f 0 tail_f dc 0 ac 1
rinject_f tail_f 0 1meg

* REFERENCE
* The tail drain is tied to common, with neither the tail inductor nor the bypass. The common node keeps its own
* capacitor, and the wire loads are those of vco_macro.
ireference_r vdd ibias_r {ibias}
rreference_r vdd ibias_r 1meg
Xbias_r vdd 0 en ibias_r nbias_r common_r vco_bias
XCc_r common_r 0 cap_cmim w=5u l=5u
Xcore_r vdd 0 tankp_r tankn_r common_r vctrl b2 b1 b0 vco_core
Xbuffer_r vdd 0 nbias_r tankp_r tankn_r outp_r outn_r vco_buffer
Xltank_r tankp_r tankn_r vdd ind_tank
XCWt_r common_r 0 cparasitic c=15f
XCWb_r nbias_r 0 cparasitic c=10f
cloadp_r outp_r 0 30f
cloadn_r outn_r 0 30f
iinject_r 0 common_r dc 0 ac 1
rinject_r common_r 0 1meg

* ibias feeds the tail's gate filter, and section B's gate feeds carry no DC current. The kit's poly resistors admit an
* operating point at any huge voltage there, so the solver starts near the right one. The cores are extracted and flat.
.nodeset v(ibias_f)=0.4 v(xmacro_f.xcore.xtank_gbp)=0.8 v(xmacro_f.xcore.xtank_gbn)=0.8
.nodeset v(ibias_r)=0.4 v(xcore_r.xtank_gbp)=0.8 v(xcore_r.xtank_gbn)=0.8
.csparam vdd={vdd}

* The pair's sources load common alike in both copies, so the ratio of the common-node voltages is the ratio of the currents into them.
* Every band code is run, because the row holds at the code that the band search chooses, which moves with the corner.
.control
* After an .ac, vdd names the supply node's small-signal vector, so the level is kept in a variable first.
set supply = $&vdd
set worst = 1e3
foreach code 0 1 2 3 4 5 6 7

  * BAND CODE
  let level = $supply * floor($code / 4)
  alter vb2 dc = $&level
  let level = $supply * (floor($code / 2) - 2 * floor($code / 4))
  alter vb1 dc = $&level
  let level = $supply * ($code - 2 * floor($code / 2))
  alter vb0 dc = $&level

  * START POINT
  * A false operating point is named here rather than measured.
  op
  foreach node ibias_f tankp_f tankn_f tail_f common_f xmacro_f.nbias outp_f outn_f ibias_r tankp_r tankn_r common_r nbias_r outp_r outn_r en vctrl b2 b1 b0
    let level = v($node)
    if level < -1 | level > $supply + 1
      echo error: node $node starts at $&level V with band code $code and lies more than 1 V outside the supply range
      quit 1
    end
  end

  * ATTENUATION
  ac lin 35 4.8g 4.97g
  let loss = db(v(common_r)) - db(v(common_f))
  meas ac code_atten_db min loss from=4.8g to=4.97g
  echo band code $code attenuation $&code_atten_db dB
  if code_atten_db < $worst
    set worst = $&code_atten_db
  end
end
echo atten_db = $worst
.endc
.end

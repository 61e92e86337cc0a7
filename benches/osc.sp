* brisktank osc: the whole oscillator at the nominal band code and Vctrl 0.6 V
.include ../ip/vco.sp
.param ibias=50u

* SOURCES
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
ireference vdd ibias {ibias}
rreference vdd ibias 1meg

* OSCILLATOR
xdut vdd 0 en ibias vctrl b2 b1 b0 outp outn vco
cloadp outp 0 30f
cloadn outn 0 30f

* A 10 mV kick on the tank starts the run from its enabled operating point; the last 20 periods are measured.
* The tank settled to 0.1 % within 20 ns at tt and ss_hot in trial runs, so 30 ns leaves margin, and osc_post fails
* a run whose amplitude still moves.
.ic v(xdut.tankp)={vdd+0.005} v(xdut.tankn)={vdd-0.005}

* The gate filters of the tail and its cascode and section B's gate feeds carry no DC current, and the kit's poly
* resistors admit an operating point at any huge voltage on them, so the solver starts near the right one. The core
* is the extracted one, whose inner nets are flat (xtank_gbp).
.nodeset v(ibias)=0.4 v(xdut.xbias.gate)=0.4 v(xdut.xbias.casgate)=0.75 v(xdut.xcore.xtank_gbp)=0.8 v(xdut.xcore.xtank_gbn)=0.8
.csparam vdd={vdd}

.control
* START POINT
* A run from a false operating point crawls for half an hour, so it stops here and names the node.
op
foreach node ibias en vctrl b2 b1 b0 outp outn xdut.tankp xdut.tankn xdut.common xdut.tail xdut.nbias xdut.xfilter.xlt.mid xdut.xltank.midp xdut.xltank.midn xdut.xbias.refmid xdut.xbias.refsource xdut.xbias.vcas xdut.xbias.casgate xdut.xbias.pcas xdut.xbias.gate xdut.xbias.enable xdut.xbias.disable xdut.xbias.tailmid xdut.xbias.tailsource xdut.xbias.pgate xdut.xbias.legsource xdut.xbias.nbiassource xdut.xbuffer.sinksourcep xdut.xbuffer.sinksourcen xdut.xcore.xtank_vbias xdut.xcore.xtank_gbp xdut.xcore.xtank_gbn
  let level = v($node)
  if level < -1 | level > vdd + 1
    echo error: node $node starts at $&level V and lies more than 1 V outside the supply range
    quit 1
  end
end

set wr_singlescale
set wr_vecnames
save xdut.tankp xdut.tankn outp outn vsupply#branch xdut.tail xdut.xbias.tailmid xdut.xbias.tailsource xdut.xbuffer.sinksourcep xdut.xbuffer.sinksourcen
save @n.xdut.xbias.xmtail.nsg13_lv_nmos[vdss] @n.xdut.xbias.xmcas.nsg13_lv_nmos[vdss] @n.xdut.xbuffer.xmsinkp.nsg13_lv_nmos[vdss] @n.xdut.xbuffer.xmsinkn.nsg13_lv_nmos[vdss]
tran 4p 30n 0 4p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let vout = v(outp) - v(outn)
let isupply = -i(vsupply)
* Vds - Vdsat of both tail devices and the buffer sinks, with the model's own saturation voltage
let tailroom = v(xdut.xbias.tailmid) - v(xdut.xbias.tailsource) - @n.xdut.xbias.xmtail.nsg13_lv_nmos[vdss]
let cascoderoom = v(xdut.tail) - v(xdut.xbias.tailmid) - @n.xdut.xbias.xmcas.nsg13_lv_nmos[vdss]
let sinkroomp = v(outp) - v(xdut.xbuffer.sinksourcep) - @n.xdut.xbuffer.xmsinkp.nsg13_lv_nmos[vdss]
let sinkroomn = v(outn) - v(xdut.xbuffer.sinksourcen) - @n.xdut.xbuffer.xmsinkn.nsg13_lv_nmos[vdss]
wrdata osc.txt vtank vout isupply tailroom cascoderoom sinkroomp sinkroomn
.endc
.end

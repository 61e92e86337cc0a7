* brisktank osc: the whole oscillator at the nominal band code and Vctrl 0.6 V
.include ../ip/vco.sp
.param ibias=50u

* SOURCES
vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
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

* A 10 mV kick on the tank starts the run; the last 20 periods are measured.
.ic v(xdut.tankp)={vdd+0.005} v(xdut.tankn)={vdd-0.005}

.control
set wr_singlescale
set wr_vecnames
save xdut.tankp xdut.tankn outp outn vsupply#branch xdut.tail xdut.xbias.tailmid xdut.xbias.tailsource xdut.xbuffer.sinksourcep xdut.xbuffer.sinksourcen
save @n.xdut.xbias.xmtail.nsg13_lv_nmos[vdss] @n.xdut.xbias.xmcas.nsg13_lv_nmos[vdss] @n.xdut.xbuffer.xmsinkp.nsg13_lv_nmos[vdss] @n.xdut.xbuffer.xmsinkn.nsg13_lv_nmos[vdss]
tran 4p 200n 0 4p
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

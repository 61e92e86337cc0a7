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

* ibias feeds the tail's gate filter, and section B's gate feeds carry no DC current. The kit's poly resistors admit an
* operating point at any huge voltage there, so the solver starts near the right one. The core is the extracted one,
* whose inner nets are flat (xtank_gbp).
.nodeset v(ibias)=0.4 v(xdut.xmacro.xcore.xtank_gbp)=0.8 v(xdut.xmacro.xcore.xtank_gbn)=0.8
.csparam vdd={vdd}

.control
* START POINT
* A run from a false operating point crawls for half an hour, so it stops here and names the node.
op
foreach node ibias en vctrl b2 b1 b0 outp outn xdut.tankp xdut.tankn xdut.common xdut.tail xdut.xmacro.nbias
  let level = v($node)
  if level < -1 | level > vdd + 1
    echo error: node $node starts at $&level V and lies more than 1 V outside the supply range
    quit 1
  end
end

set wr_singlescale
set wr_vecnames
save xdut.tankp xdut.tankn outp outn vsupply#branch
tran 4p 30n 0 4p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let vout = v(outp) - v(outn)
let isupply = -i(vsupply)
wrdata osc.txt vtank vout isupply
.endc
.end

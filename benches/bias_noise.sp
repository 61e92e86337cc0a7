* brisktank bias noise: tail noise at 1 MHz of the bias block in bias.sp, tail drain held at 0.65 V
* corner.inc, written beside the run, holds the corner's .lib lines, vdd, ibias and .temp.
.include corner.inc
.include bias.sp

* SOURCES
vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
ireference vdd ibias {ibias}
rreference vdd ibias 1meg

* BIAS BLOCK
* The held drain stands in for the tail filter and the pair, near the common node's level.
vhold tail 0 0.65 ac 1
Xbias vdd 0 en ibias nbias tail vco_bias
rnbias nbias 0 1g
hsense sense 0 vhold 1
rsense sense 0 1
.nodeset v(ibias)=0.4
.csparam reference={ibias}

.control
op
let excess = 100 * (-i(vhold) / (68 * reference) - 1)
echo "tail_excess_pct = $&excess"
noise v(sense) vhold lin 3 0.9e6 1.1e6
setplot previous
let tail = onoise_spectrum[1] * 1e12
echo "tail_noise_pa = $&tail"
.endc
.end

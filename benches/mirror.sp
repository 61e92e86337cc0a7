* brisktank mirror: tail current against the tail's drain voltage, enabled
.param ibias=50u

* SOURCES
vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
ireference vdd ibias {ibias}
rreference vdd ibias 1meg

* The tail drain is held by a source in place of the tail filter and the pair.
vdrain tail 0 0.7
Xbias vdd 0 en ibias nbias tail vco_bias
rnbias nbias 0 1g

* ibias feeds the tail's gate filter, whose poly resistor admits a false operating point, so it starts near its Vgs.
.nodeset v(ibias)=0.4
.csparam vdd={vdd}

.control
* START POINT
* A false operating point is named here rather than measured.
op
foreach node ibias en tail nbias
  let level = v($node)
  if level < -1 | level > vdd + 1
    echo error: node $node starts at $&level V and lies more than 1 V outside the supply range
    quit 1
  end
end

* SWEEP
dc vdrain 0.45 1.0 0.05
let itail = -1e3 * i(vdrain)
meas dc tail_low_ma find itail at=0.45
meas dc tail_high_ma find itail at=1.0
meas dc tail_least_ma min itail
meas dc tail_most_ma max itail
let spread = 100 * (tail_most_ma - tail_least_ma) / tail_least_ma
echo "drain_spread_pct = $&spread"
.endc
.end

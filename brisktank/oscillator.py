from brisktank import band, measure, rig
from brisktank.waves import column

STEP = 4e-12  # a hundredth of a period at 2.5 GHz
SETTLED = 3e-3  # largest amplitude change between the halves of the measured window

# A run from the enabled operating point settled to 0.1 % within 20 ns at tt and ss_hot in trial runs. One that has
# not settled is run again, longer, rather than measured.
STOPS = (25e-9, 100e-9)

# HEADROOM REPLICAS
# Vds - Vdsat of both tail devices and of both buffer sinks. Extraction renumbers a block's devices, so each Vdsat is
# the kit model's own, read from a copy of the schematic's device whose terminals follow the oscillator's nodes
# through ideal sources in the same run.
HEADROOM = {"tailroom": ("vco_bias", "XMtail"), "cascoderoom": ("vco_bias", "XMcas"),
            "sinkroomp": ("vco_buffer", "XMsinkp"), "sinkroomn": ("vco_buffer", "XMsinkn")}


def headroom_replicas():
    """Replica lines, the vectors to save and the let lines that give Vds - Vdsat of each device in HEADROOM."""
    lines, saves, lets = [], [], []
    for number, (vector, (cell, name)) in enumerate(HEADROOM.items()):
        words = rig.instance(cell, name)
        if len(words) < 6:
            raise rig.SimulationError(f"{cell} {name} is no four-terminal device")
        nodes = [f"copy{number}_{terminal}" for terminal in ("d", "g", "s", "b")]
        lines += [f"e{node} {node} 0 {rig.block_net(cell, net)} 0 1" for node, net in zip(nodes, words[1:5])]
        lines.append(f"XMcopy{number} {' '.join(nodes)} {' '.join(words[5:])}")
        vdsat = f"@n.xmcopy{number}.n{words[5].lower()}[vdss]"
        saves += [nodes[0], nodes[2], vdsat]
        lets.append(f"let {vector} = v({nodes[0]}) - v({nodes[2]}) - {vdsat}")
    return lines, saves, lets


def least(data, window, names):
    return float(min(column(data, name)[window].min() for name in names))


def steady(name, code, vctrl, ibias=None, stops=STOPS, kick=0.01, probes=()):
    """Run the oscillator from a kicked operating point and measure its last 20 periods, once they have settled."""
    for stop in stops:
        data = record(name, code, vctrl, ibias, stop, kick, probes)
        time, tank = data["time"], column(data, "vtank")
        crossings = measure.rising_crossings(time, tank)
        if len(crossings) < 21:
            problem = f"{len(crossings)} rising crossings in {stop * 1e9:.0f} ns, the oscillator did not start"
        elif abs(measure.drift(time, tank)) > SETTLED:
            problem = (f"the tank amplitude still moves by {100 * measure.drift(time, tank):.2f} % over the last "
                       f"20 periods of a {stop * 1e9:.0f} ns run")
        else:
            break
    else:
        raise measure.MeasureError(f"{name}: {problem}")

    window = time >= crossings[-21]
    return {"f_hz": measure.frequency(time, tank), "tank_v": measure.amplitude(time, tank),
            "buffer_v": measure.amplitude(time, column(data, "vout")),
            "current_a": float(column(data, "isupply")[window].mean()),
            "tail_headroom_v": least(data, window, ("tailroom", "cascoderoom")),
            "sink_headroom_v": least(data, window, ("sinkroomp", "sinkroomn")),
            "stop_s": stop, "data": data, "window": window}


def record(name, code, vctrl, ibias, stop, kick, probes):
    corner = rig.corner()
    vdd = corner["vdd"]
    replicas, replica_saves, headroom = headroom_replicas()
    saves = ["tankp", "tankn", "outp", "outn", "vsupply#branch", *replica_saves, *probes]
    body = [rig.flat_top(), *replicas, rig.sources(vdd, ibias or corner["ibias"], code, vctrl),
            f".ic v(tankp)={vdd + kick / 2:.6g} v(tankn)={vdd - kick / 2:.6g}",
            ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
            f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
            "let vtank = v(tankp) - v(tankn)", "let vout = v(outp) - v(outn)", "let isupply = -i(vsupply)", *headroom,
            f"wrdata {name}.txt vtank vout isupply {' '.join(HEADROOM)} {' '.join(probes)}", ".endc"]
    rig.run(name, "\n".join(body))
    return rig.table(name)


class Sweep:
    """Runs of one bench, kept by code and Vctrl so that the band search and the sweep share them."""

    def __init__(self, prefix, **options):
        self.prefix, self.options, self.runs = prefix, options, {}

    def __call__(self, code, vctrl):
        return self.run(code, vctrl)["f_hz"]

    def run(self, code, vctrl):
        key = (code, round(vctrl, 3))
        if key not in self.runs:
            self.runs[key] = steady(f"{self.prefix}_code{code}_{round(vctrl * 1000)}mv", code, vctrl, **self.options)
        return self.runs[key]

    def choose(self):
        return band.choose_code(self)

    def code(self):
        """The chosen code alone, without the run at 1.0 V that confirms its coverage."""
        return band.search_code(self)

from brisktank import band, measure, rig
from brisktank.waves import column

STEP = 4e-12  # a hundredth of a period at 2.5 GHz
SETTLED = 3e-3  # largest amplitude change between the halves of the measured window

# A run from the enabled operating point settled to 0.1 % within 20 ns at tt and ss_hot in trial runs. One that has
# not settled is run again, longer, rather than measured.
STOPS = (25e-9, 100e-9)

# HEADROOM PROBES
# Vds - Vdsat of both tail devices and of both buffer sinks, with the kit model's own saturation voltage
TAIL_VDSAT = "@n.xbias.xmtail.nsg13_lv_nmos[vdss]"
CASCODE_VDSAT = "@n.xbias.xmcas.nsg13_lv_nmos[vdss]"
SINK_VDSAT = ("@n.xbuffer.xmsinkp.nsg13_lv_nmos[vdss]", "@n.xbuffer.xmsinkn.nsg13_lv_nmos[vdss]")
HEADROOM = [f"let tailroom = v(xbias.tailmid) - v(xbias.tailsource) - {TAIL_VDSAT}",
            f"let cascoderoom = v(tail) - v(xbias.tailmid) - {CASCODE_VDSAT}",
            f"let sinkroomp = v(outp) - v(xbuffer.sinksourcep) - {SINK_VDSAT[0]}",
            f"let sinkroomn = v(outn) - v(xbuffer.sinksourcen) - {SINK_VDSAT[1]}"]
HEADROOM_NODES = ["tail", "xbias.tailmid", "xbias.tailsource", "xbuffer.sinksourcep", "xbuffer.sinksourcen",
                  TAIL_VDSAT, CASCODE_VDSAT, *SINK_VDSAT]
HEADROOM_VECTORS = "tailroom cascoderoom sinkroomp sinkroomn"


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
    saves = ["tankp", "tankn", "outp", "outn", "vsupply#branch", *HEADROOM_NODES, *probes]
    body = [rig.flat_top(), rig.sources(vdd, ibias or corner["ibias"], code, vctrl),
            f".ic v(tankp)={vdd + kick / 2:.6g} v(tankn)={vdd - kick / 2:.6g}",
            ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
            f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
            "let vtank = v(tankp) - v(tankn)", "let vout = v(outp) - v(outn)", "let isupply = -i(vsupply)", *HEADROOM,
            f"wrdata {name}.txt vtank vout isupply {HEADROOM_VECTORS} {' '.join(probes)}", ".endc"]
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

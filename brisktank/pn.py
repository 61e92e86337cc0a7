import re
import sys

import numpy as np

from brisktank import leeson, measure, rig
from brisktank.oscillator import Sweep, steady
from brisktank.waves import column

VCTRL = 0.6
OFFSET = 1e6
BOLTZMANN = 1.380649e-23

# Devices whose noise enters the estimate: file, instance, and the top-level nets on its drain, gate, source and bulk
PAIR = ("vco_pair.sp", "XMpa", ("tankp", "tankn", "common", "0"))
TAIL = ("vco_bias.sp", "XMtail", ("tail", "xbias.gate", "xbias.tailsource", "0"))


def device(file, name):
    """The kit device and sizes of one instance, as the schematic gives them."""
    text = (rig.ROOT / "ip" / file).read_text()
    line = re.search(rf"(?im)^{name}\s+(.*?)(?:\s\$.*)?$", text)
    if not line:
        raise rig.SimulationError(f"ip/{file} has no instance {name}")
    words = line[1].split()
    return words[4], " ".join(words[5:])


def operating_point(code, nets):
    """Node voltages of the enabled oscillator at its DC operating point."""
    corner = rig.corner()
    body = [rig.flat_top(), rig.sources(corner["vdd"], corner["ibias"], code, VCTRL), ".control", "op",
            *[f"print v({net})" for net in nets], ".endc"]
    log = rig.run("pn_op", "\n".join(body))
    return {net: rig.printed(log, f"v({net})") for net in nets}


def drain_noise(name, part, volts):
    """White level, flicker corner and gm of one device's drain current at its operating point, from .noise."""
    model, sizes = device(*part[:2])
    drain, gate, source, bulk = (volts.get(net, 0.0) for net in part[2])
    body = [f"vdrain d 0 {drain:.6g}", f"vgate g 0 {gate:.6g} ac 1", f"vsource s 0 {source:.6g}", f"vbulk b 0 {bulk:.6g}",
            "vsense d dd 0", f"XMreplica dd g s b {model} {sizes}", "hsense x 0 vsense 1", "rsense x 0 1",
            ".control", "set wr_singlescale", "set wr_vecnames", "op", f"print @n.xmreplica.n{model}[gm]",
            "noise v(x) vgate dec 20 1e3 1e9", "setplot noise1", "let sid = onoise_spectrum * onoise_spectrum",
            f"wrdata {name}.txt sid", ".endc"]
    log = rig.run(name, "\n".join(body))
    gm = rig.printed(log, f"@n.xmreplica.n{model}[gm]")
    data = rig.table(name)
    frequency, density = data["frequency"], column(data, "sid")
    white = float(density[-1])
    above = np.flatnonzero(density > 2 * white)
    if not len(above) or above[-1] == len(density) - 1:
        raise measure.MeasureError(f"{name}: no flicker corner inside 1 kHz to 1 GHz")
    last = above[-1]
    corner = float(np.exp(np.interp(np.log(2 * white), np.log(density[[last + 1, last]]), np.log(frequency[[last + 1, last]]))))
    at_offset = float(np.exp(np.interp(np.log(OFFSET), np.log(frequency), np.log(density))))
    return {"white": white, "corner": corner, "gm": gm, "at_offset": at_offset}


def tank_impedance(code):
    """Differential impedance of the tank with its inductor, the pair and buffer present but their currents off."""
    corner = rig.corner()
    body = [rig.flat_top(), rig.sources(corner["vdd"], corner["ibias"], code, VCTRL, en_at=1.0),
            "iprobe tankn tankp dc 0 ac 1", "rprobe tankn tankp 1meg",
            ".control", "set wr_singlescale", "set wr_vecnames", "ac lin 401 1.9g 3.1g",
            "let ztank = v(tankp) - v(tankn)", "wrdata pn_tank.txt ztank", ".endc"]
    rig.run("pn_tank", "\n".join(body))
    data = rig.table("pn_tank")
    return leeson.tank_q_rp(data["frequency"], column(data, "ztank"))


def tail_transfer(code, frequency):
    """Share of a current injected at the tail drain that passes the tail inductor towards the pair, at 2f0."""
    corner = rig.corner()
    body = [rig.flat_top(), rig.sources(corner["vdd"], corner["ibias"], code, VCTRL),
            "iinject 0 tail dc 0 ac 1", "rinject tail 0 1meg",
            ".control", f"ac lin 1 {2 * frequency:.6g} {2 * frequency:.6g}",
            "let transfer = mag(i(l.xfilter.xlt.lt))", "print transfer", ".endc"]
    return rig.printed(rig.run("pn_transfer", "\n".join(body)), "transfer")


def gate_noise(code):
    """Voltage noise across section B's varactor at the offset, from its gate feed and bias, by .noise.

    vctrl is driven through 1 milliohm here, because the loop filter's own noise moves both sections alike and is the PLL's term.
    """
    corner = rig.corner()
    body = [rig.flat_top(), rig.sources(corner["vdd"], corner["ibias"], code, VCTRL, vctrl_ohms=1e-3), ".control",
            "alter @vtune[acmag] = 1", "noise v(xcore.xtank.gbp, vctrl) vtune lin 3 0.9e6 1.1e6", "setplot noise1",
            "let svgate = onoise_spectrum[1] * onoise_spectrum[1]", "print svgate", ".endc"]
    return rig.printed(rig.run("pn_gate_noise", "\n".join(body)), "svgate")


def main():
    corner = rig.corner()
    temperature = corner["temp"] + 273.15
    sweep = Sweep("pn", probes=("i(l.xfilter.xlt.lt)",))
    code = sweep.choose().code
    centre = sweep.run(code, VCTRL)
    f0, q, rp = tank_impedance(code)

    volts = operating_point(code, ["tankp", "tankn", "common", "tail", "xbias.gate", "xbias.tailsource"])
    pair = drain_noise("pn_pair_noise", PAIR, volts)
    tail = drain_noise("pn_tail_noise", TAIL, volts)
    gamma_pair = leeson.gamma(pair["white"], pair["gm"], temperature)
    gamma_tail = leeson.gamma(tail["white"], tail["gm"], temperature)
    transfer = tail_transfer(code, centre["f_hz"])
    factor = leeson.noise_factor(gamma_pair, gamma_tail, tail["gm"], rp, transfer)
    terms = leeson.leeson_terms(OFFSET, centre["f_hz"], q, rp, centre["tank_v"], factor, pair["corner"], temperature)

    # AM-TO-PM
    # Tail noise at 1 MHz moves the amplitude and so the frequency; df/dI from runs at ibias +-5 %.
    up = steady("pn_ibias_up", code, VCTRL, ibias=1.05 * corner["ibias"], probes=("i(l.xfilter.xlt.lt)",))
    down = steady("pn_ibias_down", code, VCTRL, ibias=0.95 * corner["ibias"], probes=("i(l.xfilter.xlt.lt)",))
    tail_up, tail_down = (abs(column(run["data"], "i(l.xfilter.xlt.lt)")[run["window"]].mean()) for run in (up, down))
    sensitivity = (up["f_hz"] - down["f_hz"]) / (tail_up - tail_down)
    ampm = leeson.ampm_dbc(tail["at_offset"], sensitivity, OFFSET)

    # BIAS RESISTOR TERM
    # Each gate of section B moves at most half the local Kvco, so this bounds the term from above.
    early = steady("pn_vctrl_low", code, VCTRL - 0.05)
    late = steady("pn_vctrl_high", code, VCTRL + 0.05)
    kvco = (late["f_hz"] - early["f_hz"]) / 0.1
    bias = 10 * np.log10(2 * (kvco / 2) ** 2 * gate_noise(code) / (2 * OFFSET ** 2))

    print("l_1mhz_dbc is a Leeson estimate; f3 is the pair device's own flicker corner from .noise, which is pessimistic")
    rig.report({
        "l_1mhz_dbc": terms["total_dbc"],
        "code": code,
        "f0_ghz": centre["f_hz"] / 1e9,
        "tank_amp_v": centre["tank_v"],
        "q_tank": q,
        "rp_ohm": rp,
        "noise_factor": factor,
        "gamma_pair": gamma_pair,
        "gamma_tail": gamma_tail,
        "h_2f0": transfer,
        "f3_khz": pair["corner"] / 1e3,
        "thermal_db": terms["thermal_db"],
        "resonator_db": terms["resonator_db"],
        "flicker_db": terms["flicker_db"],
        "dfdi_mhz_ma": sensitivity / 1e9,
        "l_ampm_dbc": ampm,
        "kvco_mhz_v": kvco / 1e6,
        "l_bias_dbc": bias,
        "fom_db": leeson.fom_db(terms["total_dbc"], centre["f_hz"], OFFSET, corner["vdd"] * centre["current_a"]),
    })


if __name__ == "__main__":
    try:
        main()
    except (rig.SimulationError, measure.MeasureError) as error:
        sys.exit(f"pn: {error}")

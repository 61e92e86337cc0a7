import re
import sys
from pathlib import Path

import numpy as np

from brisktank import isf, leeson, measure, rig
from brisktank.oscillator import Sweep, steady
from brisktank.waves import column

VCTRL = 0.6
OFFSET = 1e6
BOLTZMANN = 1.380649e-23

# Devices whose noise enters the estimate: cell, instance, and the top-level nets on its drain, gate, source and bulk.
# The tail's nets lie inside vco_bias and are named by rig.block_net as each run starts.
PAIR = ("vco_pair", "XMpa", ("tankp", "tankn", "common", "0"))
TAIL = ("vco_bias", "XMtail")

# Bias cell and the top-level net on its tail drain
BIAS = ("vco_bias", "tail")
SUPPLIES = {rig.PORTS["vdd"], rig.PORTS["vss"]}
GATE_SETTLE = 0.01  # V


def instances(cell):
    """Instance lines of a cell as this run simulates it, each as a list of words.

    The run's netlist comes first, because signoff copies the cells as the run starts and ip/ can change under a run.
    A cell that the extracted core holds flat is read from ip/.
    """
    pattern = rf"(?ims)^\.subckt\s+{cell}\s[^\n]*\n(.*?)^\.ends"
    for path in (rig.setting("netlist"), rig.ROOT / "ip" / f"{cell}.sp"):
        try:
            found = re.search(pattern, Path(path).read_text())
        except OSError as error:
            raise rig.SimulationError(f"cannot read {path} ({error})") from None
        if found:
            lines = [re.sub(r"\s\$.*", "", line).split() for line in found[1].split("\n")]
            return [words for words in lines if words and words[0][0].lower() == "x"]
    raise rig.SimulationError(f"neither the run's netlist nor ip/{cell}.sp holds .subckt {cell}")


def device(cell, name):
    """The kit device and sizes of one instance."""
    words = rig.instance(cell, name)
    return words[5], " ".join(words[6:])


def tail_part():
    """TAIL with the top-level nets on its drain, gate, source and bulk."""
    words = rig.instance(*TAIL)
    return (*TAIL, tuple(rig.block_net(TAIL[0], net) for net in words[1:5]))


def side(drain="tankp", gate="tankn"):
    """Model and sizes of every pair device with its drain and gate on the given nets."""
    found = [(words[5], " ".join(words[6:])) for words in instances(PAIR[0])
             if words[0].lower().startswith("xm") and words[1:3] == [drain, gate]]
    if not found:
        raise rig.SimulationError(f"{PAIR[0]} has no device with its drain on {drain} and gate on {gate}")
    return found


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
            "noise v(x) vgate dec 20 1e3 1e9", "setplot previous", "let sid = onoise_spectrum * onoise_spectrum",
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


# TAIL NOISE OF THE BIAS BLOCK

def _nets(line):
    positional = [word for word in line.split() if "=" not in word]
    return set(positional[1:-1])


def bias_block(top):
    """The bias cell and the instances that load its outputs other than the tail drain, and the nets to hold.

    The held nets are the tail drain and every other net that the kept instances share with the blocks left out.
    """
    lines = [line for line in top.split("\n") if line.strip()]
    cells = [[word for word in line.split() if "=" not in word][-1].lower() for line in lines]
    found = [line for line, cell in zip(lines, cells) if cell == BIAS[0]]
    if len(found) != 1:
        raise rig.SimulationError(f"the top cell holds {len(found)} instances of {BIAS[0]}, the pn bench expects one")
    ports = _nets(found[0])
    if BIAS[1] not in ports:
        raise rig.SimulationError(f"the {BIAS[0]} instance has no net {BIAS[1]}")

    # loads of the bias outputs other than the tail drain
    shared = ports - SUPPLIES - {BIAS[1]}
    kept = [found[0], *[line for line in lines if line != found[0] and _nets(line) & shared]]
    inside = set().union(*map(_nets, kept))
    outside = set().union(*(_nets(line) for line in lines if line not in kept))
    held = sorted((inside & outside) - SUPPLIES - {BIAS[1]})
    return kept, [BIAS[1], *held]


def feeds(block, held, sources):
    """The bench's source lines that drive nets of the block, so that it is fed as in every bench.

    Every net of the bias cell must then be held, fed or loaded, or the deck would not be the oscillator's bias.
    """
    nets = set().union(*map(_nets, block))
    reach = nets | {f"{net}_drive" for net in nets}
    kept = [line for line in sources.split("\n")
            if len(line.split()) > 3 and not line.startswith(".") and set(line.split()[1:3]) <= reach]
    ports = _nets(block[0]) - {rig.PORTS["vss"]}
    fed = set().union(*(set(line.split()[1:3]) for line in kept))
    sourced = set().union(*(set(line.split()[1:3]) for line in kept if line[0].lower() == "v"))
    loaded = set().union(*map(_nets, block[1:]))
    loose = sorted((ports - set(held) - fed - loaded) | ((ports & SUPPLIES) - sourced))
    if loose:
        raise rig.SimulationError(f"nothing in the bench's sources drives {', '.join(loose)} of {BIAS[0]}")
    return kept


def bias_noise(code, volts, block, held, gate):
    """Noise current of the tail drain at the offset, from .noise of the bias block at the oscillator's DC point.

    The held nets sit on sources at their voltages in the oscillator, and the current of the tail drain's source is the
    output. Unlike a lone tail replica, this keeps the noise that reaches the tail through its gate filter and its
    cascode bias. gate is the tail's gate net, whose start is checked against the oscillator's.
    """
    corner = rig.corner()
    fed = feeds(block, held, rig.sources(corner["vdd"], corner["ibias"], code, VCTRL))
    missing = [net for net in [*held, gate] if net not in volts]
    if missing:
        raise rig.SimulationError(f"no operating-point voltage for {', '.join(missing)}")
    holds = [f"vhold{number} {net} 0 {volts[net]:.6g}" for number, net in enumerate(held)]
    holds[0] += " ac 1"
    cascode = rig.block_net("vco_bias", "casgate")
    body = [*block, *fed, *holds, "hsense sense 0 vhold0 1", "rsense sense 0 1",
            f".nodeset v({gate})={volts[gate]:.6g} v({cascode})={rig.CASCODE_GUESS}",
            ".control", "op", f"print v({gate})",
            f"noise v(sense) vhold0 lin 3 {0.9 * OFFSET:.6g} {1.1 * OFFSET:.6g}", "setplot previous",
            "let tailnoise = onoise_spectrum[1] * onoise_spectrum[1]", "print tailnoise", ".endc"]
    log = rig.run("pn_bias_noise", "\n".join(body))

    # A false operating point of the rppd filter shows as a gate far from the oscillator's own.
    settled = rig.printed(log, f"v({gate})")
    if abs(settled - volts[gate]) > GATE_SETTLE:
        raise measure.MeasureError(f"pn_bias_noise: the tail gate settled at {settled:.4g} V, "
                                   f"the oscillator's at {volts[gate]:.4g} V")
    return rig.printed(log, "tailnoise")


def side_gm(volts):
    """Summed gm of the devices on one side of the pair, from replicas at the oscillator's balanced DC point."""
    devices = side()
    drain, gate, source, bulk = (volts.get(net, 0.0) for net in PAIR[2])
    body = [f"vdrain d 0 {drain:.6g}", f"vgate g 0 {gate:.6g}", f"vsource s 0 {source:.6g}", f"vbulk b 0 {bulk:.6g}",
            *[f"XMreplica{number} d g s b {model} {sizes}" for number, (model, sizes) in enumerate(devices)],
            ".control", "op", *[f"print @n.xmreplica{number}.n{model}[gm]" for number, (model, _) in enumerate(devices)],
            ".endc"]
    log = rig.run("pn_side_gm", "\n".join(body))
    return sum(rig.printed(log, f"@n.xmreplica{number}.n{model}[gm]") for number, (model, _) in enumerate(devices))


def pwl(time, values):
    pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(time, values)]
    return "pwl(\n+ " + "\n+ ".join(" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)) + " )"


def gm_over_period(run):
    """gm of the pair device over the steady window of an oscillator run, from a replica driven by its node voltages.

    A replica is used because the extracted core renumbers its devices, so @m probes of the oscillator fail there.
    """
    model, sizes = device(*PAIR[:2])
    data, window = run["data"], run["window"]
    time = data["time"][window]
    sources = []
    for name, net in zip(("vdrain d", "vgate g", "vsource s", "vbulk b"), PAIR[2]):
        if net == "0":
            sources.append(f"{name} 0 0")
        else:
            sources.append(f"{name} 0 {pwl(time - time[0], column(data, f'v({net})')[window])}")
    probe = f"@n.xmreplica.n{model}[gm]"
    step = float(np.median(np.diff(time)))
    body = [*sources, f"XMreplica d g s b {model} {sizes}",
            ".control", "set wr_singlescale", "set wr_vecnames", f"save {probe}",
            f"tran {step:.3g} {time[-1] - time[0]:.9g} 0 {step:.3g}", f"let gm = {probe}", "wrdata pn_pair_gm.txt gm",
            ".endc"]
    rig.run("pn_pair_gm", "\n".join(body))
    replica = rig.table("pn_pair_gm")
    span = time[-1] - time[0]
    if replica["time"][0] > 0 or replica["time"][-1] < span * (1 - 1e-6):
        raise measure.MeasureError(f"pn_pair_gm covers {replica['time'][0]:.4g} to {replica['time'][-1]:.4g} s, not 0 to {span:.4g} s")
    return time, np.interp(time - time[0], replica["time"], column(replica, "gm"))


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
            f"let transfer = mag({rig.tail_current()})", "print transfer", ".endc"]
    return rig.printed(rig.run("pn_transfer", "\n".join(body)), "transfer")


def gate_noise(code):
    """Voltage noise across section B's varactor at the offset, from its gate feed and bias, by .noise.

    vctrl is driven through 1 milliohm here, because the loop filter's own noise moves both sections alike and is the PLL's term.
    """
    corner = rig.corner()
    gate = rig.block_net("vco_core", "xtank.gbp")
    body = [rig.flat_top(), rig.sources(corner["vdd"], corner["ibias"], code, VCTRL, vctrl_ohms=1e-3), ".control",
            "alter @vtune[acmag] = 1", f"noise v({gate}, vctrl) vtune lin 3 0.9e6 1.1e6", "setplot previous",
            "let svgate = onoise_spectrum[1] * onoise_spectrum[1]", "print svgate", ".endc"]
    return rig.printed(rig.run("pn_gate_noise", "\n".join(body)), "svgate")


def main():
    corner = rig.corner()
    temperature = corner["temp"] + 273.15
    current = rig.tail_current()
    sweep = Sweep("pn", probes=(current, *[f"v({net})" for net in PAIR[2] if net != "0"]))
    code = sweep.code()
    centre = sweep.run(code, VCTRL)
    f0, q, rp = tank_impedance(code)

    block, held = bias_block(rig.flat_top())
    tail_device = tail_part()
    nets = {net for part in (PAIR, tail_device) for net in part[2] if net != "0"}
    volts = operating_point(code, sorted(nets | set(held)))
    pair = drain_noise("pn_pair_noise", PAIR, volts)
    tail = drain_noise("pn_tail_noise", tail_device, volts)
    tail_noise = bias_noise(code, volts, block, held, tail_device[2][1])

    # The replica's white level and gm set gamma_tail, because the noise factor wants the tail's channel noise near 2f0,
    # where the gate filter has long removed the gate's share. The AM-to-PM term takes the whole block's noise.
    gamma_pair = leeson.gamma(pair["white"], pair["gm"], temperature)
    gamma_tail = leeson.gamma(tail["white"], tail["gm"], temperature)
    transfer = tail_transfer(code, centre["f_hz"])
    factor = leeson.noise_factor(gamma_pair, gamma_tail, tail["gm"], rp, transfer)
    gm_side = side_gm(volts)

    # FLICKER UPCONVERSION
    # XMpa's drain current leaves tankp, so its impulse sensitivity is the negative slope of v(tankp) - v(tankn).
    time, gm = gm_over_period(centre)
    sensitivity = isf.effective_isf(time, column(centre["data"], "vtank")[centre["window"]], gm, periods=10)
    f3 = pair["corner"] * sensitivity["ratio"]
    terms = leeson.leeson_terms(OFFSET, centre["f_hz"], q, rp, centre["tank_v"], factor, f3, temperature)
    device_corner = leeson.leeson_dbc(OFFSET, centre["f_hz"], q, rp, centre["tank_v"], factor, pair["corner"], temperature)

    # AM-TO-PM
    # Tail noise at 1 MHz moves the amplitude and so the frequency; df/dI from runs at ibias +-5 %.
    up = steady("pn_ibias_up", code, VCTRL, ibias=1.05 * corner["ibias"], probes=(current,))
    down = steady("pn_ibias_down", code, VCTRL, ibias=0.95 * corner["ibias"], probes=(current,))
    tail_up, tail_down = (abs(column(run["data"], current)[run["window"]].mean()) for run in (up, down))
    dfdi = (up["f_hz"] - down["f_hz"]) / (tail_up - tail_down)
    ampm = leeson.ampm_dbc(tail_noise, dfdi, OFFSET)

    # BIAS RESISTOR TERM
    # Each gate of section B moves at most half the local Kvco, so this bounds the term from above.
    early = steady("pn_vctrl_low", code, VCTRL - 0.05)
    late = steady("pn_vctrl_high", code, VCTRL + 0.05)
    kvco = (late["f_hz"] - early["f_hz"]) / 0.1
    bias = 10 * np.log10(2 * (kvco / 2) ** 2 * gate_noise(code) / (2 * OFFSET ** 2))

    total = leeson.power_sum_dbc(terms["total_dbc"], ampm, bias)
    print("l_1mhz_dbc is a model estimate, the Leeson form with f3 from the impulse sensitivity power-summed with the "
          "AM-to-PM and gate-feed terms. l_device_corner_dbc is the Leeson form with the pair device's own flicker "
          "corner as f3, a pessimistic bound on l_leeson_dbc. The AM-to-PM term takes the tail noise of the whole "
          "bias block (tail_noise_pa), and tail_replica_noise_pa is that of a lone tail device at the same point.")
    rig.report({
        "l_1mhz_dbc": total,
        "l_leeson_dbc": terms["total_dbc"],
        "l_ampm_dbc": ampm,
        "l_bias_dbc": bias,
        "l_device_corner_dbc": device_corner,
        "code": code,
        "f0_ghz": centre["f_hz"] / 1e9,
        "tank_amp_v": centre["tank_v"],
        "tail_ma": abs(column(centre["data"], current)[centre["window"]].mean()) * 1e3,
        "q_tank": q,
        "rp_ohm": rp,
        "gm_side_ms": gm_side * 1e3,
        "loop_gain": gm_side * rp / 2,
        "noise_factor": factor,
        "gamma_pair": gamma_pair,
        "gamma_tail": gamma_tail,
        "tail_noise_pa": np.sqrt(tail_noise) * 1e12,
        "tail_replica_noise_pa": np.sqrt(tail["at_offset"]) * 1e12,
        "h_2f0": transfer,
        "f1f_khz": pair["corner"] / 1e3,
        "isf_c0": sensitivity["c0"],
        "isf_crms": sensitivity["crms"],
        "isf_ratio": sensitivity["ratio"],
        "f3_khz": f3 / 1e3,
        "thermal_db": terms["thermal_db"],
        "resonator_db": terms["resonator_db"],
        "flicker_db": terms["flicker_db"],
        "dfdi_mhz_ma": dfdi / 1e9,
        "kvco_mhz_v": kvco / 1e6,
        "fom_db": leeson.fom_db(total, centre["f_hz"], OFFSET, corner["vdd"] * centre["current_a"]),
    })


if __name__ == "__main__":
    try:
        main()
    except (rig.SimulationError, measure.MeasureError) as error:
        sys.exit(f"pn: {error}")

import sys

import numpy as np

from brisktank import measure, rig

CODE = 3
VCTRL = 0.6
FILTER_NET = ("vco_bias", "gate")
PROBE_HZ = 1e6

# The MIM array that the MOS capacitor replaced, as the reference for its capacitance at each corner
MIM_UNITS = 14
MIM_SIDE = "70u"


def operating_point():
    """The filter node, ibias and the tail current of the enabled oscillator at its DC point."""
    corner = rig.corner()
    gate, tail = rig.block_net(*FILTER_NET), rig.tail_current()
    body = [rig.flat_top(), rig.sources(corner["vdd"], corner["ibias"], CODE, VCTRL), ".control", "op",
            f"print v(ibias) v({gate})", f"let tail = abs({tail})", "print tail", ".endc"]
    log = rig.run("gate_filter_op", "\n".join(body))
    return rig.printed(log, "v(ibias)"), rig.printed(log, f"v({gate})"), rig.printed(log, "tail")


def node_capacitance():
    """Capacitance of the filter node at its own DC voltage, from its admittance at 1 MHz in the whole oscillator.

    The filter resistor's path to the reference diode is real at 1 MHz, so the imaginary part is the node's capacitance.
    """
    corner = rig.corner()
    gate = rig.block_net(*FILTER_NET)
    body = [rig.flat_top(), rig.sources(corner["vdd"], corner["ibias"], CODE, VCTRL),
            f"iprobe 0 {gate} dc 0 ac 1", ".control", f"ac lin 1 {PROBE_HZ:.6g} {PROBE_HZ:.6g}",
            f"let susceptance = imag(1 / v({gate}))", "print susceptance", ".endc"]
    log = rig.run("gate_filter_ac", "\n".join(body))
    return rig.printed(log, "susceptance") / (2 * np.pi * PROBE_HZ)


def mim_array():
    """Capacitance of the replaced MIM array at this corner."""
    units = [f"XCunit{number} plate 0 cap_cmim w={MIM_SIDE} l={MIM_SIDE}" for number in range(MIM_UNITS)]
    body = ["vplate plate 0 dc 0.4 ac 1", *units, ".control", f"ac lin 1 {PROBE_HZ:.6g} {PROBE_HZ:.6g}",
            "let susceptance = imag(-i(vplate))", "print susceptance", ".endc"]
    log = rig.run("gate_filter_mim", "\n".join(body))
    return rig.printed(log, "susceptance") / (2 * np.pi * PROBE_HZ)


def main():
    corner = rig.corner()
    reference, gate, tail = operating_point()
    capacitance, mim = node_capacitance(), mim_array()
    if capacitance <= 0 or mim <= 0:
        raise measure.MeasureError(f"capacitances of {capacitance:.4g} F and {mim:.4g} F are not physical")
    print("drop_mv is the DC drop across the gate filter resistor that the gate current of its capacitor and of the "
          "tail makes. tail_excess_pct is the tail current's excess over 68 times the ibias source's current, which the "
          "1 Mohm across that source also feeds.")
    rig.report({
        "drop_mv": (reference - gate) * 1e3,
        "filter_pf": capacitance * 1e12,
        "mim_array_pf": mim * 1e12,
        "capacitance_ratio": capacitance / mim,
        "gate_v": gate,
        "tail_ma": tail * 1e3,
        "tail_excess_pct": 100 * (tail / (rig.MIRROR * corner["ibias"]) - 1),
    })


if __name__ == "__main__":
    try:
        main()
    except (rig.SimulationError, measure.MeasureError) as error:
        sys.exit(f"gate_filter: {error}")

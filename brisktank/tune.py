import sys

import numpy as np

from brisktank import measure, rig
from brisktank.oscillator import Sweep
from brisktank.waves import column

VCTRL = [round(0.2 + 0.1 * step, 1) for step in range(9)]


# DEVICE STRESS
# Gate against channel of both varactor sections and the pair, and each bank plate against the bit
# on its switch and pull-device gates. The buffer followers are left out, near 0.6 V by estimate.
def stress_pairs():
    gates = [rig.block_net("vco_core", f"xtank.{net}") for net in ("gbp", "gbn")]
    return [("tankp", "vctrl"), ("tankn", "vctrl"), *[(gate, "vctrl") for gate in gates],
            ("tankp", "common"), ("tankn", "common"), ("tankp", "tankn"), *rig.core_plates()]


def stress(run, pairs):
    data, window = run["data"], run["window"]
    return max(float(np.abs(column(data, f"v({a})")[window] - column(data, f"v({b})")[window]).max())
               for a, b in pairs)


def main():
    pairs = stress_pairs()
    nodes = sorted({node for pair in pairs for node in pair})
    sweep = Sweep("tune", probes=tuple(f"v({node})" for node in nodes))
    choice = sweep.choose()
    runs = [sweep.run(choice.code, vctrl) for vctrl in VCTRL]
    frequencies = np.array([run["f_hz"] for run in runs])
    for vctrl, run in zip(VCTRL, runs):
        print(f"at {vctrl:.1f} V: {run['f_hz'] / 1e9:.5f} GHz, tank {run['tank_v']:.4f} V, buffer {run['buffer_v']:.4f} V,"
              f" stress {stress(run, pairs):.4f} V")
    rig.report({
        "code": choice.code,
        "f_low_ghz": choice.f_low_hz / 1e9,
        "f_high_ghz": choice.f_high_hz / 1e9,
        "low_margin_mhz": choice.low_margin_hz / 1e6,
        "high_margin_mhz": choice.high_margin_hz / 1e6,
        "kvco_max_mhz_v": measure.worst_step_slope(np.array(VCTRL), frequencies) / 1e6,
        "tank_amp_v": min(run["tank_v"] for run in runs),
        "buf_amp_v": min(run["buffer_v"] for run in runs),
        "stress_v": max(stress(run, pairs) for run in runs),
        "tail_headroom_mv": min(run["tail_headroom_v"] for run in runs) * 1e3,
        "sink_headroom_mv": min(run["sink_headroom_v"] for run in runs) * 1e3,
        "search_runs": choice.evaluations,
    })


if __name__ == "__main__":
    try:
        main()
    except (rig.SimulationError, measure.MeasureError) as error:
        sys.exit(f"tune: {error}")

import argparse
import sys

import numpy as np

from brisktank import measure, rig
from brisktank.oscillator import STEP, Sweep, steady
from brisktank.waves import column

VCTRL = 0.6
EN_AT = 2e-9

# The tank passes 90 % near 10 ns after enable at ss_cold, so a record of 45 ns holds it and two tail windows.
# A start too slow for that record is run again over 110 ns, past the 100 ns limit.
RECORDS = (45e-9, 110e-9)
KICK = 2.2  # volts on 1 fF, about 0.5 mV on each side of the tank


def kicked(name, code, kick, stop, enable=True, step=STEP):
    """The whole oscillator from its disabled operating point, the tank kicked by a 1 ps edge through 1 fF a side.

    rshunt puts 1e15 ohm from every node to ground, because with the tail switch off the tail's source node
    has only junction leakage, and at tt ngspice stopped at the first time point without it.
    """
    corner = rig.corner()
    vdd = corner["vdd"]
    kick_at = EN_AT + 50e-12
    en_at = EN_AT if enable else 1.0
    probe = rig.tail_current()
    body = [rig.flat_top(), rig.sources(vdd, corner["ibias"], code, VCTRL, en_at=en_at),
            f"vkickp kickp 0 pwl(0 0 {kick_at:.6g} 0 {kick_at + 1e-12:.6g} {kick:.6g})", "ckickp kickp tankp 1f",
            f"vkickn kickn 0 pwl(0 0 {kick_at:.6g} 0 {kick_at + 1e-12:.6g} {-kick:.6g})", "ckickn kickn tankn 1f",
            ".option vntol=1e-9 rshunt=1e15",
            ".control", "set wr_singlescale", "set wr_vecnames", f"save tankp tankn en {probe}",
            f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
            "let vtank = v(tankp) - v(tankn)", "let ven = v(en)",
            f"wrdata {name}.txt vtank ven {probe}", ".endc"]
    rig.run(name, "\n".join(body))
    data = rig.table(name)
    time, tank = data["time"], column(data, "vtank")
    after = (time > kick_at) & (time < kick_at + 0.5e-9)
    if not after.any():
        raise measure.MeasureError(f"{name}: no sample after the kick")
    return time, tank, column(data, "ven"), float(np.abs(tank[after]).max()), np.abs(column(data, probe))


def options():
    parser = argparse.ArgumentParser(prog="python3 -m brisktank.startup")
    parser.add_argument("--start-mv", type=float, default=1.0, help="differential start on the tank")
    parser.add_argument("--step-scale", type=float, default=1.0, help="factor on the time step of the start-up run")
    found = parser.parse_args()
    if not (0 < found.start_mv <= 10 and 0 < found.step_scale <= 1):
        parser.error("start must lie in (0, 10] mV and the step factor in (0, 1]")
    return found


def main():
    found = options()
    vdd = rig.corner()["vdd"]
    code = Sweep("startup").code()

    # FINAL AMPLITUDE AND POWER
    # Taken from a run that starts at the enabled operating point, so a slow drift of the tail after enable can't hide.
    probe = rig.tail_current()
    enabled = steady("startup_enabled", code, VCTRL, probes=(probe,))
    settled_tail = abs(column(enabled["data"], probe)[enabled["window"]].mean())
    final = enabled["tank_v"]

    # KICK CALIBRATION
    # The tail stays off, so the kick alone sets the start; it is scaled to the wanted start, 1 mV unless told.
    _, _, _, start, _ = kicked("startup_kick", code, KICK, EN_AT + 0.6e-9, enable=False)
    kick = KICK * found.start_mv * 1e-3 / start

    # START-UP FROM ENABLE
    for record in RECORDS:
        time, tank, en, start, tail = kicked("startup_run", code, kick, EN_AT + record, step=STEP * found.step_scale)
        if measure.envelope(time, tank)[1][-1] >= 0.9 * final:
            break
    rising = np.flatnonzero((en[:-1] < vdd / 2) & (en[1:] >= vdd / 2))
    if len(rising) != 1:
        raise measure.MeasureError(f"en crossed half of vdd {len(rising)} times")
    index = rising[0]
    en_half = time[index] + (vdd / 2 - en[index]) * (time[index + 1] - time[index]) / (en[index + 1] - en[index])
    centres, amplitudes = measure.envelope(time, tank)
    np.savetxt(rig.folder() / "startup_envelope.csv", np.column_stack([(centres - en_half) * 1e9, amplitudes]),
               fmt="%.6g", delimiter=",", header="time_ns,envelope_v", comments="")

    # TAIL AFTER ENABLE
    # The lowest 10 ns mean of the tail current from 20 ns after en, against the enabled run.
    edges = np.arange(en_half + 20e-9, time[-1] - 10e-9 + 1e-12, 10e-9)
    windows = [tail[(time >= edge) & (time < edge + 10e-9)].mean() for edge in edges]
    if not windows:
        raise measure.MeasureError("the start-up record is too short for the tail check")
    rig.report({
        "code": code,
        "start_mv": start * 1e3,
        "t90_ns": measure.settling_time(time, tank, final, en_half) * 1e9,
        "growth_ns": measure.growth_time(time[time > en_half], tank[time > en_half], 3 * start, 0.2 * final) * 1e9,
        "final_amp_v": final,
        "tail_shortfall_pct": 100 * (1 - min(windows) / settled_tail),
        "tail_ma": settled_tail * 1e3,
        "tail_excess_pct": 100 * (settled_tail / (rig.MIRROR * rig.corner()["ibias"]) - 1),
        "power_mw": vdd * enabled["current_a"] * 1e3,
        "tail_headroom_mv": enabled["tail_headroom_v"] * 1e3,
        "sink_headroom_mv": enabled["sink_headroom_v"] * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (rig.SimulationError, measure.MeasureError) as error:
        sys.exit(f"startup: {error}")

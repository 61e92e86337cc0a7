import sys

from brisktank import measure, rig
from brisktank.oscillator import SETTLED
from brisktank.waves import column


def main():
    data = rig.table("osc")
    time, tank = data["time"], column(data, "vtank")
    if time[-1] < 29.9e-9:
        raise measure.MeasureError(f"osc.txt ends at {time[-1]:.4g} s, short of the 30 ns run")
    change = measure.drift(time, tank)
    if abs(change) > SETTLED:
        raise measure.MeasureError(f"the tank amplitude still moves by {100 * change:.2f} % over the last 20 periods")
    frequency = measure.frequency(time, tank)
    start = measure.rising_crossings(time, tank)[-21]
    window = time >= start
    rig.report({
        "f_ghz": frequency / 1e9,
        "tank_amp_v": measure.amplitude(time, tank),
        "buf_amp_v": measure.amplitude(time, column(data, "vout")),
        "current_ma": column(data, "isupply")[window].mean() * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (rig.SimulationError, measure.MeasureError) as error:
        sys.exit(f"osc: {error}")

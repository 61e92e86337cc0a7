import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)

# LIMITS
# The specification's rows that the osc and tune benches print, with the figure each judges. The headroom rows are
# judged on the startup bench in CI, and the tune bench prints the same figures over 0.2 to 1.0 V.
ROWS = [("function_corners", "osc", "f_ghz", 2.25, 2.65), ("band_low", "tune", "f_low_ghz", None, 2.400),
        ("band_high", "tune", "f_high_ghz", 2.4835, None), ("kvco", "tune", "kvco_max_mhz_v", None, 300),
        ("tank_amplitude", "tune", "tank_amp_v", 0.4, None), ("buffer_amplitude", "tune", "buf_amp_v", 0.2, None),
        ("band_low_guard", "tune", "low_margin_mhz", 5, None), ("tail_headroom", "tune", "tail_headroom_mv", 80, None),
        ("sink_headroom", "tune", "sink_headroom_mv", 50, None), ("device_stress", "tune", "stress_v", None, 1.65)]


class ReportError(Exception):
    pass


def figures(folder):
    """Figures that one run printed as 'name = number', from its command or post-processing log."""
    for name in ("command.log", "post.log"):
        log = folder / name
        if log.is_file():
            found = {key: float(value) for key, value in FIGURE.findall(log.read_text())}
            if not found:
                raise ReportError(f"{log} holds no figure")
            return found
    raise ReportError(f"{folder} has no command.log or post.log")


def runs(out, bench):
    folder = out / "spec" / bench
    if not folder.is_dir():
        raise ReportError(f"{folder} is missing: run the sweep first")
    return {run.name: figures(run) for run in sorted(folder.iterdir()) if run.is_dir()}


def judged(value, low, high):
    missed = (low is not None and value < low) or (high is not None and value > high)
    return f"**{value:.4g}**" if missed else f"{value:.4g}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


# CORNER TABLE

def corners(build, names):
    osc, tune = runs(build / "osc", "osc"), runs(build / "tune", "tune")
    missing = [name for name in names if name not in osc or name not in tune]
    if missing:
        raise ReportError(f"no osc or tune run for {', '.join(missing)}")

    rows, misses = [], []
    for name in names:
        cells = [name, f"{int(tune[name]['code'])}"]
        for row, bench, figure, low, high in ROWS:
            value = (osc if bench == "osc" else tune)[name][figure]
            cells.append(judged(value, low, high))
            if cells[-1].startswith("**"):
                misses.append(f"{row} at {name}: {value:.4g}")
        rows.append(cells)
    header = ["corner", "code", "f 0.6 V", "f 0.2 V", "f 1.0 V", "Kvco", "tank", "buffer", "guard", "tail", "sink", "stress"]
    return table(header, rows), misses


def mismatch(build):
    samples = {name: run for name, run in runs(build / "mismatch", "osc").items() if "_sample_" in name}
    if len(samples) < 50:
        raise ReportError(f"{len(samples)} mismatch samples, the sweep asks for 50")
    frequency = np.array([run["f_ghz"] for run in samples.values()])
    amplitude = np.array([run["tank_amp_v"] for run in samples.values()])
    header = ["figure", "least", "mean", "greatest", "sigma"]
    rows = [[label, f"{values.min():.4f}", f"{values.mean():.4f}", f"{values.max():.4f}", f"{values.std(ddof=1):.4f}"]
            for label, values in (("f at code 3, 0.6 V (GHz)", frequency), ("tank amplitude (V)", amplitude))]
    misses = [f"function_mismatch sample {name}: {run['f_ghz']:.4g} GHz" for name, run in samples.items()
              if not 2.400 <= run["f_ghz"] <= 2.4835]
    misses += [f"amplitude_mismatch sample {name}: {run['tank_amp_v']:.4g} V" for name, run in samples.items()
               if run["tank_amp_v"] < 0.4]
    return table(header, rows), misses, len(samples)


def startup(build):
    benches = [("startup", "1 mV"), ("startup_half_mv", "0.5 mV"), ("startup_double_mv", "2 mV"),
               ("startup_half_step", "1 mV, step halved")]
    rows = []
    for bench, label in benches:
        run = runs(build / "startup", bench).get("ss_cold")
        if run is None:
            raise ReportError(f"no {bench} run at ss_cold")
        rows.append([label, f"{run['start_mv']:.3f}", f"{run['t90_ns']:.2f}", f"{run['growth_ns']:.3f}"])
    return table(["start", "measured start (mV)", "t90 (ns)", "growth time constant (ns)"], rows)


def corner_document(build, names, commit):
    lines, misses = corners(build, names)
    spread, sample_misses, count = mismatch(build)
    text = ["Corners outside CI", "==================", "",
            f"Written by ``sweeps/report.py`` from ``make corners`` on commit {commit}, on the netlists that"
            " signoff/vco.toml simulates: vco_core extracted from its layout, the other blocks as schematics with"
            " estimated wire loads. Figures in bold miss the specification's limit.", "",
            "Whole range", "-----------", "",
            "Every process corner at 1.08 and 1.32 V and at -40 and 85 C, with the passives on the corner's own side"
            " and crossed (wcs or bcs in the name), with ibias at 45 uA for wcs passives and 55 uA for bcs passives;"
            " bcs with 45 uA and wcs with 55 uA were not run. Frequencies are in GHz, at 0.6 V with the nominal code 3"
            " (osc bench) and at 0.2 and 1.0 V with the chosen code (tune bench), Kvco in MHz/V,"
            " amplitudes in V peak differential, and the guard in MHz under 2.400 GHz. Tail and sink are the least"
            " Vds - Vdsat of the tail and its cascode and of the buffer sinks in the tune bench over 0.2 to 1.0 V, in mV,"
            " against the own"
            " rows tail_headroom and sink_headroom. Stress is the largest gate-to-channel voltage in the tune bench, in V,"
            " against the own row device_stress.", "", *lines, "",
            "Mismatch", "--------", "",
            f"The osc bench at typical over {count} mismatch samples with seed 1.", "", *spread, "",
            "Start-up", "--------", "",
            "The startup bench at ss_cold with three other starts and steps.", "", *startup(build), "",
            "Misses", "------", ""]
    found = misses + sample_misses
    text += [f"- {miss}" for miss in found] if found else ["None."]
    return "\n".join(text) + "\n"


# AMPLITUDE AGAINST CURRENT

def current_plot(build, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pn = runs(build / "current", "pn")
    if not pn:
        raise ReportError("no pn run in the current sweep")
    figure, (amplitude_axis, noise_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    lines = []
    for corner in ("tt", "ss_hot"):
        points = sorted((float(name.split("ibias_")[1]), run) for name, run in pn.items()
                        if name.startswith(corner + "_ibias_"))
        if len(points) < 3:
            raise ReportError(f"{len(points)} pn runs at {corner}, the sweep asks for 5")
        tail = np.array([run["tail_ma"] for _, run in points])
        amplitude = np.array([run["tank_amp_v"] for _, run in points])
        noise = np.array([run["l_1mhz_dbc"] for _, run in points])
        amplitude_axis.plot(tail, amplitude, "o-", label=corner)
        noise_axis.plot(tail, noise, "o-", label=corner)
        lines += [f"{corner} {ibias * 1e6:.0f} uA: tail {run['tail_ma']:.2f} mA, tank {run['tank_amp_v']:.3f} V,"
                  f" L(1 MHz) {run['l_1mhz_dbc']:.1f} dBc/Hz, loop gain {run.get('loop_gain', float('nan')):.2f}"
                  for ibias, run in points]
    amplitude_axis.set(xlabel="tail current (mA)", ylabel="tank amplitude (V peak diff.)")
    noise_axis.set(xlabel="tail current (mA)", ylabel="L(1 MHz), estimate (dBc/Hz)")
    for axis in (amplitude_axis, noise_axis):
        axis.grid(True, alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 5 and sys.argv[1] == "corners":
            names = sys.argv[3].split(",")
            Path("doc/corners.rst").write_text(corner_document(Path(sys.argv[2]), names, sys.argv[4]))
        elif len(sys.argv) == 4 and sys.argv[1] == "current":
            print(current_plot(Path(sys.argv[2]), sys.argv[3]))
        else:
            sys.exit("usage: report.py corners BUILD NAMES COMMIT | report.py current BUILD PNG")
    except (ReportError, KeyError, ValueError) as error:
        sys.exit(f"report: {error}")

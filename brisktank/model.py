import subprocess
import sys

import numpy as np

from brisktank import measure, rig, tuning
from brisktank.oscillator import Sweep
from brisktank.waves import column

SOURCE = rig.ROOT / "model" / "vco.va"
HOLD_OUT = tuning.HOLD_OUT

# TRANSISTOR RUNS
# The band search leaves the chosen code at 0.2 and 1.0 V. We add the chosen code at 0.4 and 0.8 V for the cubic,
# and the next code down (up from code 0) at 0.2 and 1.0 V, so the bank step is seen at both ends; runs the search
# already made are not repeated. Points spaced evenly around 0.6 V keep the hold-out fair, and eight runs a corner
# fit CI's time. With them the model missed 0.6 V by at most 0.162 % over the CI corners in make model on commit
# 6293e5f.
VCTRL = (0.2, 0.4, 0.8, 1.0)
STEP_VCTRL = (0.2, 1.0)

# MODEL RUN
STEPS = 50  # a period
PERIODS = 24  # measure.frequency takes the last 20 of them
START_TOLERANCE = 1e-3  # V


def transistor_points():
    sweep = Sweep("model")
    choice = sweep.choose()
    other = choice.code - 1 if choice.code > 0 else choice.code + 1
    for vctrl in VCTRL:
        sweep.run(choice.code, vctrl)
    for vctrl in STEP_VCTRL:
        sweep.run(other, vctrl)
    reference = sweep.run(choice.code, HOLD_OUT)
    return sweep, choice, reference


def compile_model():
    where = rig.folder()
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(where / "vco.osdi")], cwd=where,
                              capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise rig.SimulationError(f"openvaf did not run ({error})") from None
    (where / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (where / "vco.osdi").is_file():
        raise rig.SimulationError(f"openvaf failed on {SOURCE} (exit {done.returncode}); see {where / 'openvaf.log'}")
    return "vco.osdi"


def model_run(osdi, parameters, code, vctrl):
    """Frequency and amplitude of the Verilog-A model at one code and tuning voltage, from a transient."""
    vdd = rig.corner()["vdd"]
    bits = {name: ((code >> bit) & 1) * vdd for name, bit in (("b2", 2), ("b1", 1), ("b0", 0))}
    period = 1 / tuning.frequency(parameters, vctrl, code)
    step = period / STEPS
    inputs = {"vctrl": vctrl, **bits}
    lines = [f"vsupply vdd 0 {vdd}"]
    for name, level in bits.items():
        lines += [f"v{name} {name}_drive 0 {level}", f"r{name} {name}_drive {name} 1k"]
    lines += [f"vtune vctrl_drive 0 {vctrl}", "rtune vctrl_drive vctrl 10k", "ctune vctrl 0 10p",
              "nvco vdd 0 vctrl b2 b1 b0 tankp tankn div vco_model",
              ".model vco_model brisktank_vco " + " ".join(f"{name}={value!r}" for name, value in parameters.items())]

    # The phase node has no operating point, so the run starts from uic with the inputs set by .ic
    lines += [".ic " + " ".join(f"v({node})={level}" for node, level in inputs.items()),
              ".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {PERIODS * period:.6g} 0 {step:.4g} uic",
              "let vtank = v(tankp) - v(tankn)",
              "wrdata model_run.txt vtank " + " ".join(f"v({node})" for node in inputs), ".endc"]
    rig.run("model_run", "\n".join(lines))
    data = rig.table("model_run")

    # START POINT
    for node, level in inputs.items():
        first = float(column(data, f"v({node})")[0])
        if abs(first - level) > START_TOLERANCE:
            raise measure.MeasureError(f"model_run: {node} starts at {first:.6g} V, its source is at {level:.6g} V")

    time, tank = data["time"], column(data, "vtank")
    return measure.frequency(time, tank), measure.amplitude(time, tank)


def main():
    sweep, choice, reference = transistor_points()
    points = [(code, vctrl, run["f_hz"]) for (code, vctrl), run in sweep.runs.items()]
    fitted = tuning.fit(points, HOLD_OUT)
    parameters = dict(fitted.parameters)
    amplitudes = [run["tank_v"] for (code, vctrl), run in sweep.runs.items()
                  if code == choice.code and abs(vctrl - HOLD_OUT) > 1e-6]
    parameters["amplitude"] = float(np.mean(amplitudes))
    tuning.write_parameters(rig.folder() / "model_parameters.txt", parameters,
                            f"fitted at {rig.corner()['name']}, code {choice.code}, Vctrl {HOLD_OUT} V held out")

    f_model, amplitude_model = model_run(compile_model(), parameters, choice.code, HOLD_OUT)
    f_transistor = reference["f_hz"]
    for (code, vctrl), run in sorted(sweep.runs.items()):
        print(f"code {code} at {vctrl:.1f} V: {run['f_hz'] / 1e9:.5f} GHz transistors,"
              f" {tuning.frequency(parameters, vctrl, code) / 1e9:.5f} GHz fitted, tank {run['tank_v']:.4f} V")
    rig.report({
        "f_error_pct": 100 * abs(f_model - f_transistor) / f_transistor,
        "f_model_ghz": f_model / 1e9,
        "f_transistor_ghz": f_transistor / 1e9,
        "code": choice.code,
        "c_fixed_ff": parameters["c_fixed"] * 1e15,
        "c_step_ff": parameters["c_step"] * 1e15,
        "c_linear_ff_v": parameters["c_linear"] * 1e15,
        "c_square_ff_v2": parameters["c_square"] * 1e15,
        "c_cube_ff_v3": parameters["c_cube"] * 1e15,
        "amplitude_v": parameters["amplitude"],
        "model_amplitude_v": amplitude_model,
        "fit_rms_ff": fitted.rms_f * 1e15,
        "transistor_runs": len(sweep.runs),
    })


if __name__ == "__main__":
    try:
        main()
    except (rig.SimulationError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")

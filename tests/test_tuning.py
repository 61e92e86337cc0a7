import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import make_model_cases
from brisktank import measure, tuning
from brisktank.waves import MeasureError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

KNOWN = {"l": 2e-9, "c_fixed": 2.05e-12, "c_step": 42e-15, "c_linear": -0.55e-12, "c_square": 0.31e-12,
         "c_cube": -0.08e-12, "amplitude": 0.62}
VCTRL = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]


def curve(parameters, code, vctrl, bump=0.0):
    """Frequency of a tank whose capacitance gains a narrow bump at 0.6 V."""
    total = tuning.capacitance(tuning.frequency(parameters, vctrl, code), parameters["l"])
    total += bump * math.exp(-((vctrl - 0.6) / 0.02) ** 2)
    return 1 / (2 * math.pi * math.sqrt(parameters["l"] * total))


def sweep(parameters=KNOWN, code=3, bump=0.0):
    points = [(code, vctrl, curve(parameters, code, vctrl, bump)) for vctrl in VCTRL]
    points += [(other, vctrl, curve(parameters, other, vctrl, bump)) for other in (2, 4) for vctrl in (0.2, 1.0)]
    return points


# MODEL EQUATION

def test_frequency_of_known_tank():
    flat = dict(KNOWN, c_linear=0.0, c_square=0.0, c_cube=0.0, c_fixed=2.2e-12, c_step=0.0)
    assert tuning.frequency(flat, 0.6, 0) == pytest.approx(2.39935e9, rel=1e-5)


def test_frequency_falls_with_code_and_capacitance():
    assert tuning.frequency(KNOWN, 0.6, 4) < tuning.frequency(KNOWN, 0.6, 3)
    expected = 1 / (2 * math.pi * math.sqrt(2e-9 * (2.05e-12 + 3 * 42e-15 - 0.55e-12 * 0.6
                                                     + 0.31e-12 * 0.36 - 0.08e-12 * 0.216)))
    assert tuning.frequency(KNOWN, 0.6, 3) == pytest.approx(expected, rel=1e-12)


def test_frequency_rejects_negative_capacitance():
    with pytest.raises(MeasureError):
        tuning.frequency(dict(KNOWN, c_fixed=0.1e-12), 1.0, 0)


# FIT

def test_fit_recovers_known_curve():
    fitted = tuning.fit(sweep())
    for name in ("c_fixed", "c_step", "c_linear", "c_square", "c_cube"):
        assert fitted.parameters[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-20), name
    assert fitted.parameters["l"] == 2e-9
    assert fitted.rms_f < 1e-20
    assert fitted.points == len(sweep()) - 1


def test_fit_recovers_known_curve_in_any_order():
    points = sweep()
    assert tuning.fit(points[::-1]).parameters == pytest.approx(tuning.fit(points).parameters, rel=1e-9)


def test_held_out_point_is_left_out():
    points = sweep(bump=60e-15)
    held_out = tuning.fit(points)
    without = tuning.fit([point for point in points if point[1] != 0.6], hold_out=None)
    seen = tuning.fit(points, hold_out=None)
    assert held_out.points == without.points == seen.points - 1
    assert held_out.parameters == pytest.approx(without.parameters, rel=1e-9)

    # The bump is off every fitted point, so the held-out fit misses 0.6 V by all of it and the full fit by less
    truth = curve(KNOWN, 3, 0.6, bump=60e-15)
    held_error = tuning.frequency(held_out.parameters, 0.6, 3) / truth - 1
    seen_error = tuning.frequency(seen.parameters, 0.6, 3) / truth - 1
    assert held_error == pytest.approx(60e-15 / 2 / tuning.capacitance(truth), rel=0.05)
    assert 0 < seen_error < 0.9 * held_error
    assert abs(seen.parameters["c_fixed"] - held_out.parameters["c_fixed"]) > 1e-15
    assert held_out.rms_f < 1e-18 < seen.rms_f


@pytest.mark.parametrize("change", ["nan", "inf", "zero", "negative", "text", "pair", "code 8", "code 2.5"])
def test_garbled_sweep_fails(change):
    points = sweep()
    code, vctrl, _ = points[2]
    points[2] = {"nan": (code, vctrl, float("nan")), "inf": (code, vctrl, float("inf")),
                 "zero": (code, vctrl, 0.0), "negative": (code, vctrl, -2.4e9),
                 "text": (code, vctrl, "2.4 GHz"), "pair": (code, vctrl),
                 "code 8": (8, vctrl, 2.4e9), "code 2.5": (2.5, vctrl, 2.4e9)}[change]
    with pytest.raises(MeasureError):
        tuning.fit(points)


def test_duplicate_point_fails():
    points = sweep()
    with pytest.raises(MeasureError, match="twice"):
        tuning.fit(points + [points[1]])


def test_too_few_vctrl_after_hold_out_fails():
    points = [point for point in sweep() if point[1] in (0.2, 0.6, 0.8, 1.0)]
    with pytest.raises(MeasureError, match="cubic"):
        tuning.fit(points)
    assert tuning.fit(points, hold_out=None).points == len(points)


def test_one_code_fails():
    with pytest.raises(MeasureError, match="step"):
        tuning.fit([point for point in sweep() if point[0] == 3])


def test_step_seen_only_at_one_fitted_point_fails():
    points = [point for point in sweep() if point[0] == 3 and point[1] in (0.2, 0.4, 0.8)] + [(2, 1.0, 2.5e9)]
    with pytest.raises(MeasureError):
        tuning.fit(points)


def test_empty_sweep_fails():
    with pytest.raises(MeasureError):
        tuning.fit([])


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_parameters.txt"
    tuning.write_parameters(path, KNOWN, "fitted at tt")
    lines = path.read_text().splitlines()
    assert lines[0] == "# fitted at tt"
    assert lines[1:] == [f"{name} = {KNOWN[name]!r}" for name in tuning.NAMES]
    assert tuning.read_parameters(path) == KNOWN


def valid_text():
    return "".join(f"{name} = {value!r}\n" for name, value in KNOWN.items())


@pytest.mark.parametrize("change", [
    ("c_cube = -8e-14\n", ""),
    ("c_cube = -8e-14\n", "# c_cube = -8e-14\n"),
    ("l = 2e-09\n", "l = 2e-09\nl = 2e-09\n"),
    ("l = 2e-09\n", "l = 2e-09\nspeed = 3\n"),
    ("l = 2e-09\n", "l 2e-09\n"),
    ("l = 2e-09\n", "l = two\n"),
    ("l = 2e-09\n", "l = nan\n"),
    ("l = 2e-09\n", "l = -2e-09\n"),
    ("amplitude = 0.62\n", "amplitude = 0\n"),
    ("amplitude = 0.62\n", "amplitude = 0.62 V\n"),
])
def test_garbled_parameters_fail(tmp_path, change):
    text = valid_text()
    assert change[0] in text
    path = tmp_path / "model_parameters.txt"
    path.write_text(text.replace(*change))
    with pytest.raises(MeasureError):
        tuning.read_parameters(path)


def test_empty_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        tuning.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        tuning.read_parameters(tmp_path / "none.txt")


# GENERATED CORNER FILES

def test_generator_copies_every_corner(tmp_path):
    for corner in ("tt", "ff_hot"):
        folder = tmp_path / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        tuning.write_parameters(folder / "model_parameters.txt", dict(KNOWN, amplitude=0.5 + len(corner) / 100))
    make_model_cases.main(tmp_path / "run", "abc1234", ["tt", "ff_hot"], tmp_path)
    for corner in ("tt", "ff_hot"):
        text = (tmp_path / f"model_{corner}.txt").read_text()
        assert text.splitlines()[0].startswith("# Generated by tests/cases/make_model_cases.py from ")
        assert "abc1234" in text.splitlines()[0] and f"/{corner}/" in text.splitlines()[0]
        assert tuning.read_parameters(tmp_path / f"model_{corner}.txt")["amplitude"] == 0.5 + len(corner) / 100


def test_generator_fails_on_missing_corner(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    tuning.write_parameters(folder / "model_parameters.txt", KNOWN)
    with pytest.raises(SystemExit, match="ss_cold"):
        make_model_cases.main(tmp_path / "run", "abc1234", ["tt", "ss_cold"], tmp_path)
    assert not list(tmp_path.glob("model_*.txt"))


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_parameters_cover_the_band(corner):
    path = CASES / f"model_{corner}.txt"
    assert path.read_text().startswith("# Generated by tests/cases/make_model_cases.py")
    parameters = tuning.read_parameters(path)
    assert parameters["l"] == 2e-9
    assert 0.4 < parameters["amplitude"] < 1.2
    covering = [code for code in tuning.CODES if tuning.frequency(parameters, 0.2, code) <= 2.400e9
                and tuning.frequency(parameters, 1.0, code) >= 2.4835e9]
    assert covering


# VERILOG-A MODEL
# The compiled model must give the Python equation's frequency on its tank and a sixteenth of it on div

def test_verilog_a_model_matches_equation(tmp_path):
    done = subprocess.run(["openvaf", str(ROOT / "model" / "vco.va"), "-o", str(tmp_path / "vco.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    code, vctrl, vdd = 5, 0.45, 1.2
    period = 1 / tuning.frequency(KNOWN, vctrl, code)
    levels = {"b2": vdd, "b1": 0.0, "b0": vdd}
    deck = ["* model check", f"vsupply vdd 0 {vdd}", f"vtune vctrl 0 {vctrl}",
            *[f"v{name} {name} 0 {level}" for name, level in levels.items()],
            "nvco vdd 0 vctrl b2 b1 b0 tankp tankn div vco_model",
            ".model vco_model brisktank_vco " + " ".join(f"{name}={value!r}" for name, value in KNOWN.items()),
            ".control", "pre_osdi vco.osdi", "set wr_singlescale", "set wr_vecnames",
            f"tran {period / 50:.4g} {16 * 6 * period:.6g} 0 {period / 50:.4g} uic",
            "let vtank = v(tankp) - v(tankn)", "let vdiv = v(div) - 0.6", "let vcommon = (v(tankp) + v(tankn)) / 2",
            "wrdata check.txt vtank vdiv vcommon", ".endc", ".end", ""]
    (tmp_path / "check.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    data = read_table(tmp_path / "check.txt")
    time, tank = data["time"], column(data, "vtank")
    assert measure.frequency(time, tank) == pytest.approx(1 / period, rel=1e-5)
    assert measure.amplitude(time, tank) == pytest.approx(KNOWN["amplitude"], rel=1e-3)
    assert measure.frequency(time, column(data, "vdiv"), periods=4) == pytest.approx(1 / (16 * period), rel=1e-4)
    assert np.allclose(column(data, "vcommon"), vdd, atol=1e-6)

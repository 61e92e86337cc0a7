import re
from pathlib import Path

import pytest

import make_bandsel_cases
from brisktank import band, bandsel, bandsel_reset, rig, tuning
from brisktank.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TT = tuning.read_parameters(CASES / "model_tt.txt")
COMPARE = 2.395e9

CLEAN = {"vctrl_start": 0.2, "vctrl_source": 0.2, "b2_start": 0.0, "b2_source": 0.0, "b1_start": 0.0,
         "b1_source": 0.0, "b0_start": 0.0, "b0_source": 0.0, "b2_end": 0.0, "b1_end": 1.2, "b0_end": 1.2,
         "done_end": 1.2, "no_cover_end": 0.0}


def log(drop=(), **values):
    """An ngspice log of a finished run as the bench's deck prints it, code 3 unless told."""
    values = CLEAN | values
    lines = ["Operating point simulation skipped by 'uic',", "No. of Data Rows : 104452"]
    lines += [f"{name} = {value:.6e}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in values.items() if name not in drop]
    if "done_at" not in drop:
        lines.append("done_at             =  4.185112e-05")
    return "\n".join(lines) + "\n"


# SHIFTED CURVE

@pytest.mark.parametrize("volts", [0.2, -0.2])
def test_shift_moves_the_curve_along_vctrl(volts):
    shifted = bandsel.shift_vctrl(TT, volts)
    for vctrl in (0.2, 0.55, 1.0):
        for code in (0, 3, 7):
            assert tuning.frequency(shifted, vctrl, code) == pytest.approx(
                tuning.frequency(TT, vctrl - volts, code), rel=1e-12)


def test_shift_of_a_straight_line_known_answer():
    line = dict(TT, c_fixed=2.0e-12, c_linear=-0.5e-12, c_square=0.0, c_cube=0.0)
    shifted = bandsel.shift_vctrl(line, 0.2)
    assert shifted["c_fixed"] == pytest.approx(2.1e-12, rel=1e-12)
    assert shifted["c_linear"] == pytest.approx(-0.5e-12, rel=1e-12)


def test_shift_keeps_the_cube_and_the_bank():
    shifted = bandsel.shift_vctrl(TT, -0.2)
    for name in ("l", "c_step", "c_cube", "amplitude"):
        assert shifted[name] == TT[name]


# PLACED CODE

def test_placed_code_sits_at_its_frequency():
    placed = bandsel.place_code(TT, 3, 2.3945e9)
    assert tuning.frequency(placed, 0.2, 3) == pytest.approx(2.3945e9, rel=1e-12)
    assert placed["c_step"] == TT["c_step"]
    assert tuning.frequency(placed, 0.2, 4) < 2.3945e9


def test_unreachable_frequency_fails():
    with pytest.raises(MeasureError):
        bandsel.place_code(TT, 7, 20e9)


# EXPECTED AND ACCEPTED OUTCOMES

def test_one_count_is_1_25_mhz():
    assert bandsel.COUNT_HZ == pytest.approx(1.25e6, rel=1e-12)


def test_expected_code_follows_the_band_search():
    assert bandsel.expected(TT) == (3, 0)
    assert band.search_code(lambda code, vctrl: tuning.frequency(TT, vctrl, code)) == 3


@pytest.mark.parametrize("hertz, code, accepted", [
    (COMPARE - 0.5e6, 3, {(3, 0), (4, 0)}),
    (COMPARE + 0.5e6, 4, {(3, 0), (4, 0)}),
    (COMPARE - 3.5e6, 3, {(3, 0)}),
    (COMPARE + 3.5e6, 4, {(4, 0)}),
])
def test_code_near_the_compare(hertz, code, accepted):
    placed = bandsel.place_code(TT, 3, hertz)
    assert bandsel.expected(placed) == (code, 0)
    assert bandsel.accepted(placed) == accepted


def test_code_over_the_band_edge_is_never_accepted():
    placed = bandsel.place_code(TT, 3, 2.403e9)
    assert bandsel.accepted(placed, tolerance_hz=10e6) == {(4, 0)}


def test_no_code_covers():
    placed = bandsel.place_code(TT, 7, 2.420e9)
    assert bandsel.expected(placed) == (7, 1)
    assert bandsel.accepted(placed) == {(7, 1)}


def test_code_7_near_the_compare_accepts_either_flag():
    placed = bandsel.place_code(TT, 7, COMPARE + 0.5e6)
    assert bandsel.expected(placed) == (7, 1)
    assert bandsel.accepted(placed) == {(7, 0), (7, 1)}


# CASES

def test_committed_cases_are_the_generators(tmp_path):
    make_bandsel_cases.main(tmp_path)
    made = {path.name: path.read_text() for path in tmp_path.glob("*.txt")}
    committed = {path.name: path.read_text() for path in (CASES / "bandsel").glob("*.txt")}
    assert made == committed


def test_cases_hold_every_corner_shift_and_no_cover():
    found = bandsel.cases()
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        for suffix in ("", "_vctrl_up", "_vctrl_down"):
            assert corner + suffix in found
    outcomes = [bandsel.expected(parameters) for parameters in found.values()]
    assert (7, 1) in outcomes
    assert any(len(bandsel.accepted(parameters)) == 2 for parameters in found.values())


def test_empty_case_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        bandsel.cases(tmp_path)


# LOGIC FIGURES

def test_rtl_counts_as_the_bench_assumes():
    text = bandsel.RTL.read_text()
    for name, value in (("WINDOW", bandsel.WINDOW), ("SETTLE", bandsel.SETTLE)):
        found = re.search(rf"localparam int {name} = (\d+);", text)
        assert found and int(found[1]) == value, name


def test_run_outlasts_four_counts():
    assert bandsel.STOP > bandsel.START_AT + 4 * (bandsel.SETTLE + bandsel.WINDOW) / bandsel.REFERENCE_HZ


# COMPILED LOGIC

def test_compiled_rtl_has_timescale_and_ports(tmp_path):
    target = bandsel.compile_logic(tmp_path)
    assert bandsel.compiled_top(target.read_text()) == ((-9, -12), bandsel.PORTS)


def test_rtl_without_timescale_fails(tmp_path, monkeypatch):
    copy = tmp_path / "vco_bandsel.sv"
    copy.write_text(re.sub(r"(?m)^`timescale.*$", "", bandsel.RTL.read_text()))
    monkeypatch.setattr(bandsel, "RTL", copy)
    with pytest.raises(rig.SimulationError, match="timescale"):
        bandsel.compile_logic(tmp_path)


def test_compiled_top_reads_a_known_text():
    text = ('S_0x1 .scope module, "vco_bandsel" "vco_bandsel" 3 4;\n .timescale -9 -12;\n'
            '    .port_info 0 /INPUT 1 "clk_ref";\n    .port_info 1 /OUTPUT 3 "code";\n')
    assert bandsel.compiled_top(text) == ((-9, -12), [("input", 1, "clk_ref"), ("output", 3, "code")])
    with pytest.raises(rig.SimulationError):
        bandsel.compiled_top(text.replace(" .timescale -9 -12;\n", ""))
    with pytest.raises(rig.SimulationError):
        bandsel.compiled_top(text.replace("vco_bandsel", "other"))


# RUN LOG

def test_log_gives_the_code():
    outcome = bandsel.read_log("tt", log(), 1.2)
    assert (outcome.code, outcome.no_cover) == (3, 0)
    assert outcome.done_at == pytest.approx(41.85112e-6)
    assert bandsel.read_log("tt", log(b2_end=1.2, b1_end=0.0, b0_end=0.0), 1.2).code == 4


def test_log_with_mismatch_warning_fails():
    warning = "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator output counts: 5/0.\n"
    with pytest.raises(rig.SimulationError, match="mismatched"):
        bandsel.read_log("tt", warning + log(), 1.2)


def test_log_without_done_fails():
    text = log(drop=("done_at",)) + ("Error: measure  done_at  when(WHEN) : out of interval\n"
                                     " meas tran done_at when v(done)=0.6 rise=1 failed!\n")
    with pytest.raises(rig.SimulationError, match="done never rose"):
        bandsel.read_log("tt", text, 1.2)
    with pytest.raises(rig.SimulationError, match="done is at"):
        bandsel.read_log("tt", log(done_end=0.0), 1.2)


def test_log_with_ngspice_error_fails():
    with pytest.raises(rig.SimulationError, match="ngspice failed"):
        bandsel.read_log("tt", "Error: no such vector b2_end\n" + log(), 1.2)


@pytest.mark.parametrize("text", [log(b1_end="abc"), log(drop=("b0_end",)), log(no_cover_end="nan")])
def test_garbled_or_missing_result_fails(text):
    with pytest.raises(rig.SimulationError, match="unreadable"):
        bandsel.read_log("tt", text, 1.2)


def test_pins_off_their_sources_fail():
    with pytest.raises(rig.SimulationError, match="vctrl starts"):
        bandsel.read_log("tt", log(vctrl_start=0.15), 1.2)
    with pytest.raises(rig.SimulationError, match="b1 starts"):
        bandsel.read_log("tt", log(b1_start=0.6), 1.2)


def test_pin_between_levels_reads_unknown():
    assert [bandsel.level(volts, 1.2) for volts in (0.05, 0.6, 1.15)] == [0, None, 1]
    outcome = bandsel.read_log("tt", log(b2_end=0.6), 1.2)
    assert outcome.code is None
    assert bandsel.judge(TT, outcome)[1] == 1


# JUDGEMENT

def test_judge_passes_the_right_code():
    checks, failures, line = bandsel.judge(TT, bandsel.Outcome("tt", 3, 0, 41.85e-6))
    assert (checks, failures) == (2, 0)
    assert "=" not in line


def test_judge_counts_a_wrong_code_and_flag():
    assert bandsel.judge(TT, bandsel.Outcome("tt", 2, 0, 41.85e-6))[:2] == (2, 1)
    assert bandsel.judge(TT, bandsel.Outcome("tt", 7, 1, 55.65e-6))[:2] == (2, 2)


def test_judge_counts_a_failed_run():
    checks, failures, line = bandsel.judge(TT, bandsel.Outcome("tt", error="ngspice exit 1"))
    assert (checks, failures) == (2, 2)
    assert "run failed" in line


def test_failed_run_is_counted_and_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bandsel, "compile_logic", lambda folder: folder / "logic")
    monkeypatch.setattr(bandsel, "compile_model", lambda folder: folder / "vco.osdi")
    monkeypatch.setattr(bandsel, "cases", lambda: {"tt": TT, "ss_hot": TT})
    monkeypatch.setattr(bandsel, "run_case", lambda folder, name, *rest: (
        bandsel.Outcome(name, error="done never rose") if name == "ss_hot" else bandsel.Outcome(name, 3, 0, 41.85e-6)))
    with pytest.raises(SystemExit) as stop:
        bandsel.main(["bandsel", str(tmp_path)])
    assert stop.value.code not in (0, None)
    printed = capsys.readouterr().out
    assert "failures = 2\n" in printed and "checks = 4\n" in printed


def test_missing_logic_stops_at_the_mismatch_warning(tmp_path):
    osdi = bandsel.compile_model(tmp_path)
    outcome = bandsel.run_case(tmp_path, "tt", TT, osdi, tmp_path / "missing", 1.2)
    assert outcome.error and "mismatched" in outcome.error


# RESET TEST

def test_reset_report_known_answer():
    assert bandsel_reset.read_report("before reset 5 outputs unknown\nunknown_outputs = 0\n") == 0
    assert bandsel_reset.read_report("before reset 5 outputs unknown\nunknown_outputs = 2\n") == 2


@pytest.mark.parametrize("text", [
    "before reset 5 outputs unknown\n",
    "unknown_outputs = 0\n",
    "before reset 5 outputs unknown\nunknown_outputs = x\n",
    "before reset 5 outputs unknown\nunknown_outputs = 6\n",
    "before reset 0 outputs unknown\nunknown_outputs = 0\n",
    "before reset 5 outputs unknown\nunknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_reset_report_garbled_or_missing_fails(text):
    with pytest.raises(rig.SimulationError):
        bandsel_reset.read_report(text)


def test_reset_test_passes_the_logic(tmp_path):
    assert bandsel_reset.run(tmp_path) == 0


def test_reset_test_counts_an_output_left_out_of_reset(tmp_path, monkeypatch):
    copy = tmp_path / "vco_bandsel.sv"
    text = bandsel.RTL.read_text()
    copy.write_text(re.sub(r"(?m)^\s*done\s*<= 1'b0;\n", "", text, count=1))
    assert copy.read_text() != text
    monkeypatch.setattr(bandsel_reset, "RTL", copy)
    assert bandsel_reset.run(tmp_path) == 1

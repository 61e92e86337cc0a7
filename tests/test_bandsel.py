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

CLEAN = {"vctrl_start": 1.0, "vctrl_source": 1.0, "b2_start": 0.0, "b2_source": 0.0, "b1_start": 0.0,
         "b1_source": 0.0, "b0_start": 0.0, "b0_source": 0.0, "b2_end": 0.0, "b1_end": 1.2, "b0_end": 1.2,
         "done_end": 1.2, "no_cover_end": 0.0}
BETWEEN = {"vctrl_between": 0.2000363, "b2_between": 1.2, "b1_between": 1.2, "b0_between": 1.2,
           "done_between": 1.2, "no_cover_between": 1.2, "first_done": 5.565112e-05, "second_done": 9.901112e-05}


def log(drop=(), **values):
    """An ngspice log of a finished run as the bench's deck prints it, code 7 with no_cover then code 3 unless told."""
    lines = ["Operating point simulation skipped by 'uic',", "No. of Data Rows : 228422"]
    lines += [f"{name} = {value:.6e}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in (CLEAN | {name: value for name, value in values.items() if name in CLEAN}).items()
              if name not in drop]
    lines += [f"{name:<20}=  {value:.6e}" if isinstance(value, float) else f"{name:<20}=  {value}"
              for name, value in (BETWEEN | {name: value for name, value in values.items() if name in BETWEEN}).items()
              if name not in drop]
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


def test_first_search_runs_at_1_v():
    assert bandsel.SEARCHES == (1.0, 0.2)
    assert bandsel.expected(TT, 1.0) == (7, 1)
    assert band.search_code(lambda code, vctrl: tuning.frequency(TT, vctrl, code), vctrl_low=1.0,
                            band_low_hz=COMPARE, guard_hz=0.0) == 7
    placed = bandsel.place_code(TT, 5, COMPARE - 3.5e6, vctrl=1.0)
    assert bandsel.expected(placed, 1.0) == (5, 0)
    assert bandsel.accepted(placed, 1.0) == {(5, 0)}


@pytest.mark.parametrize("hertz, code, accepted", [
    (COMPARE - 0.5e6, 3, {(3, 0)}),
    (COMPARE - 0.1e6, 3, {(3, 0), (4, 0)}),
    (COMPARE + 0.5e6, 4, {(3, 0), (4, 0)}),
    (COMPARE + 1.5e6, 4, {(4, 0)}),
    (COMPARE - 3.5e6, 3, {(3, 0)}),
    (COMPARE + 3.5e6, 4, {(4, 0)}),
])
def test_code_near_the_compare(hertz, code, accepted):
    placed = bandsel.place_code(TT, 3, hertz)
    assert bandsel.expected(placed) == (code, 0)
    assert bandsel.accepted(placed) == accepted


@pytest.mark.parametrize("counts, accepted", [
    (1.0 - 0.01, {(3, 0), (4, 0)}),
    (1.0 + 0.01, {(4, 0)}),
    (-0.1 + 0.01, {(3, 0), (4, 0)}),
    (-0.1 - 0.01, {(3, 0)}),
])
def test_compare_range_is_one_count_over_and_a_tenth_under(counts, accepted):
    placed = bandsel.place_code(TT, 3, COMPARE + counts * bandsel.COUNT_HZ)
    assert bandsel.accepted(placed) == accepted


def test_code_under_the_band_edge_is_accepted_only_within_the_range():
    placed = bandsel.place_code(TT, 3, 2.3995e9)
    assert bandsel.accepted(placed) == {(4, 0)}
    assert bandsel.accepted(placed, above=3.7) == {(3, 0), (4, 0)}


def test_no_code_covers():
    placed = bandsel.place_code(TT, 7, 2.420e9)
    assert bandsel.expected(placed) == (7, 1)
    assert bandsel.accepted(placed) == {(7, 1)}


def test_code_7_near_the_compare_accepts_either_flag():
    placed = bandsel.place_code(TT, 7, COMPARE + 0.5e6)
    assert bandsel.expected(placed) == (7, 1)
    assert bandsel.accepted(placed) == {(7, 0), (7, 1)}


def test_code_0_covers():
    placed = bandsel.place_code(TT, 0, COMPARE - 3.5e6)
    assert bandsel.expected(placed) == (0, 0)
    assert bandsel.accepted(placed) == {(0, 0)}


# DEAD LO

def test_held_div_gives_code_0_and_no_cover():
    for vctrl in bandsel.SEARCHES:
        assert bandsel.expected(TT, vctrl, held_low=True) == (0, 1)
        assert bandsel.accepted(TT, vctrl, held_low=True) == {(0, 1)}


def test_lo_under_the_floor_sets_no_cover():
    slow = bandsel.place_code(TT, 0, 1.5e9)
    assert bandsel.FLOOR_HZ == pytest.approx(1280 * bandsel.COUNT_HZ, rel=1e-12)
    assert bandsel.expected(slow) == (0, 1)
    assert bandsel.search(bandsel.place_code(TT, 0, 1.7e9), COMPARE) == (0, 0)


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
    assert (7, 1) in outcomes and (0, 0) in outcomes
    assert any(len(bandsel.accepted(parameters)) == 2 for parameters in found.values())
    assert all(name in found for name in bandsel.DIV_HELD_LOW)


def test_first_searches_leave_results_to_clear():
    found = bandsel.cases()
    live = {name: parameters for name, parameters in found.items() if name not in bandsel.DIV_HELD_LOW}
    first = {name: bandsel.expected(parameters, 1.0) for name, parameters in live.items()}
    assert sum(outcome[1] for outcome in first.values()) >= 2
    assert all(first[name][0] >= bandsel.expected(parameters)[0] for name, parameters in live.items())


@pytest.mark.parametrize("name, code, counts, accepted", [
    ("over_count", 4, 1.5, {(5, 0)}),
    ("close_under", 2, -0.15, {(2, 0)}),
    ("near_under", 3, -0.4, {(3, 0)}),
    ("near_over", 1, 0.4, {(1, 0), (2, 0)}),
])
def test_cases_placed_by_counts(name, code, counts, accepted):
    placed = bandsel.cases()[name]
    hertz = bandsel.frequencies(placed)[code]
    assert hertz == pytest.approx(COMPARE + counts * bandsel.COUNT_HZ, rel=1e-9)
    assert bandsel.accepted(placed) == accepted


def test_empty_case_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        bandsel.cases(tmp_path)


# LOGIC FIGURES

def test_rtl_counts_as_the_bench_assumes():
    text = bandsel.RTL.read_text()
    for name, value in (("WINDOW", bandsel.WINDOW), ("SETTLE", bandsel.SETTLE),
                        ("THRESHOLD", round(bandsel.THRESHOLD_HZ / bandsel.COUNT_HZ)),
                        ("FLOOR", round(bandsel.FLOOR_HZ / bandsel.COUNT_HZ))):
        found = re.search(rf"localparam int {name} = (\d+);", text)
        assert found and int(found[1]) == value, name


def test_run_outlasts_two_searches_of_four_counts():
    search = 4 * (bandsel.SETTLE + bandsel.WINDOW) / bandsel.REFERENCE_HZ
    assert bandsel.STEP_AT > bandsel.START_AT + search
    assert bandsel.SECOND_AT - bandsel.STEP_AT == pytest.approx(10 * 10e3 * 10e-12)
    assert bandsel.STOP > bandsel.SECOND_AT + search


# DECK

def test_deck_runs_two_searches():
    text = bandsel.deck("tt", TT, "vco.osdi", "logic", 1.2)
    assert re.search(r"(?m)^vtune vctrl_drive 0 pwl\(0 1\.0 5\.66e-05 1\.0 5\.6\d*e-05 0\.2\)$", text)
    start = re.search(r"(?m)^vstart start_drive 0 pwl\(([^)]*)\)$", text)
    assert [float(word) for word in start[1].split()[1::2]] == [0, 0, 1.2, 1.2, 0, 0, 1.2]
    reset = re.search(r"(?m)^vreset reset_drive 0 pwl\(([^)]*)\)$", text)
    assert [float(word) for word in reset[1].split()[1::2]] == [1.2, 1.2, 0, 0, 1.2]
    assert "alogic_in [clock reset start div]" in text
    assert "rise=2" in text and f"at={bandsel.SECOND_AT:.6g}" in text
    assert ".ic v(vctrl)=1.0 " in text


def test_deck_holds_div_low_at_the_logic():
    text = bandsel.deck("dead_lo", TT, "vco.osdi", "logic", 1.2, held_low=True)
    assert "alogic_in [clock reset start 0] [clock_d reset_d start_d div_d]" in text
    assert "nvco vdd 0 vctrl b2 b1 b0 tankp tankn div vco_model" in text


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

def test_log_gives_both_codes():
    outcome = bandsel.read_log("tt", log(), 1.2)
    assert [(search.code, search.no_cover) for search in outcome.searches] == [(7, 1), (3, 0)]
    assert outcome.searches[0].took == pytest.approx(55.25112e-6)
    assert outcome.searches[1].took == pytest.approx(41.41112e-6)
    assert bandsel.read_log("tt", log(b2_end=1.2, b1_end=0.0, b0_end=0.0), 1.2).searches[1].code == 4
    assert bandsel.read_log("tt", log(b1_between=0.0, no_cover_between=0.0), 1.2).searches[0].code == 5


def test_log_with_one_search_fails():
    text = log(drop=("second_done",)) + ("Error: measure  second_done  when(WHEN) : out of interval\n"
                                          " meas tran second_done when v(done)=0.6 rise=2 failed!\n")
    with pytest.raises(rig.SimulationError, match="second search never ended"):
        bandsel.read_log("tt", text, 1.2)
    with pytest.raises(rig.SimulationError, match="done is at .* second search starts"):
        bandsel.read_log("tt", log(done_between=0.0), 1.2)
    with pytest.raises(rig.SimulationError, match="outside the first search"):
        bandsel.read_log("tt", log(first_done=57.0e-6), 1.2)
    with pytest.raises(rig.SimulationError, match="outside the second search"):
        bandsel.read_log("tt", log(second_done=57.0e-6), 1.2)


def test_vctrl_that_has_not_settled_fails():
    with pytest.raises(rig.SimulationError, match="vctrl is at"):
        bandsel.read_log("tt", log(vctrl_between=0.2015), 1.2)


def test_log_with_mismatch_warning_fails():
    warning = "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator output counts: 5/0.\n"
    with pytest.raises(rig.SimulationError, match="mismatched"):
        bandsel.read_log("tt", warning + log(), 1.2)


def test_log_without_done_fails():
    text = log(drop=("first_done", "second_done")) + (
        "Error: measure  first_done  when(WHEN) : out of interval\n"
        " meas tran first_done when v(done)=0.6 rise=1 failed!\n"
        "Error: measure  second_done  when(WHEN) : out of interval\n"
        " meas tran second_done when v(done)=0.6 rise=2 failed!\n")
    with pytest.raises(rig.SimulationError, match="done never rose"):
        bandsel.read_log("tt", text, 1.2)
    with pytest.raises(rig.SimulationError, match="done is at"):
        bandsel.read_log("tt", log(done_end=0.0), 1.2)


def test_log_with_ngspice_error_fails():
    with pytest.raises(rig.SimulationError, match="ngspice failed"):
        bandsel.read_log("tt", "Error: no such vector b2_end\n" + log(), 1.2)


@pytest.mark.parametrize("text", [log(b1_end="abc"), log(drop=("b0_end",)), log(no_cover_end="nan"),
                                  log(drop=("b2_between",)), log(no_cover_between="abc")])
def test_garbled_or_missing_result_fails(text):
    with pytest.raises(rig.SimulationError, match="unreadable"):
        bandsel.read_log("tt", text, 1.2)


def test_pins_off_their_sources_fail():
    with pytest.raises(rig.SimulationError, match="vctrl starts"):
        bandsel.read_log("tt", log(vctrl_start=0.2, vctrl_source=0.2), 1.2)
    with pytest.raises(rig.SimulationError, match="b1 starts"):
        bandsel.read_log("tt", log(b1_start=0.6), 1.2)


def test_pin_between_levels_reads_unknown():
    assert [bandsel.level(volts, 1.2) for volts in (0.05, 0.6, 1.15)] == [0, None, 1]
    outcome = bandsel.read_log("tt", log(b2_end=0.6), 1.2)
    assert outcome.searches[1].code is None
    assert bandsel.judge(TT, outcome)[1] == 1


# JUDGEMENT

def searches(first, second):
    return tuple(bandsel.Search(code, no_cover, took) for (code, no_cover), took in
                 zip((first, second), (55.25e-6, 41.45e-6)))


def test_judge_passes_the_right_codes():
    checks, failures, lines = bandsel.judge(TT, bandsel.Outcome("tt", searches((7, 1), (3, 0))))
    assert (checks, failures) == (4, 0)
    assert len(lines) == 2 and all("=" not in line and line.endswith("pass") for line in lines)
    assert lines[0].startswith("tt at 1.0 V: code 7 no_cover 1") and lines[1].startswith("tt at 0.2 V: code 3")


def test_judge_counts_a_wrong_code_and_flag():
    assert bandsel.judge(TT, bandsel.Outcome("tt", searches((7, 1), (2, 0))))[:2] == (4, 1)
    assert bandsel.judge(TT, bandsel.Outcome("tt", searches((7, 1), (7, 1))))[:2] == (4, 2)
    assert bandsel.judge(TT, bandsel.Outcome("tt", searches((7, 0), (3, 0))))[:2] == (4, 1)
    assert bandsel.judge(TT, bandsel.Outcome("tt", searches((3, 0), (3, 0))))[:2] == (4, 2)


def test_judge_catches_results_kept_from_the_first_search():
    assert bandsel.judge(TT, bandsel.Outcome("tt", searches((7, 1), (7, 0))))[:2] == (4, 1)
    assert bandsel.judge(TT, bandsel.Outcome("tt", searches((7, 1), (3, 1))))[:2] == (4, 1)


def test_judge_of_a_held_div():
    assert bandsel.judge(TT, bandsel.Outcome("dead_lo", searches((0, 1), (0, 1))))[:2] == (4, 0)
    assert bandsel.judge(TT, bandsel.Outcome("dead_lo", searches((0, 0), (0, 0))))[:2] == (4, 2)
    assert bandsel.judge(TT, bandsel.Outcome("dead_lo", searches((7, 0), (7, 0))))[:2] == (4, 4)


def test_judge_counts_a_failed_run():
    checks, failures, lines = bandsel.judge(TT, bandsel.Outcome("tt", error="ngspice exit 1"))
    assert (checks, failures) == (4, 4)
    assert len(lines) == 1 and "run failed" in lines[0]


def test_failed_run_is_counted_and_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bandsel, "compile_logic", lambda folder: folder / "logic")
    monkeypatch.setattr(bandsel, "compile_model", lambda folder: folder / "vco.osdi")
    monkeypatch.setattr(bandsel, "cases", lambda: {"tt": TT, "ss_hot": TT})
    monkeypatch.setattr(bandsel, "run_case", lambda folder, name, *rest: (
        bandsel.Outcome(name, error="done never rose") if name == "ss_hot"
        else bandsel.Outcome(name, searches((7, 1), (3, 0)))))
    with pytest.raises(SystemExit) as stop:
        bandsel.main(["bandsel", str(tmp_path)])
    assert stop.value.code not in (0, None)
    printed = capsys.readouterr().out
    assert "failures = 4\n" in printed and "checks = 8\n" in printed
    assert "longest_search_us = 55.25\n" in printed


def test_missing_logic_stops_the_run(tmp_path):
    osdi = bandsel.compile_model(tmp_path)
    outcome = bandsel.run_case(tmp_path, "tt", TT, osdi, tmp_path / "missing", 1.2)
    assert outcome.error and ("could not open" in outcome.error or "mismatched" in outcome.error)


def test_work_folder_with_capitals_runs(tmp_path):
    # ngspice lowercases sim_args, so a capital in the work folder's path once lost the logic
    folder = tmp_path / "Work_Folder"
    folder.mkdir()
    logic = bandsel.compile_logic(folder)
    osdi = bandsel.compile_model(folder)
    outcome = bandsel.run_case(folder, "tt", TT, osdi, logic, 1.2)
    assert outcome.error is None, outcome.error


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
    assert bandsel_reset.run(tmp_path) == {"rtl": 0, "netlist": 0}
    assert "$_DFF_PN0_" in (tmp_path / "vco_bandsel_netlist.v").read_text()


def test_reset_testbench_drives_start_and_div():
    text = bandsel_reset.BENCH.read_text()
    assert re.search(r"(?m)^\s*logic\s+start = 1'b0;", text)
    assert re.search(r"(?m)^\s*forever #[\d.]+ div = ~div;", text)


def mutant(tmp_path, monkeypatch, old, new=""):
    copy = tmp_path / "vco_bandsel.sv"
    text = bandsel.RTL.read_text()
    copy.write_text(re.sub(old, new, text, count=1))
    assert copy.read_text() != text
    monkeypatch.setattr(bandsel_reset, "RTL", copy)
    return bandsel_reset.run(tmp_path)


def test_reset_test_counts_an_output_left_out_of_reset(tmp_path, monkeypatch):
    found = mutant(tmp_path, monkeypatch, r"(?m)^\s*done\s*<= 1'b0;\n")
    assert found["rtl"] == 1 and found["netlist"] >= 1


def test_reset_test_counts_a_state_left_out_of_reset_in_the_netlist(tmp_path, monkeypatch):
    found = mutant(tmp_path, monkeypatch, r"(?m)^\s*state\s*<= IDLE;\n")
    assert found["rtl"] == 0
    assert found["netlist"] > 0


def test_reset_test_reports_the_larger_count(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bandsel_reset, "run", lambda folder: {"rtl": 0, "netlist": 3})
    bandsel_reset.main(["bandsel_reset", str(tmp_path)])
    printed = capsys.readouterr().out
    assert printed == "unknown_outputs_rtl = 0\nunknown_outputs_netlist = 3\nunknown_outputs = 3\n"


def test_reset_test_without_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rig.SimulationError, match="did not run"):
        bandsel_reset.synthesise(tmp_path, tmp_path / "log")
    with pytest.raises(rig.SimulationError, match="did not run"):
        bandsel_reset.cell_models(tmp_path, tmp_path / "log")


def test_cell_models_without_simcells_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(bandsel_reset, "step", lambda *args: f"{tmp_path}\n")
    with pytest.raises(rig.SimulationError, match="simcells.v"):
        bandsel_reset.cell_models(tmp_path, tmp_path / "log")

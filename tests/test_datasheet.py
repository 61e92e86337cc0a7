import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_datasheet_cases as cases
from brisktank import datasheet
from brisktank.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
FOLDER = None  # set by written_cases


# The cases mimic signoff's run folders, so they are written afresh for each session, never committed
@pytest.fixture(scope="module", autouse=True)
def written_cases(tmp_path_factory):
    global FOLDER
    FOLDER = tmp_path_factory.mktemp("datasheet_cases")
    cases.write_cases(FOLDER)
    return FOLDER


@pytest.fixture
def config():
    return datasheet.configuration("demo", root=FOLDER)


@pytest.fixture
def values(config):
    return datasheet.read_values(FOLDER / "values.csv", config)


# CONFIGURATION AND VALUES

def test_configuration_joins_limits_and_own_rows(config):
    assert config.names() == ["tt", "ss_hot", "ff_hot"]
    assert list(config.rows) == ["frequency", "phase_noise", "amplitude_mismatch", "startup", "bandsel_bench",
                                 "loop_gain"]
    assert config.row_corners("startup") == ["ss_hot"]
    assert config.cells == {"vco_bias": False, "vco_core": True}


@pytest.mark.parametrize("order", [1, -1])
def test_min_typ_max_over_corners(config, values, order):
    found = datasheet.summary(config, "frequency", values["frequency"][::order])
    assert (found.least.text, found.least.where) == ("2.39959", "ss_hot")
    assert (found.greatest.text, found.greatest.where) == ("2.48159", "ff_hot")
    assert found.typical == "2.45003"

    # loop gain falls in file order, so its least is last
    found = datasheet.summary(config, "loop_gain", values["loop_gain"][::order])
    assert (found.least.where, found.greatest.where, found.typical) == ("ss_hot", "ff_hot", "3.16548")


@pytest.mark.parametrize("order", [1, -1])
def test_min_mean_max_over_samples(config, values, order):
    found = datasheet.summary(config, "amplitude_mismatch", values["amplitude_mismatch"][::order])
    assert (found.least.text, found.least.where) == ("0.651521", "sample 2")
    assert (found.greatest.text, found.greatest.where) == ("0.69733", "sample 3")
    assert found.typical == "0.677654 (mean)"


def test_row_judged_elsewhere_has_no_typical(config, values):
    found = datasheet.summary(config, "startup", values["startup"])
    assert found.typical == "n/a"
    assert found.least.text == found.greatest.text == "9.31095"


def test_source_label(config, values):
    sources = {name: datasheet.summary(config, name, found).source for name, found in values.items()}
    assert sources == {"frequency": "schematic", "phase_noise": "model", "amplitude_mismatch": "schematic",
                       "startup": "schematic", "loop_gain": "extracted"}


def test_logic_rows_have_no_netlist():
    row = {"name": "bandsel_bench", "about": "Failed checks of the band-select bench"}
    assert datasheet.source(row, [datasheet.Value("tt", None, "0", 0.0, "configured")]) == "logic"
    with pytest.raises(DatasheetError, match="from netlists"):
        datasheet.source(row, [datasheet.Value("tt", None, "0", 0.0, "configured"),
                               datasheet.Value("ss_hot", None, "0", 0.0, "schematic")])


def test_missing_corner_fails(config, values):
    with pytest.raises(DatasheetError, match="no figure at ss_hot"):
        datasheet.summary(config, "frequency", [value for value in values["frequency"] if value.corner != "ss_hot"])


def test_figure_where_row_is_not_judged_fails(config, values):
    extra = datasheet.Value("tt", None, "9.8", 9.8, "schematic")
    with pytest.raises(DatasheetError, match="figures at tt, where the row is not judged"):
        datasheet.summary(config, "startup", [*values["startup"], extra])


def test_missing_sample_fails(config, values):
    with pytest.raises(DatasheetError, match="not 3 samples"):
        datasheet.summary(config, "amplitude_mismatch", values["amplitude_mismatch"][:2])


def test_garbled_values_fail(config):
    with pytest.raises(DatasheetError, match=r"values_garbled.csv:3: '2.3995g' is not a number"):
        datasheet.read_values(FOLDER / "values_garbled.csv", config)


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value", "row,corner,value", "the header"),
    ("frequency,ss_hot,2.39959,GHz", "frequency,ss_hot,2.39959,MHz", "unit 'MHz'"),
    ("frequency,ss_hot", "frequency,ss_cold", "not a corner"),
    ("frequency,ss_hot", "frequencies,ss_hot", "not a row"),
    ("frequency,ss_hot", "frequency,tt", "appears twice"),
    (",GHz,schematic\nfrequency,ff_hot", ",GHz,rc\nfrequency,ff_hot", "netlist 'rc'"),
])
def test_edited_values_fail(config, tmp_path, old, new, message):
    text = (FOLDER / "values.csv").read_text()
    assert old in text
    (tmp_path / "values.csv").write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(tmp_path / "values.csv", config)


def test_missing_values_fail(config):
    with pytest.raises(DatasheetError, match="nowhere/values.csv: cannot read"):
        datasheet.read_values(FOLDER / "nowhere" / "values.csv", config)


# PENDING

def test_pending_rows_and_reasons(config, values):
    pending = datasheet.read_pending(FOLDER / "pending")
    assert pending == [("demo:spec:bandsel_bench", "the band-select logic is not built yet"),
                       ("make_targets", "a part that is not built yet")]
    found = datasheet.row_summaries(config, values, pending, FOLDER / "values.csv")
    assert found["bandsel_bench"] == "the band-select logic is not built yet"
    assert found["frequency"].least.where == "ss_hot"


def test_unlisted_row_without_figures_fails(config, values):
    with pytest.raises(DatasheetError, match="no figure for bandsel_bench"):
        datasheet.row_summaries(config, values, [("make_targets", "not built")], FOLDER / "values.csv")


def test_key_without_reason_fails(tmp_path):
    (tmp_path / "pending").write_text("vco:spec:kvco\n")
    with pytest.raises(DatasheetError, match="pending:1: a key with no reason"):
        datasheet.read_pending(tmp_path / "pending")


# BENCH LOGS AND PHASE NOISE

def test_pn_log_is_read():
    figures, notes = datasheet.read_log(FOLDER / "command.log", "pn")
    assert figures["l_1mhz_dbc"] == -119.438
    assert figures["code"] == 1
    assert len(notes) == 1


def test_pn_rebuilt_at_1mhz_and_slope():
    figures, _ = datasheet.read_log(FOLDER / "command.log", "pn")
    curves = datasheet.checked_phase_noise(figures, FOLDER / "command.log", 85)
    assert curves["at_offset"] == pytest.approx(-119.438, abs=0.005)
    at_100khz = np.argmin(abs(datasheet.OFFSETS - 1e5))
    assert datasheet.OFFSETS[at_100khz] == pytest.approx(1e5)
    assert curves["ampm"][at_100khz] == pytest.approx(-145.761 + 20, abs=1e-9)
    assert curves["bias"][at_100khz] == pytest.approx(-125.442 + 20, abs=1e-9)
    at_1mhz = np.argmin(abs(datasheet.OFFSETS - 1e6))
    assert curves["leeson"][at_1mhz] == pytest.approx(-120.707, abs=0.005)
    assert curves["leeson"][at_100khz] - curves["leeson"][at_1mhz] == pytest.approx(20, abs=0.1)


def test_pn_at_wrong_temperature_fails():
    figures, _ = datasheet.read_log(FOLDER / "command.log", "pn")
    with pytest.raises(DatasheetError, match="from the printed l_1mhz_dbc"):
        datasheet.checked_phase_noise(figures, FOLDER / "command.log", -40)


def test_pn_total_off_by_a_tenth_fails():
    figures, _ = datasheet.read_log(FOLDER / "command.log", "pn")
    with pytest.raises(DatasheetError, match=r"-0.100 dB from the printed"):
        datasheet.checked_phase_noise(dict(figures, l_1mhz_dbc=-119.338), FOLDER / "command.log", 85)


def test_garbled_log_fails():
    with pytest.raises(DatasheetError, match=r"command_garbled.log:8: unparsed line 'Warning"):
        datasheet.read_log(FOLDER / "command_garbled.log", "pn")


def test_missing_figure_fails():
    figures, _ = datasheet.read_log(FOLDER / "command.log", "pn")
    with pytest.raises(DatasheetError, match="command.log: no power_mw"):
        datasheet.need(figures, "power_mw", FOLDER / "command.log")


def test_pn_note_is_unparsed_in_another_bench():
    with pytest.raises(DatasheetError, match="command.log:1: unparsed line"):
        datasheet.read_log(FOLDER / "command.log", "startup")


# LAYOUT FIGURES

def test_core_figures():
    figures = datasheet.read_core_figures(FOLDER / "core_figures.txt")
    assert (figures["width_um"], figures["height_um"], figures["area_um2"]) == (164.4, 139.6, 22950)
    branches, layers, other = datasheet.core_tables(figures, FOLDER / "core_figures.txt")
    assert branches == {"fixed1": {"cuts": {"TopVia1": 96}, "typ": 0.1849, "high": 0.3656},
                        "unit1": {"cuts": {"Cont": 65}, "typ": 3.031, "high": 5.694, "switch_typ": 2.894,
                                  "switch_high": 5.419}}
    assert layers == {"Activ": 328.4, "TopMetal2": 0}
    assert other == {"other_capacitors": 3}


@pytest.mark.parametrize("old, new, message", [
    ("width_um = 164.4\n", "", "no width_um"),
    ("xor_Activ_um2 = 328.4", "xor_Activ_um2 328.4", "not a 'name = number' line"),
    ("area_um2 = 2.295e+04", "area_um2 = nan", "not finite"),
])
def test_garbled_core_figures_fail(tmp_path, old, new, message):
    text = (FOLDER / "core_figures.txt").read_text()
    (tmp_path / "core_figures.txt").write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_core_figures(tmp_path / "core_figures.txt")


def test_branch_without_high_value_fails():
    figures = datasheet.read_core_figures(FOLDER / "core_figures.txt")
    del figures["branch_fixed1_high_ohm"]
    with pytest.raises(DatasheetError, match="branch fixed1"):
        datasheet.core_tables(figures, FOLDER / "core_figures.txt")


def test_missing_model_parameters_fail(tmp_path):
    with pytest.raises(DatasheetError, match="model_parameters.txt: missing"):
        datasheet.model_parameters(tmp_path)


def test_missing_core_figures_fail():
    with pytest.raises(DatasheetError, match="core_figures_missing.txt: cannot read"):
        datasheet.read_core_figures(FOLDER / "core_figures_missing.txt")


# CORNER RECORD

def test_corner_record_worst_figures():
    record = datasheet.read_corner_record(FOLDER / "corners.rst")
    assert record["commit"] == "045e59e"
    assert record["corners"] == 3
    worst = {(column, end): (text, corner) for column, end, text, _, corner in record["worst"]}
    assert worst["f 0.6 V", "least"] == ("2.382", "tt_108_85_wcs")
    assert worst["f 0.6 V", "greatest"] == ("2.567", "ss_108_m40_bcs")
    assert worst["tank", "least"] == ("0.4656", "tt_108_85_wcs")
    assert worst["stress", "greatest"] == ("1.597", "fs_132_m40_bcs")
    assert worst["guard", "least"] == ("6.446", "fs_132_m40_bcs")
    assert record["misses"] == ["None."]
    assert record["mismatch"][0] == ["figure", "least", "mean", "greatest", "sigma"]
    assert record["range_prose"] == ["Three corners of the range."]


def test_corner_record_without_mismatch_fails(tmp_path):
    text = (FOLDER / "corners.rst").read_text()
    (tmp_path / "corners.rst").write_text(text.replace("Mismatch\n--------", "Spread\n------"))
    with pytest.raises(DatasheetError, match="no section Mismatch"):
        datasheet.read_corner_record(tmp_path / "corners.rst")


def test_corner_record_with_unknown_column_fails(tmp_path):
    text = (FOLDER / "corners.rst").read_text()
    (tmp_path / "corners.rst").write_text(text.replace("Kvco ", "Kvcx "))
    with pytest.raises(DatasheetError, match="not the known ones"):
        datasheet.read_corner_record(tmp_path / "corners.rst")


# START-UP ENVELOPE

def test_envelope_crossing_known():
    time, envelope = datasheet.read_envelope(FOLDER / "startup_envelope.csv")
    crossing = datasheet.settling_ns(time, envelope, 0.9 * cases.FINAL, FOLDER / "startup_envelope.csv")
    assert crossing == pytest.approx(cases.T90, abs=0.02)


def test_envelope_that_never_settles_fails():
    time, envelope = datasheet.read_envelope(FOLDER / "startup_envelope.csv")
    with pytest.raises(DatasheetError, match="does not end above"):
        datasheet.settling_ns(time, envelope, 1.2 * cases.FINAL, FOLDER / "startup_envelope.csv")


def test_garbled_envelope_fails(tmp_path):
    text = (FOLDER / "startup_envelope.csv").read_text()
    (tmp_path / "envelope.csv").write_text(text.replace("time_ns,envelope_v", "time,envelope"))
    with pytest.raises(DatasheetError, match="the header"):
        datasheet.read_envelope(tmp_path / "envelope.csv")
    (tmp_path / "envelope.csv").write_text(text[:-4])
    with pytest.raises(DatasheetError, match="the last line is cut"):
        datasheet.read_envelope(tmp_path / "envelope.csv")
    lines = text.splitlines()
    (tmp_path / "envelope.csv").write_text("\n".join([lines[0], lines[2], lines[1], *lines[3:]]) + "\n")
    with pytest.raises(DatasheetError, match="time does not increase"):
        datasheet.read_envelope(tmp_path / "envelope.csv")


# TOP CELL AND COMMAND

def test_every_port_of_the_top_cell_is_described():
    assert datasheet.top_ports(ROOT / "ip" / "vco.sp") == list(datasheet.PINS)


def test_limit_text():
    assert datasheet.limit_text({"name": "a", "min": 2.4, "max": 2.4835}) == "2.4 to 2.4835"
    assert datasheet.limit_text({"name": "a", "max": -118, "stretch": True}) == "at most -118 (stretch)"
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.limit_text({"name": "a"})


def test_command_names_missing_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "brisktank.datasheet", "--vco", str(tmp_path / "vco"),
                           "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert f"{tmp_path / 'vco' / 'spec' / 'values.csv'}: cannot read" in done.stderr
    assert not (tmp_path / "out").exists()

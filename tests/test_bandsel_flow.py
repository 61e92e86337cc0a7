import os
import subprocess
import sys
from pathlib import Path

import pytest

import make_flow_cases
from brisktank.bandsel_flow import FlowError, density_rules, derate_pct, gds_markers, route_violations, worst_slacks

ROOT = Path(__file__).resolve().parent.parent


# The report cases mimic the flow's own output files, so they are written afresh for each session, never committed
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flow_cases")
    make_flow_cases.write_cases(folder)
    return folder


# DETAILED ROUTING
def test_clean_routing_counts_zero(cases):
    assert route_violations(cases / "route_clean.rpt", cases / "route_clean.json") == 0


def test_each_violation_block_counts_once(cases):
    assert route_violations(cases / "route_three.rpt", cases / "route_three.json") == 3


@pytest.mark.parametrize("report, metrics", [
    ("route_missing.rpt", "route_clean.json"),
    ("route_clean.rpt", "route_missing.json"),
    ("route_garbled.rpt", "route_three.json"),
    ("route_three.rpt", "route_two.json"),
    ("route_three.rpt", "route_no_count.json"),
    ("route_three.rpt", "route_three.rpt"),
])
def test_routing_report_that_cannot_be_read_fails(report, metrics, cases):
    with pytest.raises(FlowError):
        route_violations(cases / report, cases / metrics)


# GDS DRC
def test_markers_count_by_rule_with_multiplicity(cases):
    assert gds_markers(cases / "drc_markers.lyrdb") == {"M1.b": 3, "M2.a": 1, "AFil.g/g1": 1}


def test_clean_database_has_no_markers(cases):
    assert gds_markers(cases / "drc_clean.lyrdb") == {}


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "drc_no_items.lyrdb", "drc_missing.lyrdb", "route_three.rpt"])
def test_drc_database_that_cannot_be_read_fails(name, cases):
    with pytest.raises(FlowError):
        gds_markers(cases / name)


def test_density_rules_are_those_under_the_switch(cases):
    assert density_rules(cases / "deck_density.lydrc") == {"AFil.g/g1", "M1.j/k"}


@pytest.mark.parametrize("name", ["deck_no_density.lydrc", "deck_missing.lydrc"])
def test_deck_without_density_rules_fails(name, cases):
    with pytest.raises(FlowError):
        density_rules(cases / name)


def test_stock_deck_names_its_density_rules():
    deck = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc"
    names = density_rules(deck)
    assert {"AFil.g/g1", "M1.j/k", "M5.j/k"} <= names
    assert not names & {"M1.a", "M1.b", "Act.a", "Cnt.b"}


# TIMING
def test_slacks_keep_their_sides(cases):
    assert worst_slacks((cases / "sta_met.log").read_text()) == (2.8774, 0.2641)


def test_negative_slacks_keep_their_sign(cases):
    assert worst_slacks((cases / "sta_failing.log").read_text()) == (-0.4210, -0.0315)


@pytest.mark.parametrize("name", ["sta_untimed.log", "sta_no_hold.log", "sta_twice.log", "derate_written.sdc"])
def test_timing_log_that_cannot_be_read_fails(name, cases):
    with pytest.raises(FlowError):
        worst_slacks((cases / name).read_text())


# DERATES
def test_derate_as_written_by_the_timer(cases):
    assert derate_pct((cases / "derate_written.sdc").read_text()) == pytest.approx(5.0, abs=1e-9)


def test_derate_given_by_delay_type(cases):
    assert derate_pct((cases / "derate_by_type.sdc").read_text()) == pytest.approx(7.0, abs=1e-9)


@pytest.mark.parametrize("name", ["derate_cells_only.sdc", "derate_data_only.sdc", "derate_lopsided.sdc",
                                  "derate_swapped.sdc", "derate_none.sdc", "derate_on_cell.sdc"])
def test_derate_that_is_not_one_symmetric_derate_fails(name, cases):
    with pytest.raises(FlowError):
        derate_pct((cases / name).read_text())


# COMMAND
def test_bench_without_a_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "brisktank.bandsel_flow"], capture_output=True, text=True,
                            cwd=ROOT, env=environment)
    assert result.returncode != 0
    assert "bandsel_flow:" in result.stderr
    assert " = " not in result.stdout

import shutil
from pathlib import Path

import pytest

from brisktank import rig
from brisktank.rig import SimulationError, StartPoint, expects_start, outside_supply, start_point_lines

CASES = Path(__file__).parent / "cases"
FALSE_START = (CASES / "ngspice" / "false_start_sample13.txt").read_text()


def parsed(text):
    start = StartPoint()
    for line in text.splitlines(keepends=True):
        start.feed(line)
    return start


# THE FALSE OPERATING POINT OF SAMPLE 13

def test_false_start_names_the_gate():
    start = parsed(FALSE_START)
    assert start.done
    assert start.values["xdut.xbias.gate"] == pytest.approx(-4.2715e12)
    found = outside_supply(start.values, 1.2)
    assert found[0] == ("xdut.xbias.gate", pytest.approx(-4.2715e12))
    assert ("ibias", pytest.approx(-3.37753)) in found
    filter_plates = {f"xdut.xbias.xcfilter{unit}.1" for unit in range(1, 15)}
    assert {name for name, _ in found} == {"xdut.xbias.gate", "ibias", "xdut.xbias.refmid", *filter_plates}


def test_branch_currents_are_not_nodes():
    start = parsed(FALSE_START)
    assert not any("#" in name for name in start.values)
    assert start.values["vdd"] == 1.2


def test_right_start_passes():
    text = FALSE_START.replace("-4.2715e+12", "0.378").replace("-3.37753", "0.378").replace("-1.00273", "0.24")
    assert outside_supply(parsed(text).values, 1.2) == []


@pytest.mark.parametrize("value, outside", [(2.19, False), (2.21, True), (-0.99, False), (-1.01, True)])
def test_margin_on_both_rails(value, outside):
    assert bool(outside_supply({"a": value}, 1.2)) == outside


def test_farthest_node_first_in_both_orders():
    assert outside_supply({"a": -5.0, "b": 9.0}, 1.2)[0][0] == "b"
    assert outside_supply({"b": 9.0, "a": -50.0}, 1.2)[0][0] == "a"


def test_garbled_table_fails():
    lines = FALSE_START.splitlines(keepends=True)
    row = next(number for number, line in enumerate(lines) if line.startswith("xdut.xbias.gate"))
    with pytest.raises(SimulationError, match="unparsed"):
        parsed("".join(lines[:row] + ["xdut.xbias.gate\n"] + lines[row + 1:]))
    with pytest.raises(SimulationError, match="xdut.xbias.gate"):
        parsed("".join(lines[:row] + ["xdut.xbias.gate   nan?\n"] + lines[row + 1:]))


def test_cut_table_is_not_done():
    assert not parsed(FALSE_START[:FALSE_START.index("xdut.xbias.gate")]).done


# AN OPERATING POINT PRINTED IN FULL

def test_printed_point():
    text = f"noise\n{rig.START_BEGINS}\nvdd = 1.080000e+00\nxbias.gate = -4.2e+12\nvsupply#branch = -1e-3\n{rig.START_ENDS}\n"
    start = parsed(text)
    assert start.done and start.values == {"vdd": 1.08, "xbias.gate": -4.2e12}


def test_op_goes_before_the_first_other_analysis():
    body = "r1 a 0 1k\n.control\nlet x = 1\nac lin 3 1g 2g\nnoise v(a) v1 lin 3 1 2\n.endc"
    changed = start_point_lines(body)
    assert changed.index("print all") < changed.index("ac lin")
    assert changed.count("print all") == 1
    assert expects_start(changed)


def test_transient_prints_its_own():
    body = "r1 a 0 1k\n.control\ntran 1p 1n\nac lin 3 1g 2g\n.endc"
    assert start_point_lines(body) == body
    assert expects_start(body)
    assert not expects_start(body.replace("tran 1p 1n", "tran 1p 1n uic"))


# IN A RUN

@pytest.fixture
def bench(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def test_run_stops_at_a_stray_start(bench):
    body = "v1 a 0 5\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 100n\n.endc"
    with pytest.raises(SimulationError, match="node (a|b) starts at 5 V"):
        rig.run("stray", body)
    assert "No. of Data Rows" not in (bench / "stray.log").read_text()


def test_run_stops_at_a_stray_point_before_ac(bench):
    body = "v1 a 0 dc 5 ac 1\nr1 a b 1k\nc1 b 0 1p\n.control\nac lin 3 1g 2g\n.endc"
    with pytest.raises(SimulationError, match="starts at 5 V"):
        rig.run("stray_ac", body)


def test_run_of_a_right_start(bench):
    log = rig.run("right", "v1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 100p\n.endc")
    assert "Initial Transient Solution" in log

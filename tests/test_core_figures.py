import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from extracted_caps import ExtractError, totals, value, wiring
from test_kit_rules import pdk_root, python, write_gds  # noqa: F401 (fixtures)

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "core_figures.py"
FIGURES = Path(__file__).parent / "cases" / "layouts" / "figures"


def run_figures(python, gds, pdk_root, *options):
    return subprocess.run([python, str(SCRIPT), str(gds), "--pdk-root", str(pdk_root), *options],
                          capture_output=True, text=True)


def parse(stdout):
    lines = [line for line in stdout.splitlines() if not line.startswith("top ")]
    return {name: float(number) for name, number in (line.split(" = ") for line in lines)}


def figures_of(case, python, pdk_root, tmp_path):
    gds = write_gds(FIGURES / f"{case}.txt", tmp_path / f"{case}.gds")
    result = run_figures(python, gds, pdk_root)
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


# BRANCHES
def test_fixed_branch(python, pdk_root, tmp_path):
    figures = figures_of("branch_fixed", python, pdk_root, tmp_path)
    assert figures["branch_fixed1_TopVia2_cuts"] == 9
    assert figures["branch_fixed1_TopVia1_cuts"] == 10
    assert figures["branch_fixed1_typ_ohm"] == pytest.approx(1.1 / 6 + 2.2 / 10 + 1.1 / 3, rel=1e-3)
    assert figures["branch_fixed1_high_ohm"] == pytest.approx(2.2 / 6 + 4.0 / 10 + 2.2 / 3, rel=1e-3)
    assert figures["other_capacitors"] == 0


def test_bank_unit_leaves_out_the_pull_device(python, pdk_root, tmp_path):
    figures = figures_of("branch_unit", python, pdk_root, tmp_path)
    expected = {"Cont": 6, "Via1": 10, "Via2": 12, "Via3": 14, "Via4": 16, "TopVia2": 8}
    for cut, count in expected.items():
        assert figures[f"branch_unit1_{cut}_cuts"] == count, cut
    switch_typ = 2 * (17 / 3 + 9 / 5 + 9 / 6 + 9 / 7 + 9 / 8)
    switch_high = 2 * (22 / 3 + 20 / 5 + 20 / 6 + 20 / 7 + 20 / 8)
    assert figures["branch_unit1_switch_typ_ohm"] == pytest.approx(switch_typ, rel=1e-3)
    assert figures["branch_unit1_switch_high_ohm"] == pytest.approx(switch_high, rel=1e-3)
    assert figures["branch_unit1_typ_ohm"] == pytest.approx(switch_typ + 2 * 1.1 / 4, rel=1e-3)


def test_mirror_xor_finds_the_unmatched_pull_device(python, pdk_root, tmp_path):
    figures = figures_of("branch_unit", python, pdk_root, tmp_path)
    assert figures["xor_Activ_um2"] == pytest.approx(2 * 6 * 2, rel=1e-3)
    assert figures["xor_GatPoly_um2"] == pytest.approx(2 * 1 * 4, rel=1e-3)
    assert figures["xor_Cont_um2"] == pytest.approx(2 * 2 * 0.25, rel=1e-3)
    for layer in ("Metal1", "Metal5", "TopMetal1", "TopMetal2", "MIM", "Via4"):
        assert figures[f"xor_{layer}_um2"] == 0, layer


def test_out_file_matches_printed(python, pdk_root, tmp_path):
    gds = write_gds(FIGURES / "branch_fixed.txt", tmp_path / "case.gds")
    result = run_figures(python, gds, pdk_root, "--out", str(tmp_path / "figures.txt"))
    assert result.returncode == 0, result.stderr
    assert parse((tmp_path / "figures.txt").read_text()) == parse(result.stdout)


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("case, words", [("branch_none", "no capacitor branch"), ("branch_no_bottom", "lacks")])
def test_layout_without_branch(case, words, python, pdk_root, tmp_path):
    gds = write_gds(FIGURES / f"{case}.txt", tmp_path / f"{case}.gds")
    result = run_figures(python, gds, pdk_root)
    assert result.returncode == 2 and words in result.stderr
    assert "_ohm" not in result.stdout


def test_missing_and_garbled_gds(python, pdk_root, tmp_path):
    assert run_figures(python, tmp_path / "absent.gds", pdk_root).returncode == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert run_figures(python, garbled, pdk_root).returncode == 2
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    assert run_figures(python, empty, pdk_root).returncode == 2


# EXTRACTED CAPACITANCE
NETLIST = """.subckt core tankp tankn common vss
Cw0 tankp tankn 2e-15
Cw1 tankn tankp 1f
Cw2 common tankp 4.5e-15
Cw3 vss common 0.5f
Cw4 tankn vss 10e-15
.ends
"""


def test_wiring_totals():
    result = totals(wiring(NETLIST))
    assert result["tankp"][0] == pytest.approx(7.5e-15)
    assert result["tankn"][0] == pytest.approx(13e-15)
    assert result["common"][0] == pytest.approx(5e-15)
    assert result["tankp"][1]["tankn"] == pytest.approx(3e-15)


def test_value_units():
    assert value("2f") == pytest.approx(2e-15)
    assert value("3p") == pytest.approx(3e-12)
    assert value("4e-15") == pytest.approx(4e-15)
    with pytest.raises(ExtractError):
        value("abc")


@pytest.mark.parametrize("text", ["", ".subckt a b\nCw0 tankp 1f\n", "Cw0 tankp tankn zz\n", "Cw0 a b 1f\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(ExtractError):
        totals(wiring(text))

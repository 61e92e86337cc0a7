import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

import make_layout_cases

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
LAYOUTS = Path(__file__).parent / "cases" / "layouts"
KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

RULES = ["LU.b"] + [f"M{level}.{kind}" for level in range(1, 6) for kind in "ef"] + ["TM2.bR"]
MARGIN = 0.0015  # um

# Drawn figures of each case: rule -> (worst, violations); a rule left out prints none and 0.
EXPECTED = {
    "lub_near": {"LU.b": (15.0, 0)},
    "lub_far": {"LU.b": (25.0, 1)},
    "lub_partial": {"LU.b": (25.0, 1)},
    "lub_diagonal": {"LU.b": (math.hypot(15, 15), 1)},
    "lub_between": {"LU.b": (20.0, 0)},
    "lub_order_a": {"LU.b": (18.0, 0)},
    "lub_order_b": {"LU.b": (18.0, 0)},
    "lub_nwell": {},
    "lub_nwell_tie": {"LU.b": (math.inf, 1)},
    "lub_no_tie": {"LU.b": (math.inf, 1)},
    "m1e_pass": {"M1.e": (0.22, 0)},
    "m1e_fail": {"M1.e": (0.21, 1)},
    "m1e_narrow": {},
    "m1e_short": {},
    "m1e_patch_short": {},
    "m1e_patch_long": {"M1.e": (0.20, 1)},
    "m1e_notch": {"M1.e": (0.20, 1)},
    "m1e_order_a": {"M1.e": (0.20, 1)},
    "m1e_order_b": {"M1.e": (0.20, 1)},
    "m1f_pass": {"M1.e": (0.60, 0), "M1.f": (0.60, 0)},
    "m1f_fail": {"M1.e": (0.55, 0), "M1.f": (0.55, 1)},
    "m1f_narrow": {"M1.e": (0.50, 0)},
    "m1f_short": {"M1.e": (0.50, 0)},
    "m2e_narrow": {},
    "m2e_short": {},
    "m4f_pass": {"M4.e": (0.60, 0), "M4.f": (0.60, 0)},
    "m4f_fail": {"M4.e": (0.55, 0), "M4.f": (0.55, 1)},
    "tm2_pass": {"TM2.bR": (5.0, 0)},
    "tm2_fail": {"TM2.bR": (4.5, 1)},
    "tm2_narrow": {},
    "tm2_short": {},
    "tm2_ind": {},
    **{f"m{level}e_pass": {f"M{level}.e": (0.24, 0)} for level in range(2, 6)},
    **{f"m{level}e_fail": {f"M{level}.e": (0.23, 1)} for level in range(2, 6)},
}


# HELPERS
@pytest.fixture(scope="session")
def python():
    interpreter = os.environ.get("PYTHON_EXE") or sys.executable
    probe = subprocess.run([interpreter, "-c", "import klayout.db, numpy"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{interpreter} cannot import klayout.db and numpy: {probe.stderr}"
    return interpreter


@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root and (Path(root) / KIT_LAYERS).is_file(), "PDK_ROOT does not hold the IHP SG13G2 kit"
    return Path(root)


def write_gds(text, gds, cell_names=("case",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in cell_names]
    for number, line in enumerate(text.read_text().splitlines(), start=1):
        if line.startswith("#"):
            continue
        fields = line.split()
        assert len(fields) == 6, f"{text.name}:{number}"
        layer = layout.layer(int(fields[0]), int(fields[1]))
        for cell in cells:
            cell.shapes(layer).insert(db.DBox(*map(float, fields[2:])))
    layout.write(str(gds))
    return gds


def run_script(python, gds, *options, pdk_root=None):
    environment = dict(os.environ)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(
        [python, str(SCRIPT), str(gds), *options], capture_output=True, text=True, env=environment
    )


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, *fields = line.split()
        if name in ("top", "PASS", "FAIL"):
            continue
        values = dict(field.split("=") for field in fields)
        worst = None if values["worst"] == "none" else float(values["worst"])
        figures[name] = (worst, int(values["violations"]))
    assert list(figures) == RULES
    return figures


# DRAWN CASES
def test_committed_layouts_match_generator(tmp_path):
    names = make_layout_cases.write_cases(tmp_path)
    assert names == sorted(path.name for path in LAYOUTS.glob("*.txt"))
    assert sorted(name.removesuffix(".txt") for name in names) == sorted(EXPECTED)
    for name in names:
        assert (tmp_path / name).read_text() == (LAYOUTS / name).read_text(), name


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_drawn_case(case, python, pdk_root, tmp_path):
    gds = write_gds(LAYOUTS / f"{case}.txt", tmp_path / f"{case}.gds")
    result = run_script(python, gds, pdk_root=pdk_root)
    figures = parse(result.stdout)

    for rule in RULES:
        worst, violations = figures[rule]
        expected_worst, expected_violations = EXPECTED[case].get(rule, (None, 0))
        assert violations == expected_violations, rule
        if expected_worst is None or math.isinf(expected_worst):
            assert worst == expected_worst, rule
        else:
            assert worst == pytest.approx(expected_worst, abs=MARGIN), rule

    failing = any(violations for _, violations in EXPECTED[case].values())
    assert result.returncode == (1 if failing else 0), result.stderr


def test_named_top_cell(python, pdk_root, tmp_path):
    gds = write_gds(LAYOUTS / "m1e_fail.txt", tmp_path / "two.gds", cell_names=("left", "right"))
    assert run_script(python, gds, pdk_root=pdk_root).returncode == 2
    result = run_script(python, gds, "--top", "right", pdk_root=pdk_root)
    assert result.returncode == 1
    assert parse(result.stdout)["M1.e"] == pytest.approx((0.21, 1), abs=MARGIN)


def test_kit_standard_cell_reads_real_layers(python, pdk_root):
    result = run_script(python, pdk_root / STANDARD_CELLS, "--top", "sg13g2_inv_1", pdk_root=pdk_root)
    assert result.returncode == 0, result.stderr
    worst, violations = parse(result.stdout)["LU.b"]
    assert worst is not None and 0 < worst < 20 and violations == 0


# INPUTS THAT MUST FAIL
def expect_error(result, words):
    assert result.returncode == 2
    assert words in result.stderr
    assert not any(rule in result.stdout for rule in RULES)


def test_missing_gds(python, pdk_root, tmp_path):
    expect_error(run_script(python, tmp_path / "absent.gds", pdk_root=pdk_root), "no such layout file")


def test_garbled_gds(python, pdk_root, tmp_path):
    gds = write_gds(LAYOUTS / "m1e_fail.txt", tmp_path / "whole.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(gds.read_bytes()[: len(gds.read_bytes()) // 2])
    expect_error(run_script(python, garbled, pdk_root=pdk_root), "cannot read")


def test_text_file_as_gds(python, pdk_root, tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    expect_error(run_script(python, text, pdk_root=pdk_root), "cannot read")


def test_layout_without_cells(python, pdk_root, tmp_path):
    gds = tmp_path / "empty.gds"
    db.Layout().write(str(gds))
    expect_error(run_script(python, gds, pdk_root=pdk_root), "no top cell")


def test_unknown_top_cell(python, pdk_root, tmp_path):
    gds = write_gds(LAYOUTS / "m1e_fail.txt", tmp_path / "case.gds")
    expect_error(run_script(python, gds, "--top", "absent", pdk_root=pdk_root), "no cell named absent")


def test_unknown_kit(python, pdk_root, tmp_path):
    gds = write_gds(LAYOUTS / "m1e_fail.txt", tmp_path / "case.gds")
    expect_error(run_script(python, gds, "--kit", "nokit", pdk_root=pdk_root), "layer properties")


def test_layer_missing_from_kit(python, pdk_root, tmp_path):
    tree = ElementTree.parse(pdk_root / KIT_LAYERS)
    parents = {child: parent for parent in tree.iter() for child in parent}
    for entry in list(tree.iter("properties")):
        if entry.findtext("name") == "TopMetal2.drawing":
            parents[entry].remove(entry)
    trimmed = tmp_path / "kit" / KIT_LAYERS
    trimmed.parent.mkdir(parents=True)
    tree.write(trimmed)

    gds = write_gds(LAYOUTS / "m1e_fail.txt", tmp_path / "case.gds")
    expect_error(run_script(python, gds, pdk_root=tmp_path / "kit"), "TopMetal2.drawing")


def test_no_kit_root(python, tmp_path):
    gds = write_gds(LAYOUTS / "m1e_fail.txt", tmp_path / "case.gds")
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([python, str(SCRIPT), str(gds)], capture_output=True, text=True, env=environment)
    expect_error(result, "PDK_ROOT")

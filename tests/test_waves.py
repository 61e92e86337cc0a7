import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from brisktank.waves import MeasureError, column, read_table

CASES = Path(__file__).parent / "cases"

DECK = """* wrdata format
v1 a 0 sin(0 1 1g) ac 1
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 3n
wrdata tr.txt v(a) v(b)
ac dec 2 1e6 1e9
wrdata ac.txt v(b)
.endc
.end
"""


# NGSPICE OUTPUT

@pytest.fixture(scope="module")
def ngspice_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrdata")
    (folder / "format.cir").write_text(DECK)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", "format.cir"], cwd=folder, check=True, capture_output=True, timeout=60)
    return read_table(folder / "tr.txt"), read_table(folder / "ac.txt")


def test_reads_ngspice_transient(ngspice_tables):
    tran, _ = ngspice_tables
    assert list(tran) == ["time", "v(a)", "v(b)"]
    t = column(tran, "time")
    assert t[0] == 0 and t[-1] == pytest.approx(3e-9)
    assert not np.iscomplexobj(column(tran, "v(a)"))
    np.testing.assert_allclose(column(tran, "v(a)"), np.sin(2 * np.pi * 1e9 * t), atol=1e-6)


def test_reads_ngspice_ac_as_complex(ngspice_tables):
    _, ac = ngspice_tables
    assert list(ac) == ["frequency", "v(b)"]
    freq = column(ac, "frequency")
    np.testing.assert_allclose(freq, np.logspace(6, 9, 7), rtol=1e-6)
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-12)
    np.testing.assert_allclose(column(ac, "v(b)"), expected, rtol=1e-6)


# CASE FILES

def test_reads_sine_case():
    table = read_table(CASES / "sine_2g44.txt")
    assert list(table) == ["time", "v(tankp)", "v(tankn)", "v(offset)", "v(skew)"]
    assert len(column(table, "time")) == 2255
    assert column(table, "v(tankp)")[0] == pytest.approx(1.38038095)


def test_reads_complex_case():
    z = column(read_table(CASES / "tank_rlc.txt"), "v(tankp,tankn)")
    assert np.iscomplexobj(z)
    assert z[0] == pytest.approx(9.65613001 + 47.6708612j)


def test_column_ignores_case():
    table = read_table(CASES / "sine_2g44.txt")
    assert column(table, "V(TankP)") is column(table, "v(tankp)")


def test_missing_vector_fails():
    table = read_table(CASES / "sine_1g22.txt")
    with pytest.raises(MeasureError, match="v\\(offset\\)"):
        column(table, "v(offset)")


# BAD INPUT

@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("no_header.txt", "no header"),
    ("one_row.txt", "1 rows"),
    ("truncated.txt", "truncated"),
    ("truncated_field.txt", "truncated"),
    ("short_row.txt", ":22: 2 fields"),
    ("not_number.txt", ":22: a field is not a number"),
    ("nan_field.txt", ":22: a field is nan or inf"),
    ("inf_field.txt", ":22: a field is nan or inf"),
    ("time_backwards.txt", "not strictly increasing"),
    ("time_repeated.txt", "not strictly increasing"),
    ("no_singlescale.txt", "appears twice"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_truncated_row_with_newline_fails(tmp_path):
    text = (CASES / "sine_1g22.txt").read_text()
    cut = text[:text.rindex("\n", 0, len(text) - 1) + 30] + "\n"
    (tmp_path / "cut.txt").write_text(cut)
    with pytest.raises(MeasureError, match="fields"):
        read_table(tmp_path / "cut.txt")

from pathlib import Path

import make_cases

CASES = Path(__file__).parent / "cases"


def same_field(written, committed):
    if written == committed:
        return True
    try:
        return abs(float(written) - float(committed)) <= 1e-7 * max(abs(float(committed)), 1e-30)
    except ValueError:
        return False


# Compare number by number, since the last digit of a sine can move between numpy builds.
def test_committed_cases_match_generator(tmp_path):
    names = make_cases.write_cases(tmp_path)
    # model_<corner>.txt come from make_model_cases.py and are checked in test_tuning.py
    committed = sorted(path.name for path in CASES.glob("*.txt") if not path.name.startswith("model_"))
    assert names == committed

    for name in names:
        written = (tmp_path / name).read_text()
        kept = (CASES / name).read_text()
        assert written.endswith("\n") == kept.endswith("\n"), name
        written_lines, kept_lines = written.splitlines(), kept.splitlines()
        assert len(written_lines) == len(kept_lines), name
        for number, (line, old) in enumerate(zip(written_lines, kept_lines), start=1):
            fields, old_fields = line.split(), old.split()
            assert len(fields) == len(old_fields), f"{name}:{number}"
            assert all(map(same_field, fields, old_fields)), f"{name}:{number}"

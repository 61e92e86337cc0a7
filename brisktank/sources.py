import hashlib
from dataclasses import dataclass
from pathlib import Path

from brisktank.waves import MeasureError, assignments

# Every source the model bench's runs depend on, relative to the project's root
PATTERNS = ("ip/*.sp", "layout/*.tcl", "layout/resistor_layers.py", "model/vco.va")


@dataclass
class Record:
    combined: str
    files: dict  # path: SHA-256 of its bytes, in path order


def combine(files):
    lines = "".join(f"{files[path]}  {path}\n" for path in sorted(files))
    return hashlib.sha256(lines.encode()).hexdigest()


def digest(root):
    """SHA-256 of each circuit and layout source under root, and of their list sorted by path."""
    root = Path(root)
    files = {}
    for pattern in PATTERNS:
        found = [path for path in root.glob(pattern) if path.is_file()]
        if not found:
            raise MeasureError(f"{root / pattern} matches no file")
        for path in found:
            files[path.relative_to(root).as_posix()] = hashlib.sha256(path.read_bytes()).hexdigest()
    files = dict(sorted(files.items()))
    return Record(combine(files), files)


# RECORD FILE
# 'combined = DIGEST' once, then one 'PATH = DIGEST' line a file, with '#' comment lines allowed

def write_record(path, record, comment):
    lines = [f"# {comment}", f"combined = {record.combined}"]
    lines += [f"{name} = {value}" for name, value in record.files.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    path = Path(path)
    combined = None
    files = {}
    for number, found in assignments(path, r"(\S+) = ([0-9a-f]{64})", "path = SHA-256"):
        name, value = found[1], found[2]
        if name == "combined":
            if combined is not None:
                raise MeasureError(f"{path}:{number}: combined appears twice")
            combined = value
        elif name in files:
            raise MeasureError(f"{path}:{number}: {name} appears twice")
        else:
            files[name] = value

    if combined is None:
        raise MeasureError(f"{path}: no combined digest")
    if not files:
        raise MeasureError(f"{path}: no source file")
    if combine(files) != combined:
        raise MeasureError(f"{path}: the combined digest is not that of the files listed")
    return Record(combined, dict(sorted(files.items())))


def differences(recorded, current):
    """Paths whose bytes differ between two records, each with what differs."""
    names = sorted(set(recorded.files) | set(current.files))
    found = []
    for name in names:
        if name not in current.files:
            found.append(f"{name} is gone")
        elif name not in recorded.files:
            found.append(f"{name} is new")
        elif recorded.files[name] != current.files[name]:
            found.append(f"{name} has changed")
    return found

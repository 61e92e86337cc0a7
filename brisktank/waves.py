import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def assignments(path, pattern, form):
    """Line number and match of every line of a settings file that is not blank or a '#' comment.

    Each such line must match pattern whole, or the file is refused, naming the line and the form it should take.
    """
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        found = re.fullmatch(pattern, line)
        if not found:
            raise MeasureError(f"{path}:{number}: not a '{form}' line")
        yield number, found


def read_table(path):
    path = Path(path)
    text = read_text(path)
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a file without one was cut
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last row is truncated")

    lines = text.splitlines()
    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: no header of vector names")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: a field is nan or inf")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, need at least 2")
    data = np.array(rows)

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: {names[0]} is not strictly increasing")

    # VECTORS
    # A complex vector is written as two adjacent columns of one name, real first.
    table = {names[0]: scale}
    index = 1
    while index < len(names):
        name = names[index]
        if name.lower() in (key.lower() for key in table):
            raise MeasureError(f"{path}: vector {name} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no vector {name} among {', '.join(table)}")

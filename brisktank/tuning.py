import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brisktank.waves import MeasureError, assignments

INDUCTANCE = 2e-9  # H, the tank's differential inductor
HOLD_OUT = 0.6  # V
CODES = range(8)
NAMES = ("l", "c_fixed", "c_step", "c_linear", "c_square", "c_cube", "amplitude")  # as in model/vco.va
POSITIVE = ("l", "c_fixed", "amplitude")


@dataclass
class Fit:
    parameters: dict
    rms_f: float  # F, capacitance residual over the fitted points
    points: int


def capacitance(frequency, inductance=INDUCTANCE):
    return 1 / ((2 * math.pi * np.asarray(frequency, dtype=float)) ** 2 * inductance)


def frequency(parameters, vctrl, code):
    """Frequency of the model at a tuning voltage and band code, the equation of model/vco.va."""
    vctrl = np.asarray(vctrl, dtype=float)
    total = (parameters["c_fixed"] + code * parameters["c_step"] + parameters["c_linear"] * vctrl
             + parameters["c_square"] * vctrl ** 2 + parameters["c_cube"] * vctrl ** 3)
    if np.any(total <= 0):
        raise MeasureError(f"the model's capacitance is not positive at code {code}, {vctrl} V")
    result = 1 / (2 * math.pi * np.sqrt(parameters["l"] * total))
    return float(result) if result.ndim == 0 else result


# FIT

def _checked(points):
    rows = []
    for point in points:
        try:
            code, vctrl, hertz = point
            code, vctrl, hertz = float(code), float(vctrl), float(hertz)
        except (TypeError, ValueError):
            raise MeasureError(f"{point!r} is not a (code, vctrl, frequency) point") from None
        if code != int(code) or int(code) not in CODES:
            raise MeasureError(f"band code {code} is not one of 0 to 7")
        if not math.isfinite(vctrl):
            raise MeasureError(f"Vctrl {vctrl} is not finite")
        if not (math.isfinite(hertz) and hertz > 0):
            raise MeasureError(f"code {int(code)} at {vctrl} V has frequency {hertz}")
        rows.append((int(code), vctrl, hertz))

    seen = set()
    for code, vctrl, _ in rows:
        key = (code, round(vctrl, 6))
        if key in seen:
            raise MeasureError(f"code {code} at {vctrl} V appears twice")
        seen.add(key)
    return rows


def fit(points, hold_out=HOLD_OUT, inductance=INDUCTANCE):
    """Least-squares fit of the model's capacitances to (code, vctrl, frequency) points, leaving out Vctrl hold_out.

    hold_out None fits every point.
    """
    rows = _checked(points)
    if hold_out is not None:
        rows = [row for row in rows if abs(row[1] - hold_out) > 1e-6]

    voltages = {round(vctrl, 6) for _, vctrl, _ in rows}
    if len(voltages) < 4:
        raise MeasureError(f"{len(voltages)} Vctrl points besides the held-out one, a cubic needs 4")
    codes = {code for code, _, _ in rows}
    if len(codes) < 2:
        raise MeasureError(f"{len(codes)} band code among the points, the bank step needs 2")

    # Solve in pF so that the columns are of one order
    code = np.array([row[0] for row in rows], dtype=float)
    vctrl = np.array([row[1] for row in rows])
    target = capacitance([row[2] for row in rows], inductance) * 1e12
    design = np.column_stack([np.ones_like(vctrl), code, vctrl, vctrl ** 2, vctrl ** 3])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("the points do not separate the bank step from the varactor curve")
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)

    residual = design @ solution - target
    parameters = {"l": inductance, **{name: float(value) * 1e-12 for name, value in zip(NAMES[1:6], solution)}}
    return Fit(parameters, float(np.sqrt(np.mean(residual ** 2))) * 1e-12, len(rows))


# PARAMETER FILE
# One 'name = value' line a parameter in SI units, with '#' comment lines allowed

def write_parameters(path, parameters, comment=None):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise MeasureError(f"parameters lack {', '.join(missing)}")
    lines = [f"# {comment}"] if comment else []
    lines += [f"{name} = {float(parameters[name])!r}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    parameters = {}
    for number, found in assignments(path, r"(\w+)\s*=\s*(\S+)", "name = value"):
        name, value = found[1], found[2]
        if name not in NAMES:
            raise MeasureError(f"{path}:{number}: unknown parameter {name}")
        if name in parameters:
            raise MeasureError(f"{path}:{number}: {name} appears twice")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {value} is not a number") from None
        if not math.isfinite(parameters[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")

    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    for name in POSITIVE:
        if parameters[name] <= 0:
            raise MeasureError(f"{path}: {name} = {parameters[name]} is not positive")
    return parameters

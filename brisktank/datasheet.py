import argparse
import csv
import fnmatch
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brisktank import leeson, tuning
from brisktank.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m brisktank.datasheet"
TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "logic"}  # configured: no netlist, RTL or flow
BAND = (2.400, 2.4835)  # GHz
OFFSETS = np.logspace(4, 7, 61)  # Hz, 10 kHz to 10 MHz
OFFSET = 1e6  # Hz, where the pn bench prints its terms
PN_TOLERANCE = 0.05  # dB
T90_TOLERANCE = 0.05  # ns
VCTRL = np.linspace(0.2, 1.0, 81)  # V
WIDTH, HEIGHT, DPI = 8.0, 3.2, 100  # 800 px wide
SIZE = ("width_um", "height_um", "area_um2")

FIGURE = re.compile(r"(\w+)\s*=\s*(\S+)")
SAMPLE = re.compile(r"(\S+) sample (\d+)")
TRANSISTOR_RUN = re.compile(r"code (\d) at ([\d.]+) V: ([\d.]+) GHz transistors, ([\d.]+) GHz fitted, tank ([\d.]+) V")
NOTES = {  # lines other than figures that each command bench prints
    "pn": [re.compile(r"l_1mhz_dbc is a model estimate\b.*")],
    "model": [TRANSISTOR_RUN],
    "startup": [],
}
PN_FIGURES = ("code", "f0_ghz", "tank_amp_v", "q_tank", "rp_ohm", "noise_factor", "f3_khz", "l_leeson_dbc",
              "l_ampm_dbc", "l_bias_dbc", "l_1mhz_dbc", "l_device_corner_dbc")

# PINS
# The start-up row counts from en with the reference and the gate filter (12 kohm into 350 pF) already charged
CHARGED_BIAS = ("The start-up figure assumes that ibias has flowed for several time constants of the 4.1 us gate filter "
                "before en rises. With en raised at power-up, the tank reaches its amplitude only once the gate filter "
                "has charged, microseconds later.")
# Direction, range and function of each port of the top cell; vdd and ibias take their range from the corners
PINS = {
    "vdd": ("supply", None, "supply of every block"),
    "vss": ("supply", "0 V", "ground and substrate"),
    "en": ("input", "CMOS", "high switches the tail and buffer currents on, while the reference and its gate filter "
                            f"stay charged as long as ibias flows. {CHARGED_BIAS}"),
    "ibias": ("input", None, "reference current into the IP, sunk by a diode NMOS"),
    "vctrl": ("input", "0.2 to 1.0 V", "tuning voltage"),
    "b2": ("input", "CMOS, static", "band code, most significant bit, 1 adds capacitance"),
    "b1": ("input", "CMOS, static", "band code, 1 adds capacitance"),
    "b0": ("input", "CMOS, static", "band code, least significant bit, 1 adds capacitance"),
    "outp": ("output", "at least 0.2 V peak differential", "buffered LO into 30 fF"),
    "outn": ("output", "at least 0.2 V peak differential", "buffered LO into 30 fF"),
}
# Words that follow a row's conditions from the limits where the figure holds only under them
CONDITIONS = {"startup": CHARGED_BIAS}

# CORNER RECORD
# Columns of the whole-range table with their unit and the end that is worst
RANGE_COLUMNS = {
    "f 0.6 V": ("GHz", ("least", "greatest")),
    "f 0.2 V": ("GHz", ("greatest",)),
    "f 1.0 V": ("GHz", ("least",)),
    "Kvco": ("MHz/V", ("greatest",)),
    "tank": ("V", ("least",)),
    "buffer": ("V", ("least",)),
    "guard": ("MHz", ("least",)),
    "tail": ("mV", ("least",)),
    "sink": ("mV", ("least",)),
    "stress": ("V", ("greatest",)),
}


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def text_of(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{shown(path)}: cannot read ({error.strerror or error})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not finite")
    return value


def need(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{shown(path)}: no {name}")
    return figures[name]


# CONFIGURATION

@dataclass
class Config:
    name: str
    corners: list
    rows: dict
    cells: dict  # cell name: whether it is simulated from its layout

    def corner(self, name):
        for corner in self.corners:
            if corner["name"] == name:
                return corner
        raise DatasheetError(f"signoff/{self.name}.toml has no corner {name}")

    def names(self):
        return [corner["name"] for corner in self.corners]

    def row_corners(self, row):
        return self.rows[row].get("corners", self.names())


def read_toml(path):
    try:
        return tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def configuration(name, root=ROOT):
    """Corners and rows of signoff/NAME.toml with the locked limits that it includes."""
    path = Path(root) / "signoff" / f"{name}.toml"
    own = read_toml(path)
    parts = [read_toml(Path(root) / own["include"]), own] if "include" in own else [own]
    corners = [corner for part in parts for corner in part.get("corner", [])]
    rows = {}
    for row in (row for part in parts for row in part.get("spec", [])):
        if row["name"] in rows:
            raise DatasheetError(f"{shown(path)}: row {row['name']} appears twice")
        rows[row["name"]] = row
    if not rows or TYPICAL not in [corner["name"] for corner in corners]:
        raise DatasheetError(f"{shown(path)}: no rows, or no corner {TYPICAL}")
    for row in rows.values():
        limit_text(row)
    drawn = {cell["name"] for cell in own.get("cell", []) if "layout" in cell}
    cells = {cell: cell in drawn for cell in own.get("library", {}).get("cells", [])}
    return Config(name, corners, rows, cells)


# VALUES OF THE RUN

@dataclass
class Value:
    corner: str
    sample: int | None
    text: str
    value: float
    netlist: str

    @property
    def where(self):
        return self.corner if self.sample is None else f"sample {self.sample}"


def read_values(path, config):
    """Figures of a run's values.csv by row, checked against the rows, units and corners of the configuration."""
    reader = csv.reader(text_of(path).splitlines())
    if next(reader, None) != HEADER:
        raise DatasheetError(f"{shown(path)}: the header is not {','.join(HEADER)}")
    found = {}
    for line, fields in enumerate(reader, start=2):
        where = f"{shown(path)}:{line}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        row, place, text, unit, netlist = fields
        if row not in config.rows:
            raise DatasheetError(f"{where}: {row} is not a row of signoff/{config.name}.toml")
        if unit != config.rows[row].get("unit", ""):
            raise DatasheetError(f"{where}: unit {unit!r}, the row's is {config.rows[row].get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        sample = SAMPLE.fullmatch(place)
        corner, index = (sample[1], int(sample[2])) if sample else (place, None)
        if corner not in config.names():
            raise DatasheetError(f"{where}: {place!r} is not a corner of signoff/{config.name}.toml")
        if any((other.corner, other.sample) == (corner, index) for other in found.get(row, [])):
            raise DatasheetError(f"{where}: {row} at {place} appears twice")
        found.setdefault(row, []).append(Value(corner, index, text, number(text, where), netlist))
    return found


@dataclass
class Summary:
    least: Value
    typical: str  # as printed, the mean of the samples, or n/a where the row is not judged at tt
    greatest: Value
    source: str


def source(row, values):
    if row.get("about", "").rstrip().endswith("(model)"):
        return "model"
    netlists = {value.netlist for value in values}
    if len(netlists) != 1:
        raise DatasheetError(f"row {row['name']} has figures from netlists {', '.join(sorted(netlists))}")
    return NETLISTS[netlists.pop()]


def summary(config, name, values):
    """Least, typical and greatest figure of a row over the corners where it is judged, or over its samples."""
    row = config.rows[name]
    expected = config.row_corners(name)
    if row.get("samples"):
        if any(value.sample is None or value.corner not in expected for value in values) \
                or len(values) != row["samples"]:
            raise DatasheetError(f"row {name}: {', '.join(value.where for value in values)}, "
                                 f"not {row['samples']} samples")
        typical = f"{np.mean([value.value for value in values]):.6g} (mean)"
    else:
        places = [value.corner for value in values if value.sample is None]
        missing = [corner for corner in expected if corner not in places]
        extra = [value.where for value in values if value.sample is not None or value.corner not in expected]
        if missing:
            raise DatasheetError(f"row {name}: no figure at {', '.join(missing)}")
        if extra:
            raise DatasheetError(f"row {name}: figures at {', '.join(extra)}, where the row is not judged")
        typical = next((value.text for value in values if value.corner == TYPICAL), "n/a")
    least = min(values, key=lambda value: value.value)
    greatest = max(values, key=lambda value: value.value)
    return Summary(least, typical, greatest, source(row, values))


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    return text + (" (stretch)" if row.get("stretch") else "")


# PENDING

def read_pending(path):
    rows = []
    for line, text in enumerate(text_of(path).splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{shown(path)}:{line}: a key with no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def row_summaries(config, values, pending, path):
    """Summary of every row, or its pending reason where the run has no figure for it."""
    found = {}
    for name in config.rows:
        if name in values:
            try:
                found[name] = summary(config, name, values[name])
            except DatasheetError as error:
                raise DatasheetError(f"{shown(path)}: {error}") from None
        else:
            found[name] = pending_reason(pending, config.name, name)
            if found[name] is None:
                raise DatasheetError(f"{shown(path)}: no figure for {name}, which signoff/pending does not list")
    return found


# BENCH LOGS

def read_log(path, bench):
    """Figures that a command bench printed as 'name = number', and the matches of its known note lines."""
    figures, notes = {}, []
    lines = text_of(path).splitlines()
    if not any(line.strip() for line in lines):
        raise DatasheetError(f"{shown(path)}: empty")
    for line, text in enumerate(lines, start=1):
        where, text = f"{shown(path)}:{line}", text.strip()
        if not text:
            continue
        found = FIGURE.fullmatch(text)
        if found:
            if found[1] in figures:
                raise DatasheetError(f"{where}: {found[1]} appears twice")
            figures[found[1]] = number(found[2], where)
            continue
        note = next((match for pattern in NOTES[bench] if (match := pattern.fullmatch(text))), None)
        if note is None:
            raise DatasheetError(f"{where}: unparsed line {text[:60]!r}")
        notes.append(note)
    return figures, notes


def bench_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


def transistor_points(notes, path):
    points = [(int(note[1]), float(note[2]), float(note[3])) for note in notes if note.re is TRANSISTOR_RUN]
    if not points:
        raise DatasheetError(f"{shown(path)}: no transistor runs")
    return points


def model_parameters(folder):
    path = Path(folder) / "model_parameters.txt"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: missing")
    try:
        return tuning.read_parameters(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


# LAYOUT FIGURES

def read_core_figures(path):
    figures = {}
    for line, text in enumerate(text_of(path).splitlines(), start=1):
        where, text = f"{shown(path)}:{line}", text.strip()
        if not text or text.startswith("#"):
            continue
        found = FIGURE.fullmatch(text)
        if not found:
            raise DatasheetError(f"{where}: not a 'name = number' line")
        if found[1] in figures:
            raise DatasheetError(f"{where}: {found[1]} appears twice")
        figures[found[1]] = number(found[2], where)
    for name in SIZE:
        need(figures, name, path)
    return figures


def core_tables(figures, path):
    """Cuts and cut resistance of each capacitor branch, XOR area by layer, and the remaining figures."""
    branches, layers, other = {}, {}, {}
    for name, value in figures.items():
        whole = re.fullmatch(r"branch_([^\W_]+)_(typ|high)_ohm", name)
        switch = re.fullmatch(r"branch_([^\W_]+)_switch_(typ|high)_ohm", name)
        cuts = re.fullmatch(r"branch_([^\W_]+)_(\w+)_cuts", name)
        layer = re.fullmatch(r"xor_(\w+)_um2", name)
        if whole:
            branches.setdefault(whole[1], {"cuts": {}})[whole[2]] = value
        elif switch:
            branches.setdefault(switch[1], {"cuts": {}})[f"switch_{switch[2]}"] = value
        elif cuts:
            branches.setdefault(cuts[1], {"cuts": {}})["cuts"][cuts[2]] = value
        elif layer:
            layers[layer[1]] = value
        elif name not in SIZE:
            other[name] = value
    for branch, found in branches.items():
        pairs = [{"typ", "high"} & set(found), {"switch_typ", "switch_high"} & set(found)]
        if len(pairs[0]) != 2 or len(pairs[1]) == 1:
            raise DatasheetError(f"{shown(path)}: branch {branch} lacks its typical or high resistance")
    return branches, layers, other


# CORNER RECORD

def paragraphs(lines):
    found, current = [], []
    for line in [*lines, ""]:
        if line.strip():
            current.append(line)
        elif current:
            found.append(current)
            current = []
    return found


def rst_sections(text, path):
    """Paragraphs of each section of a reStructuredText file by heading, the title's first."""
    lines = text.splitlines()
    sections, name, index = {}, None, 0
    while index < len(lines):
        line, following = lines[index], lines[index + 1] if index + 1 < len(lines) else ""
        if line.strip() and re.fullmatch(r"([-=~])\1+", following) and len(following) >= len(line.rstrip()):
            name = line.strip()
            sections[name] = []
            index += 2
            continue
        if name is None and line.strip():
            raise DatasheetError(f"{shown(path)}:{index + 1}: text before the title")
        if name is not None:
            sections[name].append(line)
        index += 1
    return {key: paragraphs(value) for key, value in sections.items()}


def rst_table(block, path):
    """Header and rows of a simple reStructuredText table, cut at the columns of its border."""
    border = block[0]
    if not re.fullmatch(r"=+( +=+)*", border) or len(block) < 4 or block[2] != border or block[-1] != border:
        raise DatasheetError(f"{shown(path)}: a table that is not a simple table with one header line")
    spans = [match.start() for match in re.finditer(r"=+", border)]

    def cells(line):
        return [line[start:stop].strip() for start, stop in zip(spans, [*spans[1:], None])]

    return cells(block[1]), [cells(line) for line in block[3:-1]]


def read_corner_record(path):
    sections = rst_sections(text_of(path), path)
    for name in ("Whole range", "Mismatch", "Misses"):
        if not sections.get(name):
            raise DatasheetError(f"{shown(path)}: no section {name}")
    title = next(iter(sections))
    commit = re.search(r"\bon commit ([0-9a-f]{7,40})\b", " ".join(" ".join(lines) for lines in sections[title]))
    if not commit:
        raise DatasheetError(f"{shown(path)}: the record names no commit")

    def split(section):
        prose = [" ".join(line.strip() for line in lines) for lines in sections[section] if lines[0][0] != "="]
        tables = [lines for lines in sections[section] if lines[0][0] == "="]
        if len(tables) != 1:
            raise DatasheetError(f"{shown(path)}: section {section} holds {len(tables)} tables, not one")
        return prose, rst_table(tables[0], path)

    range_prose, (header, rows) = split("Whole range")
    if header[:2] != ["corner", "code"] or sorted(header[2:]) != sorted(RANGE_COLUMNS):
        raise DatasheetError(f"{shown(path)}: whole-range columns {', '.join(header)} are not the known ones")
    worst = []
    for column, (unit, ends) in RANGE_COLUMNS.items():
        index = header.index(column)
        figures = [(number(row[index].strip("*"), f"{shown(path)}: {column} of {row[0]}"), row[index].strip("*"),
                    row[0]) for row in rows]
        for end in ends:
            value, text, corner = (min if end == "least" else max)(figures)
            worst.append((column, end, text, unit, corner))
    mismatch_prose, mismatch = split("Mismatch")
    return {
        "title": title,
        "commit": commit[1],
        "corners": len(rows),
        "range_prose": range_prose,
        "worst": worst,
        "misses_in_range": [(row[0], column) for row in rows for column, cell in zip(header, row) if "**" in cell],
        "mismatch_prose": mismatch_prose,
        "mismatch": mismatch,
        "misses": [" ".join(line.strip() for line in lines) for lines in sections["Misses"]],
    }


def markdown_of_rst(text):
    return re.sub(r"``([^`]+)``", r"`\1`", text)


# TOP CELL

def top_ports(path):
    found = re.search(r"(?im)^\.subckt\s+vco\s+([^\n]*)$", text_of(path))
    if not found:
        raise DatasheetError(f"{shown(path)}: no .subckt vco")
    ports = found[1].split()
    if sorted(ports) != sorted(PINS):
        raise DatasheetError(f"{shown(path)}: ports {' '.join(ports)} are not the described pins {' '.join(PINS)}")
    return ports


def commit():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True,
                              timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git describe did not run ({error})") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise DatasheetError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


# PHASE NOISE

def phase_noise_curves(figures, temperature_c, offsets=OFFSETS):
    """Terms of the Leeson estimate against offset, rebuilt from the figures that the pn bench printed.

    The AM-to-PM and gate-feed terms fall as 1/offset^2 from their 1 MHz values.
    """
    tank = (figures["f0_ghz"] * 1e9, figures["q_tank"], figures["rp_ohm"], figures["tank_amp_v"],
            figures["noise_factor"], figures["f3_khz"] * 1e3, temperature_c + 273.15)
    offsets = np.asarray(offsets, dtype=float)
    try:
        leeson_dbc = np.array([leeson.leeson_dbc(offset, *tank) for offset in [*offsets, OFFSET]])
    except MeasureError as error:
        raise DatasheetError(f"pn figures: {error}") from None
    slope = 20 * np.log10(OFFSET / np.append(offsets, OFFSET))
    ampm = figures["l_ampm_dbc"] + slope
    bias = figures["l_bias_dbc"] + slope
    total = 10 * np.log10(10 ** (leeson_dbc / 10) + 10 ** (ampm / 10) + 10 ** (bias / 10))
    return {"leeson": leeson_dbc[:-1], "ampm": ampm[:-1], "bias": bias[:-1], "total": total[:-1],
            "at_offset": float(total[-1])}


def checked_phase_noise(figures, path, temperature_c):
    curves = phase_noise_curves(figures, temperature_c)
    miss = curves["at_offset"] - figures["l_1mhz_dbc"]
    if abs(miss) > PN_TOLERANCE:
        raise DatasheetError(f"{shown(path)}: the rebuilt estimate at 1 MHz is {curves['at_offset']:.3f} dBc/Hz, "
                             f"{miss:+.3f} dB from the printed l_1mhz_dbc")
    return curves


# START-UP ENVELOPE

def read_envelope(path):
    text = text_of(path)
    if not text.endswith("\n"):
        raise DatasheetError(f"{shown(path)}: the last line is cut")
    lines = text.splitlines()
    if lines[0] != "time_ns,envelope_v":
        raise DatasheetError(f"{shown(path)}: the header is not time_ns,envelope_v")
    rows = []
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split(",")
        if len(fields) != 2:
            raise DatasheetError(f"{shown(path)}:{line}: {len(fields)} fields, not 2")
        rows.append([number(field, f"{shown(path)}:{line}") for field in fields])
    if len(rows) < 10:
        raise DatasheetError(f"{shown(path)}: {len(rows)} periods, too few for a start-up")
    time, envelope = np.array(rows).T
    if np.any(np.diff(time) <= 0):
        raise DatasheetError(f"{shown(path)}: time does not increase")
    return time, envelope


def settling_ns(time, envelope, level, path):
    """Time at which the envelope last rises through level, between the periods on either side."""
    low = np.flatnonzero(envelope < level)
    if not len(low) or low[-1] == len(envelope) - 1:
        raise DatasheetError(f"{shown(path)}: the envelope does not end above {level:.4g} V")
    last = low[-1]
    share = (level - envelope[last]) / (envelope[last + 1] - envelope[last])
    return float(time[last] + share * (time[last + 1] - time[last]))


# ALL INPUTS

@dataclass
class Inputs:
    paths: dict
    vco: Config
    core: Config
    rows: dict  # config name: {row: Summary or pending reason}
    pending: list
    ports: list
    power: dict
    pn: dict
    pn_curves: dict
    pn_corners: list
    model: dict
    tuning_corners: list
    startup: dict
    layout: dict
    layout_tables: tuple  # branches, XOR layers and other figures
    record: dict


def gather(vco_run, core_run, layout_path, root=ROOT):
    """Every input of the datasheet, read and checked before anything is written."""
    vco_run, core_run, layout_path = Path(vco_run), Path(core_run), Path(layout_path)
    vco, core = configuration("vco", root), configuration("core", root)
    pending = read_pending(Path(root) / "signoff" / "pending")
    rows = {}
    for config, run in ((vco, vco_run), (core, core_run)):
        path = run / "spec" / "values.csv"
        rows[config.name] = row_summaries(config, read_values(path, config), pending, path)
    ports = top_ports(Path(root) / "ip" / "vco.sp")

    # POWER, PHASE NOISE AND MODEL AT EVERY CORNER
    power, pn, pn_curves, model = {}, {}, {}, {}
    for corner in vco.names():
        path = bench_folder(vco_run, "startup", corner) / "command.log"
        power[corner] = need(read_log(path, "startup")[0], "power_mw", path)

        path = bench_folder(vco_run, "pn", corner) / "command.log"
        printed = read_log(path, "pn")[0]
        pn[corner] = {name: need(printed, name, path) for name in PN_FIGURES}
        pn_curves[corner] = checked_phase_noise(pn[corner], path, vco.corner(corner)["temp"])

        folder = bench_folder(vco_run, "model", corner)
        printed, notes = read_log(folder / "command.log", "model")
        model[corner] = {"parameters": model_parameters(folder),
                         "code": need(printed, "code", folder / "command.log"),
                         "error_pct": need(printed, "f_error_pct", folder / "command.log"),
                         "points": transistor_points(notes, folder / "command.log")}

    # PLOTTED CORNERS
    # tuning at tt and the corners of the lowest and highest frequency, phase noise at tt and its worst corner
    for name in ("function_corners", "phase_noise", "startup"):
        if not isinstance(rows["vco"].get(name), Summary):
            raise DatasheetError(f"{shown(vco_run / 'spec' / 'values.csv')}: no figures for {name}, "
                                 f"which the plots need")
    frequency = rows["vco"]["function_corners"]
    tuning_corners = list(dict.fromkeys([TYPICAL, frequency.least.corner, frequency.greatest.corner]))
    pn_corners = list(dict.fromkeys([rows["vco"]["phase_noise"].greatest.corner, TYPICAL]))

    # START-UP
    corner = rows["vco"]["startup"].least.corner
    folder = bench_folder(vco_run, "startup", corner)
    printed = read_log(folder / "command.log", "startup")[0]
    time, envelope = read_envelope(folder / "startup_envelope.csv")
    final = need(printed, "final_amp_v", folder / "command.log")
    t90 = need(printed, "t90_ns", folder / "command.log")
    crossing = settling_ns(time, envelope, 0.9 * final, folder / "startup_envelope.csv")
    if abs(crossing - t90) > T90_TOLERANCE:
        raise DatasheetError(f"{shown(folder / 'startup_envelope.csv')}: the envelope passes 90 % at {crossing:.3f} ns,"
                             f" the bench printed t90_ns = {t90}")
    startup = {"corner": corner, "time": time, "envelope": envelope, "final": final, "t90": t90}

    layout = read_core_figures(layout_path)
    layout_tables = core_tables(layout, layout_path)
    record = read_corner_record(Path(root) / "doc" / "corners.rst")
    paths = {"vco": vco_run, "core": core_run, "layout": layout_path}
    return Inputs(paths, vco, core, rows, pending, ports, power, pn, pn_curves, pn_corners, model, tuning_corners,
                  startup, layout, layout_tables, record)


# PLOTS

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def save(plt, figure, png):
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def tuning_plot(png, inputs, label):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(inputs.tuning_corners), figsize=(WIDTH, HEIGHT + 0.3), sharey=True,
                                squeeze=False)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(tuning.CODES)))
    for axis, corner in zip(axes[0], inputs.tuning_corners):
        axis.axhspan(*BAND, color="#d8e8ff", zorder=0)
        for code, colour in zip(tuning.CODES, colours):
            axis.plot(VCTRL, tuning.frequency(inputs.model[corner]["parameters"], VCTRL, code) / 1e9, color=colour,
                      lw=1, label=f"code {code}")
        _, volts, ghz = zip(*inputs.model[corner]["points"])
        axis.plot(volts, ghz, "k.", ms=4, label="transistor runs")
        axis.set_title(f"model fitted at {corner}")
        axis.set_xlabel("Vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.suptitle(f"Tuning curves of the Verilog-A model, band 2.400 to 2.4835 GHz shaded ({label})", fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(plt, figure, png)


def startup_plot(png, inputs, label):
    plt = pyplot()
    found = inputs.startup
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    axis.plot(found["time"], found["envelope"], lw=1.2, label="tank envelope, peak differential")
    axis.axhline(0.9 * found["final"], color="grey", ls="--", lw=0.8, label=f"90 % of {found['final']:.3f} V")
    axis.axvline(found["t90"], color="grey", ls=":", lw=0.8, label=f"t90 {found['t90']:.2f} ns")
    axis.set_xlabel("time from en at half vdd (ns)")
    axis.set_ylabel("envelope (V)")
    axis.set_title(f"Start-up from 1 mV at {found['corner']}, transistors ({label})")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    save(plt, figure, png)


def phase_noise_plot(png, inputs, label):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(inputs.pn_corners), figsize=(WIDTH, HEIGHT), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], inputs.pn_corners):
        terms = inputs.pn_curves[corner]
        axis.semilogx(OFFSETS, terms["total"], "k", lw=1.5, label="power sum")
        axis.semilogx(OFFSETS, terms["leeson"], lw=1, label="Leeson, f3 from the ISF")
        axis.semilogx(OFFSETS, terms["ampm"], lw=1, label="AM-to-PM")
        axis.semilogx(OFFSETS, terms["bias"], lw=1, label="gate feed")
        axis.plot([OFFSET], [inputs.pn[corner]["l_1mhz_dbc"]], "ko", ms=3, label="printed at 1 MHz")
        axis.set_title(f"Leeson estimate at {corner}")
        axis.set_xlabel("offset (Hz)")
        axis.grid(alpha=0.3, which="both")
    axes[0][0].set_ylabel("L (dBc/Hz)")
    axes[0][0].legend(loc="lower left")
    figure.suptitle(f"Phase noise, a Leeson estimate from the pn bench's figures ({label})", fontsize=8)
    figure.tight_layout()
    save(plt, figure, png)


def layout_png(out, gds):
    """The drawn core's picture of make layout-png, drawn into the output folder only where it is missing."""
    committed = ROOT / "doc" / "vco_core_layout.png"
    if committed.is_file():
        return committed
    target = Path(out) / committed.name
    if not Path(gds).is_file() or not shutil.which("klayout"):
        raise DatasheetError(f"{shown(committed)} is missing, and {shown(gds)} or klayout to draw it is missing too")
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "plot.py"), "-rd", f"gds={gds}",
                           "-rd", f"png={target}"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or not target.is_file():
        raise DatasheetError(f"klayout did not draw {shown(target)}: {done.stderr.strip()[-300:]}")
    return target


# DOCUMENT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def quote(texts):
    return "\n>\n".join(f"> {markdown_of_rst(text)}" for text in texts)


def listed(names):
    if len(names) < 2:
        return "".join(names) or "none"
    return f"{', '.join(names[:-1])} and {names[-1]}"


def passives(corner):
    kinds = {corner.get(name, "typical") for name in ("res", "cap", "hbt")}
    if len(kinds) == 1:
        return kinds.pop()
    return ", ".join(f"{name} {corner.get(name, 'typical')}" for name in ("res", "cap", "hbt"))


def rows_table(config, found):
    rows = []
    for name, row in config.rows.items():
        about = re.sub(r"\s*\((transistors|model)\)\s*$", "", row.get("about", name))
        if name in CONDITIONS:
            about = f"{about}. {CONDITIONS[name]}"
        result = found[name]
        if isinstance(result, Summary):
            figures = [f"{result.least.text} ({result.least.where})", result.typical,
                       f"{result.greatest.text} ({result.greatest.where})", result.source]
        else:
            figures = ["open", "open", "open", "pending"]
        rows.append([f"`{name}`", about, limit_text(row), *figures[:3], row.get("unit", ""), figures[3]])
    return table(["row", "conditions", "limit", "min", "typ (tt)", "max", "unit", "source"], rows)


def relative(path, out):
    return Path(os.path.relpath(Path(path).resolve(), Path(out).resolve())).as_posix()


def document(inputs, run, pictures):
    vco = inputs.vco
    vdds = sorted(corner["vdd"] for corner in vco.corners)
    currents = sorted(corner["params"]["ibias"] * 1e6 for corner in vco.corners)
    ranges = {"vdd": f"{vdds[0]:g} to {vdds[-1]:g} V", "ibias": f"{currents[0]:g} to {currents[-1]:g} uA"}
    extracted = [cell for cell, drawn in vco.cells.items() if drawn]
    schematic = [cell for cell, drawn in vco.cells.items() if not drawn]
    pins = [[f"`{port}`", PINS[port][0], PINS[port][1] or ranges[port], PINS[port][2]] for port in inputs.ports]
    conditions = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives(corner),
                   f"{corner['params']['ibias'] * 1e6:g}"] for corner in vco.corners]
    power = [[corner, f"{vco.corner(corner)['vdd']:g}", f"{inputs.power[corner]:.3f}",
              f"{inputs.power[corner] / vco.corner(corner)['vdd']:.3f}"] for corner in vco.names()]
    formats = ("g", ".4f", ".3f", ".2f", ".1f", ".3f", ".3g", ".1f", ".1f", ".1f", ".1f", ".1f")
    noise = [[corner, *(format(inputs.pn[corner][name], spec) for name, spec in zip(PN_FIGURES, formats))]
             for corner in vco.names()]
    model = [[corner, f"{found['code']:g}",
              *(f"{found['parameters'][name] * 1e15:.2f}" for name in ("c_fixed", "c_step", "c_linear", "c_square",
                                                                       "c_cube")),
              f"{found['parameters']['amplitude']:.3f}", f"{found['error_pct']:.3f}"]
             for corner, found in inputs.model.items()]
    branches, layers, other = inputs.layout_tables
    record = inputs.record
    worst = [[f"{column} ({end})", text, unit, corner] for column, end, text, unit, corner in record["worst"]]
    misses = (f"{len(record['misses_in_range'])} figures of its whole-range table are in bold, which marks a miss."
              if record["misses_in_range"] else "None of its whole-range figures is in bold, which would mark a miss.")
    header, mismatch = record["mismatch"]
    resistance = lambda found, key: f"{found[key]:.4g}" if key in found else "n/a"
    tables = {
        "branches": table(["branch", "cuts", "typical (ohm)", "high (ohm)", "switch cuts, typical (ohm)",
                           "switch cuts, high (ohm)"],
                          [[branch, ", ".join(f"{level} {count:g}" for level, count in found["cuts"].items()),
                            *(resistance(found, key) for key in ("typ", "high", "switch_typ", "switch_high"))]
                           for branch, found in branches.items()]),
        "layers": table(["layer", "XOR area (um²)"], [[layer, f"{area:g}"] for layer, area in layers.items()]),
        "other": table(["figure", "value"], [[f"`{name}`", f"{value:g}"] for name, value in other.items()]),
    }
    layout = [f"The tile is {inputs.layout['width_um']:g} um wide and {inputs.layout['height_um']:g} um tall, "
              f"{inputs.layout['area_um2']:g} um², as `make layout` printed it into "
              f"`{shown(inputs.paths['layout'])}`."]
    if branches:
        layout.append("Extraction is capacitance only, so the series resistance of each capacitor branch is counted "
                      "from its drawn cuts, each level's cuts in parallel, with the kit's typical and high cut values. "
                      "Metal is not counted. The switch cuts are those between a bank unit's plates and its switch "
                      "channel (Cont to Via4), and n/a marks a branch without a switch.\n\n" + tables["branches"])
    if layers:
        layout.append("The symmetry is given as the area of the GDS XOR its image mirrored about the tile's vertical "
                      "centre line, for each layer, with both sides counted.\n\n" + tables["layers"])
    if other:
        layout.append("Other figures of the drawn core:\n\n" + tables["other"])
    layout = "\n\n".join(layout)

    return f"""# brisktank datasheet

Generated by `{COMMAND}` (`make datasheet`) from the signoff run in `{shown(inputs.paths['vco'])}` and \
`{shown(inputs.paths['core'])}`, so the generator is edited rather than this file.
The run folders record no commit, so the commit is that of the working tree when this file was generated \
(`git describe --always --dirty`): {run}.

brisktank is a 2.4 GHz LC VCO hard macro on IHP SG13G2 for the local oscillator of a low-power transceiver.
An NMOS cross-coupled pair drives a 2 nH tank with MOS varactors and a three-bit MIM band bank.
The tail current reaches the pair through a 3 nH inductor that resonates the common node at 2f0, so tail noise near \
2f0 is kept out of the phase noise.
A source-follower buffer drives 30 fF per side.

## Pins

{table(['pin', 'direction', 'range', 'function'], pins)}

The band code is binary with b2 as its most significant bit, and the nominal code is 3.
Every bench chooses its own code by the band search, so the code can differ from corner to corner.

## Operating conditions

{table(['corner', 'process', 'vdd (V)', 'temperature (C)', 'passives', 'ibias (uA)'], conditions)}

Passives are the kit's resistor, MIM and HBT corners, worst case (wcs) or best case (bcs).

## Characteristics

Every row of the specification is listed with its figures over the corners where it is judged.
A source of schematic means that {listed(schematic)} are schematics with estimated wire loads around \
{listed(extracted)}, which is extracted from its layout.
Model marks a Leeson estimate or the Verilog-A model, and logic marks the band-select logic's rows, which run its RTL \
or its flow and simulate no netlist of the oscillator.
Typ is n/a where a row is not judged at tt, and for a mismatch row it is the mean of the samples at tt.
Rows without figures are open, and are listed under open items.

{rows_table(vco, inputs.rows['vco'])}

The drawn core alone, with the other blocks as schematics:

{rows_table(inputs.core, inputs.rows['core'])}

## Power

The startup bench prints the settled power from the supply at the chosen band code, bias and buffer included, at every \
corner, while the power row judges it at {', '.join(vco.row_corners('power'))} only.

{table(['corner', 'vdd (V)', 'power (mW)', 'supply current (mA)'], power)}

## Phase noise

The phase noise is a Leeson estimate, because ngspice has no periodic noise analysis.
The pn bench takes the tank's Q and Rp from .ac, the amplitude from the transient and the noise factor F from the \
pair's and tail's operating points.
It power-sums the Leeson form, with f3 from the impulse sensitivity, with the AM-to-PM and gate-feed terms.
Levels are in dBc/Hz at 1 MHz, and the device f3 bound takes the pair device's own flicker corner as f3, a \
pessimistic bound on the Leeson term.

{table(['corner', 'code', 'f0 (GHz)', 'tank (V)', 'Q', 'Rp (ohm)', 'F', 'f3 (kHz)', 'Leeson', 'AM-to-PM',
        'gate feed', 'total', 'device f3 bound'], noise)}

The curves are rebuilt from these figures, with the AM-to-PM and gate-feed terms falling as 1/offset² from their \
1 MHz values.
At every corner the rebuilt total at 1 MHz lies within {PN_TOLERANCE} dB of the printed one.

![Phase noise against offset]({pictures['phase_noise']})

## Tuning and behavioural model

The Verilog-A model sets f = 1 / (2π·sqrt(L·C)) with L = 2 nH and C = c_fixed + code·c_step + c_linear·Vctrl + \
c_square·Vctrl² + c_cube·Vctrl³.
The model bench fits it at each corner to the transistor runs at the chosen code and the next one, keeps the run at \
0.6 V out of the fit, and compares the model with it there.
Capacitances are in fF (per V, V² and V³ for the tuning terms), and the amplitude is the tank's in V peak \
differential.

{table(['corner', 'code', 'c_fixed', 'c_step', 'c_linear', 'c_square', 'c_cube', 'amplitude', 'error at 0.6 V (%)'],
       model)}

The tuning curves of all eight codes are drawn from the fitted model at tt and at the corners of the lowest and \
highest frequency at code 3, with the transistor runs as dots.

![Tuning curves of the model]({pictures['tuning']})

## Start-up

The startup bench enables the oscillator from a 1 mV differential start on the tank.
The envelope is that of its run at {inputs.startup['corner']}, timed from en at half vdd, with t90 as the bench \
printed it.

![Start-up envelope]({pictures['startup']})

## Drawn core

The core (pair, varactors and band bank) is drawn in Magic, and every bench simulates it extracted from its layout.

![Drawn core]({pictures['layout']})

{layout}

## Corners outside CI

The corner record ({record['title']}) is from `make corners` on commit {record['commit']}, over \
{record['corners']} corners of the whole range.
Its section Whole range reads:

{quote(record['range_prose'])}

The worst figures of that range are listed below. {misses}

{table(['figure', 'worst', 'unit', 'corner'], worst)}

Its section Mismatch reads:

{quote(record['mismatch_prose'])}

{table(header, mismatch)}

Its section Misses reads:

{quote(record['misses'])}

## Open items

These are the rows of `signoff/pending` as this file was generated.

{table(['item', 'reason'], [[f'`{key}`', reason] for key, reason in inputs.pending])}
"""


def options(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--vco", type=Path, default=ROOT / "build" / "signoff" / "vco",
                        help="run folder of signoff/vco.toml")
    parser.add_argument("--core", type=Path, default=ROOT / "build" / "signoff" / "core",
                        help="run folder of signoff/core.toml")
    parser.add_argument("--layout", type=Path, default=ROOT / "build" / "layout" / "core_figures.txt",
                        help="figures printed by make layout")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for datasheet.md and its plots")
    return parser.parse_args(argv)


def main(argv=None):
    found = options(argv)
    out = found.out.resolve()
    inputs = gather(found.vco.resolve(), found.core.resolve(), found.layout.resolve())
    run = commit()
    pyplot()

    # The text is made before any file is written, so a failure leaves the last datasheet whole
    out.mkdir(parents=True, exist_ok=True)
    plots = {"tuning": tuning_plot, "startup": startup_plot, "phase_noise": phase_noise_plot}
    pngs = {name: out / f"datasheet_{name}.png" for name in plots}
    pictures = {name: relative(path, out) for name, path in pngs.items()}
    pictures["layout"] = relative(layout_png(out, ROOT / "build" / "layout" / "vco_core.gds"), out)
    text = document(inputs, run, pictures)

    # WRITE
    for name, plot in plots.items():
        plot(pngs[name], inputs, f"signoff run, commit {run}")
        print(f"{shown(pngs[name])}: {pngs[name].stat().st_size / 1e3:.1f} kB")
    (out / "datasheet.md").write_text(text)
    print(f"{shown(out / 'datasheet.md')}: from {shown(inputs.paths['vco'])} and {shown(inputs.paths['core'])}, "
          f"commit {run}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")

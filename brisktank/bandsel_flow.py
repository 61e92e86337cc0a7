import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "bandsel" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "bandsel" / "corner_timing.tcl"
CORES = 2
CORNERS = ("slow", "fast")
RUN_FOLDERS = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR")
SETTINGS = (*RUN_FOLDERS, "BANDSEL_SDC", "KLAYOUT_DRC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES")


class FlowError(Exception):
    pass


# DETAILED ROUTING
# The router writes one block a violation: a 'violation type' line, then indented lines
# (srcs, bbox) that belong to it.
def route_violations(report, metrics):
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    count = 0
    for number, line in enumerate(report.read_text().splitlines(), start=1):
        if line.startswith("violation type: "):
            count += 1
        elif line[:1] in (" ", "\t") and count and re.match(r"\s+(srcs|bbox|comment)\b", line):
            continue
        elif line.strip():
            raise FlowError(f"{report}:{number}: unexpected line {line!r}")
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    try:
        stated = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{metrics}: no final count of routing violations ({error})") from error
    if stated != count:
        raise FlowError(f"{report} lists {count} violations and {metrics} states {stated}")
    return count


# GDS DRC
# The rules that the deck runs only under $densityRules are die-wide density and coverage rules. They
# are met on the chip after its fill, so their markers are printed apart and left out of the count.
def density_rules(deck):
    if not deck.is_file():
        raise FlowError(f"{deck} is missing")
    names = set()
    inside = False
    for line in deck.read_text().splitlines():
        if re.match(r"if \$densityRules\s*$", line):
            inside = True
        elif inside and re.match(r"end\s*$", line):
            inside = False
        elif inside:
            names.update(re.findall(r'\.output\("([^"]+)"', line))
    if not names:
        raise FlowError(f"{deck} has no density rules under $densityRules")
    return names


def gds_markers(database):
    if not database.is_file():
        raise FlowError(f"{database} is missing")
    try:
        root = ElementTree.parse(database).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{database}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FlowError(f"{database} is no KLayout report database")
    markers = Counter()
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise FlowError(f"{database}: a marker has no rule")
        markers[category] += int(item.findtext("multiplicity") or 1)
    return markers


# TIMING
def worst_slacks(log):
    found = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(values)}")
        try:
            found[side] = float(values[0])
        except ValueError as error:
            raise FlowError(f"worst slack {side} is {values[0]!r}") from error
        if not abs(found[side]) < 1e6:
            raise FlowError(f"worst slack {side} is {values[0]!r}: nothing is timed")
    return found["max"], found["min"]


# The derate is read back from the constraints as the timer wrote them out, so it is never typed twice.
# A line without flags of a kind covers every kind: both delay types, clock and data paths, both edges.
DERATE_KINDS = ({"-cell_delay", "-net_delay"}, {"-clock", "-data"}, {"-rise", "-fall"})


def derate_pct(sdc):
    covered = {"-early": Counter(), "-late": Counter()}
    values = {"-early": set(), "-late": set()}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        flags = set(words[1:-1])
        side = flags & set(covered)
        known = set(covered).union(*DERATE_KINDS)
        if len(side) != 1 or not flags <= known or len(flags) != len(words) - 2:
            raise FlowError(f"unexpected derate {line!r}")
        try:
            value = float(words[-1])
        except ValueError as error:
            raise FlowError(f"unexpected derate {line!r}") from error
        side = side.pop()
        values[side].add(value)
        choices = [sorted(flags & kinds or kinds) for kinds in DERATE_KINDS]
        for kind in choices[0]:
            for path in choices[1]:
                for edge in choices[2]:
                    covered[side][kind, path, edge] += 1
    for side in covered:
        if len(covered[side]) != 8:
            raise FlowError(f"the {side[1:]} derate leaves out some cells, nets, paths or edges")
        if len(values[side]) != 1:
            raise FlowError(f"{side[1:]} derates differ: {sorted(values[side])}")
    early, late = values["-early"].pop(), values["-late"].pop()
    if abs((1 - early) - (late - 1)) > 1e-6 or late <= 1:
        raise FlowError(f"derates of {early} early and {late} late are not one symmetric derate")
    return 100 * (late - 1)


# RUNS
def make(work, targets, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", *targets]
    with open(log, "a") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode:
        raise FlowError(f"make {' '.join(targets)} failed (exit {result.returncode}); see {log}")


def settings(work):
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               *[f"print-{name}" for name in SETTINGS]]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    found = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in SETTINGS if not found.get(name, "").strip()]
    if result.returncode or missing:
        raise FlowError(f"the flow's settings {missing} could not be read: {result.stderr.strip()}")
    return {name: found[name].strip() for name in SETTINGS}


def corner_timing(corner, library, values, work):
    folder = work / "timing" / corner
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, BANDSEL_RESULTS=values["RESULTS_DIR"], BANDSEL_OUT=str(folder),
                       BANDSEL_LIB=library, BANDSEL_SDC=values["BANDSEL_SDC"])
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)],
                            capture_output=True, text=True, env=environment, cwd=folder)
    output = result.stdout + result.stderr
    (folder / "sta.log").write_text(output)
    if result.returncode or re.search(r"^\[?(ERROR|Error)", output, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed; see {folder / 'sta.log'}")

    # A name that matches nothing or an unconstrained path only warns, and would leave paths untimed
    warnings = re.findall(r"^(?:\[WARNING.*|Warning:.*)$", output, re.MULTILINE)
    if warnings:
        raise FlowError(f"timing at the {corner} corner warned: {warnings[0]}")
    return worst_slacks(result.stdout), derate_pct((folder / "constraints.sdc").read_text())


def main():
    parser = argparse.ArgumentParser(description="Band-select logic through the stock flow to GDS, DRC and timing")
    parser.add_argument("--work", type=Path, help="folder for the flow's files (default: $SIGNOFF_DIR/flow)")
    arguments = parser.parse_args()
    if arguments.work is None and "SIGNOFF_DIR" not in os.environ:
        raise FlowError("give --work or run under signoff")
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    work = (arguments.work or Path(os.environ["SIGNOFF_DIR"]) / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    log.write_text("")
    start = time.monotonic()

    # Every run starts afresh, since make would keep the steps of an earlier one
    values = settings(work)
    for name in RUN_FOLDERS:
        folder = Path(values[name])
        if not folder.is_relative_to(work):
            raise FlowError(f"{name} {folder} lies outside {work}")
        shutil.rmtree(folder, ignore_errors=True)
    make(work, ["finish"], log)
    make(work, ["drc"], log)

    routing = route_violations(Path(values["REPORTS_DIR"]) / "5_route_drc.rpt",
                               Path(values["LOG_DIR"]) / "5_2_route.json")
    density = density_rules(Path(values["KLAYOUT_DRC_FILE"]))
    markers = gds_markers(Path(values["REPORTS_DIR"]) / "6_drc.lyrdb")
    counted = {rule: count for rule, count in markers.items() if rule not in density}
    left_out = {rule: count for rule, count in markers.items() if rule in density}

    slacks = {}
    derates = set()
    for corner in CORNERS:
        libraries = values[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"the {corner} corner has {len(libraries)} Liberty files, not one")
        slacks[corner], derate = corner_timing(corner, libraries[0], values, work)
        derates.add(round(derate, 6))
    if len(derates) != 1:
        raise FlowError(f"the corners were timed with different derates {sorted(derates)}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"routing violations after detailed routing: {routing}")
    print(f"GDS markers of {Path(values['KLAYOUT_DRC_FILE']).name}: {sum(counted.values())}"
          + "".join(f", {rule} {count}" for rule, count in sorted(counted.items())))
    print("not counted, die-wide density rules: "
          + (", ".join(f"{rule} {count}" for rule, count in sorted(left_out.items())) or "none"))
    for corner in CORNERS:
        print(f"{corner}: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns")
    print(f"run time {time.monotonic() - start:.0f} s, CPU {used.ru_utime + used.ru_stime:.0f} s")
    print(f"violations = {routing + sum(counted.values())}")
    print(f"setup_slack_ns = {min(slack[0] for slack in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(slack[1] for slack in slacks.values()):.4f}")
    print(f"derate_pct = {derates.pop():.6g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"bandsel_flow: {error}")

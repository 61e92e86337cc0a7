import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from brisktank import band, rig, tuning
from brisktank.waves import MeasureError

RTL = rig.ROOT / "rtl" / "vco_bandsel.sv"
MODEL = rig.ROOT / "model" / "vco.va"
CASES = rig.ROOT / "tests" / "cases" / "bandsel"
TOP = "vco_bandsel"
PORTS = [("input", 1, "clk_ref"), ("input", 1, "rst_n"), ("input", 1, "start"), ("input", 1, "div"),
         ("output", 3, "code"), ("output", 1, "done"), ("output", 1, "no_cover")]

# SEARCH OF THE LOGIC
REFERENCE_HZ = 40e6
WINDOW = 512  # reference cycles a count
SETTLE = 40  # reference cycles before each count
RATIO = 16  # div is the LO over 16
TRIALS = 4  # three steps of the search and the count of code 7
SEARCHES = (1.0, 0.2)  # V of Vctrl in the first and the second search of a run
VCTRL = SEARCHES[-1]
THRESHOLD_HZ = 2.395e9
FLOOR_HZ = 1.6e9  # 1280 counts, under which a trial is taken for a dead LO
BAND_LOW_HZ = 2.400e9
COUNT_HZ = RATIO * REFERENCE_HZ / WINDOW  # LO frequency of one count

# The count of a code at or under 2.395 GHz never exceeds 1916 with the bench's exact reference, so the
# compare may stand one count over 2.395 GHz but under it only by the transient's own frequency error
ABOVE = 1.0  # counts
BELOW = 0.1  # counts

# BENCH
VDD = 1.2  # V, when run by hand
EDGE = 100e-12
RESET_AT = 50e-9
RESET_ENDS = 200e-9
START_AT = 400e-9
TAIL = 40  # reference cycles after the longest search
LONGEST = (TRIALS * (SETTLE + WINDOW) + TAIL) / REFERENCE_HZ
STEP_AT = START_AT + LONGEST  # start falls and Vctrl steps
SECOND_AT = STEP_AT + 1e-6  # ten time constants of Vctrl's 10 kohm and 10 pF
STOP = SECOND_AT + LONGEST
TMAX = 1e-9  # every half period of div, 2.75 ns at its fastest, holds at least two time points
JOBS = 4
PIN_TOLERANCE = 1e-3  # V
LEVEL_MARGIN = 0.1  # of vdd, beyond which a pin is read as neither 0 nor 1
MISMATCH = re.compile(r"mismatched XSPICE/co-simulator (input|output) counts")
LOAD_FAILED = re.compile(r"Unable to open input file")  # vvp's words when it can't read the compiled logic
DONE_MEASURES = ("first_done", "second_done")
STARTS = ("vctrl", "b2", "b1", "b0")
RESULTS = ("b2", "b1", "b0", "done", "no_cover")
DIV_HELD_LOW = ("dead_lo",)  # cases whose div input of the logic is held low


@dataclass
class Search:
    code: int | None  # None when a band pin sits between the levels
    no_cover: int | None
    took: float  # s from start's rise to done's


@dataclass
class Outcome:
    name: str
    searches: tuple = ()  # at each Vctrl of SEARCHES
    error: str | None = None


# CASES
# A case is a parameter file of the model. Its expected code and the codes it accepts come from the model's
# frequency at each search's Vctrl.

def shift_vctrl(parameters, volts):
    """Parameters whose tuning curve is the given one moved by volts along Vctrl: f_new(v) = f(v - volts)."""
    c1, c2, c3 = parameters["c_linear"], parameters["c_square"], parameters["c_cube"]
    return dict(parameters,
                c_fixed=parameters["c_fixed"] - c1 * volts + c2 * volts ** 2 - c3 * volts ** 3,
                c_linear=c1 - 2 * c2 * volts + 3 * c3 * volts ** 2,
                c_square=c2 - 3 * c3 * volts,
                c_cube=c3)


def place_code(parameters, code, hertz, vctrl=VCTRL):
    """Parameters whose fixed capacitance puts the code at the given frequency and tuning voltage."""
    others = (code * parameters["c_step"] + parameters["c_linear"] * vctrl + parameters["c_square"] * vctrl ** 2
              + parameters["c_cube"] * vctrl ** 3)
    fixed = float(tuning.capacitance(hertz, parameters["l"])) - others
    if fixed <= 0:
        raise MeasureError(f"code {code} can't reach {hertz / 1e9:.4f} GHz with a positive fixed capacitance")
    return dict(parameters, c_fixed=fixed)


def frequencies(parameters, vctrl=VCTRL):
    return [tuning.frequency(parameters, vctrl, code) for code in range(8)]


def search(parameters, threshold_hz, vctrl=VCTRL, held_low=False):
    """Code and no_cover of an exact search at a compare frequency.

    A held div counts nothing, so every trial lies under the floor and the search ends at code 0.
    """
    if held_low:
        return 0, 1
    found = frequencies(parameters, vctrl)
    counted = []

    def trial(code, volts):
        counted.append(code)
        return found[code]

    code = band.search_code(trial, vctrl_low=vctrl, band_low_hz=threshold_hz, guard_hz=0.0)
    if code == 7:
        counted.append(7)
    slow = any(found[trial_code] < FLOOR_HZ for trial_code in counted)
    return code, int(found[code] > threshold_hz or slow)


def expected(parameters, vctrl=VCTRL, held_low=False):
    return search(parameters, THRESHOLD_HZ, vctrl, held_low)


def accepted(parameters, vctrl=VCTRL, held_low=False, above=ABOVE, below=BELOW):
    """Every (code, no_cover) that a compare from below to above counts around 2.395 GHz gives.

    Outcomes change only where the compare crosses a code's frequency, so the edges of the range and each
    frequency inside it, with a point just under it, give every outcome.
    """
    low, high = THRESHOLD_HZ - below * COUNT_HZ, THRESHOLD_HZ + above * COUNT_HZ
    compares = {low, high}
    if not held_low:
        for hertz in frequencies(parameters, vctrl):
            if low <= hertz <= high:
                compares |= {hertz, hertz - 1.0}
    return {search(parameters, compare, vctrl, held_low) for compare in compares}


def cases(folder=CASES):
    paths = sorted(Path(folder).glob("*.txt"))
    if not paths:
        raise MeasureError(f"{folder} holds no case")
    return {path.stem: tuning.read_parameters(path) for path in paths}


# BUILD

def compiled_top(text, top=TOP):
    """Timescale exponents and ports of a module in iverilog's output: ((-9, -12), [(direction, width, name)])."""
    scope = re.search(rf'(?m)^\S+ \.scope module, "{top}" "{top}"[^\n]*\n((?:[ \t]+\.[^\n]*\n)*)', text)
    if not scope:
        raise rig.SimulationError(f"the compiled logic has no module {top}")
    body = scope[1]
    timescale = re.search(r"\.timescale (-?\d+) (-?\d+);", body)
    if not timescale:
        raise rig.SimulationError(f"the compiled module {top} has no timescale")
    ports = [(direction.lower(), int(width), name) for direction, width, name in
             re.findall(r'\.port_info \d+ /(INPUT|OUTPUT|INOUT) (\d+) "(\w+)"', body)]
    return (int(timescale[1]), int(timescale[2])), ports


def compile_logic(folder):
    target = Path(folder) / TOP
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(RTL)], capture_output=True, text=True)
    except OSError as error:
        raise rig.SimulationError(f"iverilog did not run ({error})") from None
    (Path(folder) / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise rig.SimulationError(f"iverilog failed on {RTL} (exit {done.returncode}); see {folder}/iverilog.log")

    # Without a timescale every delay rounds to 1 s and nothing counts, and d_cosim maps pins by position
    timescale, ports = compiled_top(target.read_text(errors="replace"))
    if timescale != (-9, -12):
        raise rig.SimulationError(f"{TOP} compiled with timescale 1e{timescale[0]} s / 1e{timescale[1]} s, "
                                  "the bench needs 1ns/1ps")
    if ports != PORTS:
        raise rig.SimulationError(f"{TOP} has the ports {ports}, the bench wires {PORTS}")
    return target


def compile_model(folder):
    target = Path(folder) / "vco.osdi"
    try:
        done = subprocess.run(["openvaf", str(MODEL), "-o", str(target)], cwd=folder, capture_output=True,
                              text=True)
    except OSError as error:
        raise rig.SimulationError(f"openvaf did not run ({error})") from None
    (Path(folder) / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise rig.SimulationError(f"openvaf failed on {MODEL} (exit {done.returncode}); see {folder}/openvaf.log")
    return target


# DECK

def deck(name, parameters, osdi, logic, vdd, held_low=False):
    ramp = f"{EDGE:.4g}"
    period = 1 / REFERENCE_HZ
    first, second = SEARCHES
    model = " ".join(f"{key}={value!r}" for key, value in parameters.items())
    lines = [
        f"* brisktank bandsel {name}",
        f"vsupply vdd 0 {vdd}",
        f"vtune vctrl_drive 0 pwl(0 {first} {STEP_AT:.6g} {first} {STEP_AT + EDGE:.6g} {second})",
        "rtune vctrl_drive vctrl 10k", "ctune vctrl 0 10p",

        # REFERENCE, RESET AND START
        f"vclock clock_drive 0 pulse(0 {vdd} 0 {ramp} {ramp} {period / 2 - EDGE:.6g} {period:.6g})",
        "rclock clock_drive clock 100", "cclock clock 0 5f",
        # Reset falls after time 0, because Icarus sees no edge in an input that starts low, and without
        # that edge the div side stays unknown when div never toggles
        f"vreset reset_drive 0 pwl(0 {vdd} {RESET_AT:.6g} {vdd} {RESET_AT + EDGE:.6g} 0 {RESET_ENDS:.6g} 0 "
        f"{RESET_ENDS + EDGE:.6g} {vdd})",
        "rreset reset_drive reset 1k", "creset reset 0 5f",
        f"vstart start_drive 0 pwl(0 0 {START_AT:.6g} 0 {START_AT + EDGE:.6g} {vdd} {STEP_AT:.6g} {vdd} "
        f"{STEP_AT + EDGE:.6g} 0 {SECOND_AT:.6g} 0 {SECOND_AT + EDGE:.6g} {vdd})",
        "rstart start_drive start 1k", "cstart start 0 5f",

        # LOGIC
        # Ports in the order of the module's list, inputs first and code MSB first
        f"alogic_in [clock reset start {'0' if held_low else 'div'}] [clock_d reset_d start_d div_d] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        "alogic [clock_d reset_d start_d div_d] [b2_d b1_d b0_d done_d no_cover_d] bandsel",
        f'.model bandsel d_cosim simulation="ivlng" sim_args=["{logic}"]',
        "alogic_out [b2_d b1_d b0_d done_d no_cover_d] [b2_drive b1_drive b0_drive done no_cover] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} "
        f"t_rise={ramp} t_fall={ramp}",
        "rb2 b2_drive b2 1k", "cb2 b2 0 50f",
        "rb1 b1_drive b1 1k", "cb1 b1 0 50f",
        "rb0 b0_drive b0 1k", "cb0 b0 0 50f",

        # MODEL
        "nvco vdd 0 vctrl b2 b1 b0 tankp tankn div vco_model",
        f".model vco_model brisktank_vco {model}",

        # The phase node has no operating point, so the run starts from uic with the pins set by .ic
        f".ic v(vctrl)={first} v(b2)=0 v(b1)=0 v(b0)=0",
        ".control", f"pre_osdi {osdi}",
        "save " + " ".join(f"v({node})" for node in ("vctrl", "vctrl_drive", "b2", "b1", "b0", "b2_drive",
                                                       "b1_drive", "b0_drive", "done", "no_cover")),
        f"tran {TMAX:.4g} {STOP:.6g} 0 {TMAX:.4g} uic",
        "let last = length(time) - 1",
    ]
    for node in STARTS:
        source = "vctrl_drive" if node == "vctrl" else f"{node}_drive"
        lines += [f"let {node}_start = v({node})[0]", f"let {node}_source = v({source})[0]"]
    lines += [f"let {node}_end = v({node})[last]" for node in RESULTS]
    printed = [word for node in STARTS for word in (f"{node}_start", f"{node}_source")]
    lines += ["print " + " ".join(printed + [f"{node}_end" for node in RESULTS]),
              *[f"meas tran {node}_between find v({node}) at={SECOND_AT:.6g}" for node in ("vctrl", *RESULTS)],
              f"meas tran first_done when v(done)={vdd / 2:.4g} rise=1",
              f"meas tran second_done when v(done)={vdd / 2:.4g} rise=2",
              ".endc", ".end", ""]
    return "\n".join(lines)


# RESULT

def level(volts, vdd):
    if volts < LEVEL_MARGIN * vdd:
        return 0
    if volts > (1 - LEVEL_MARGIN) * vdd:
        return 1
    return None


def read_search(values, moment, vdd):
    bits = [level(values[f"{node}_{moment}"], vdd) for node in ("b2", "b1", "b0")]
    code = None if None in bits else bits[0] * 4 + bits[1] * 2 + bits[2]
    return code, level(values[f"no_cover_{moment}"], vdd)


def read_log(name, log, vdd):
    """The outcome of one run from its ngspice log; a run that can't be trusted raises SimulationError."""
    mismatch = MISMATCH.search(log)
    if mismatch:
        raise rig.SimulationError(f"d_cosim warns of {mismatch[0]}, and the run would go on with every output at 0")

    # A done that never rose fails its measure, which ngspice reports as an error of its own
    kept = [line for line in log.splitlines() if not any(measure in line for measure in DONE_MEASURES)]
    found = rig.ERRORS.search("\n".join(kept))
    if found:
        raise rig.SimulationError(f"ngspice failed ({found[0].strip()})")
    if not re.search(r"(?m)^\s*first_done\s*=", log):
        raise rig.SimulationError(f"done never rose within {STOP * 1e6:.1f} us")
    if not re.search(r"(?m)^\s*second_done\s*=", log):
        raise rig.SimulationError(f"done rose once, and the second search never ended within {STOP * 1e6:.1f} us")
    words = [word for node in STARTS for word in (f"{node}_start", f"{node}_source")]
    words += [f"{node}_{moment}" for node in RESULTS for moment in ("between", "end")]
    words += ["vctrl_between", *DONE_MEASURES]
    try:
        values = {word: rig.printed(log, word) for word in words}
    except MeasureError as error:
        raise rig.SimulationError(f"unreadable result ({error})") from None
    strange = [word for word, value in values.items() if not math.isfinite(value)]
    if strange:
        raise rig.SimulationError(f"unreadable result ({', '.join(strange)} not finite)")

    # START POINT AND VCTRL STEP
    if abs(values["vctrl_start"] - SEARCHES[0]) > PIN_TOLERANCE:
        raise rig.SimulationError(f"vctrl starts at {values['vctrl_start']:.6g} V, its source at {SEARCHES[0]} V")
    for node in STARTS[1:]:
        if abs(values[f"{node}_start"] - values[f"{node}_source"]) > PIN_TOLERANCE:
            raise rig.SimulationError(f"{node} starts at {values[f'{node}_start']:.6g} V, "
                                      f"its bridge at {values[f'{node}_source']:.6g} V")
    if abs(values["vctrl_between"] - SEARCHES[1]) > PIN_TOLERANCE:
        raise rig.SimulationError(f"vctrl is at {values['vctrl_between']:.6g} V when the second search starts, "
                                  f"its source at {SEARCHES[1]} V")

    # BOTH SEARCHES
    if level(values["done_between"], vdd) != 1:
        raise rig.SimulationError(f"done is at {values['done_between']:.4g} V when the second search starts")
    if level(values["done_end"], vdd) != 1:
        raise rig.SimulationError(f"done is at {values['done_end']:.4g} V when the run ends")
    first, second = values["first_done"], values["second_done"]
    if not START_AT < first < STEP_AT:
        raise rig.SimulationError(f"done first rose at {first:.6g} s, outside the first search")
    if not SECOND_AT < second < STOP:
        raise rig.SimulationError(f"done rose again at {second:.6g} s, outside the second search")
    searches = (Search(*read_search(values, "between", vdd), first - START_AT),
                Search(*read_search(values, "end", vdd), second - SECOND_AT))
    return Outcome(name, searches)


def judge(parameters, outcome):
    """Checks made and failed for one case, and its report lines, one for each search."""
    held_low = outcome.name in DIV_HELD_LOW
    if outcome.error:
        return 2 * len(SEARCHES), 2 * len(SEARCHES), [f"{outcome.name}: run failed: {outcome.error}"]

    failures = 0
    lines = []
    for vctrl, result in zip(SEARCHES, outcome.searches):
        code, no_cover = expected(parameters, vctrl, held_low)
        allowed = accepted(parameters, vctrl, held_low)
        codes = sorted({pair[0] for pair in allowed})
        text = (f"expected code {code}" + (f" (accepts {' or '.join(map(str, codes))})" if codes != [code] else "")
                + f" no_cover {no_cover}")
        code_passes = result.code in codes
        if code_passes:
            cover_passes = (result.code, result.no_cover) in allowed
        else:
            cover_passes = result.no_cover == no_cover
        failed = (not code_passes) + (not cover_passes)
        failures += failed
        shown = "unknown" if result.code is None else result.code
        shown_cover = "unknown" if result.no_cover is None else result.no_cover
        lines.append(f"{outcome.name} at {vctrl:.1f} V: code {shown} no_cover {shown_cover} "
                     f"done {result.took * 1e6:.2f} us after start, {text}: {'pass' if not failed else 'FAIL'}")
    return 2 * len(SEARCHES), failures, lines


# RUN

def run_case(folder, name, parameters, osdi, logic, vdd):
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text("set num_threads=1\nset norefvalue\n")
    # ngspice lowercases the netlist, sim_args too, so the compiled logic is named relative to the run folder
    # (the work folder's own path may hold capitals, as mktemp's do)
    logic_name = os.path.relpath(logic, where)
    if logic_name != logic_name.lower():
        return Outcome(name, error=f"the compiled logic's name {logic_name} has capitals, which ngspice lowercases")
    (where / "bandsel.sp").write_text(deck(name, parameters, os.path.relpath(osdi, where), logic_name, vdd,
                                           name in DIV_HELD_LOW))

    # A run whose logic did not load may hang in the co-simulator, before or after its warning of mismatched pins,
    # so it is stopped at either message. Line buffering lets them through the pipe before the hang.
    lines = []
    try:
        with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "bandsel.sp"], cwd=where, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              env=os.environ | {"OPENBLAS_NUM_THREADS": "1"}) as process:
            for line in process.stdout:
                lines.append(line)
                if MISMATCH.search(line) or LOAD_FAILED.search(line):
                    process.kill()
                    break
            status = process.wait()
    except OSError as error:
        return Outcome(name, error=f"ngspice did not run ({error})")
    log = "".join(lines)
    (where / "bandsel.log").write_text(log)
    if LOAD_FAILED.search(log):
        return Outcome(name, error=f"the co-simulator could not open the compiled logic; see {where / 'bandsel.log'}")
    try:
        if status != 0 and not MISMATCH.search(log):
            raise rig.SimulationError(f"ngspice exit {status}")
        return read_log(name, log, vdd)
    except rig.SimulationError as error:
        return Outcome(name, error=f"{error}; see {where / 'bandsel.log'}")


def jobs():
    return max(1, min(JOBS, len(os.sched_getaffinity(0))))


def main(argv):
    folder = rig.work_folder(argv)
    vdd = float(os.environ.get("SIGNOFF_VDD", VDD))
    folder = folder.resolve()
    found = cases()
    logic = compile_logic(folder)
    osdi = compile_model(folder)

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        outcomes = list(pool.map(lambda item: run_case(folder, *item, osdi, logic, vdd), found.items()))

    checks = failures = 0
    for outcome in outcomes:
        made, failed, lines = judge(found[outcome.name], outcome)
        checks += made
        failures += failed
        print("\n".join(lines))
    errors = [outcome for outcome in outcomes if outcome.error]
    finished = [search.took for outcome in outcomes for search in outcome.searches]
    rig.report({"failures": failures, "checks": checks})
    if finished:
        rig.report({"longest_search_us": max(finished) * 1e6})
    if errors:
        sys.exit(f"bandsel: {len(errors)} of {len(outcomes)} runs failed")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (rig.SimulationError, MeasureError) as error:
        sys.exit(f"bandsel: {error}")

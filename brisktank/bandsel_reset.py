import re
import subprocess
import sys
from pathlib import Path

from brisktank import rig
from brisktank.bandsel import RTL

BENCH = rig.ROOT / "benches" / "bandsel_reset_tb.sv"
TOP = "bandsel_reset_tb"
LOGIC = "vco_bandsel"
OUTPUTS = 5  # code[2:0], done, no_cover


def read_report(text):
    """Output bits unknown after reset, from the testbench's printout.

    The bench must also show every output unknown before reset, or the test proved nothing.
    """
    before = re.findall(r"(?m)^before reset (\S+) outputs unknown$", text)
    after = re.findall(r"(?m)^unknown_outputs = (\S+)$", text)
    if len(before) != 1 or len(after) != 1:
        raise rig.SimulationError("the testbench printed no single 'before reset' and 'unknown_outputs' line")
    try:
        before, after = int(before[0]), int(after[0])
    except ValueError:
        raise rig.SimulationError("a count of unknown outputs is not a whole number") from None
    if not 0 <= after <= OUTPUTS:
        raise rig.SimulationError(f"{after} unknown outputs, the logic has {OUTPUTS}")
    if before != OUTPUTS:
        raise rig.SimulationError(f"{before} of {OUTPUTS} outputs were unknown before reset, so the test shows nothing")
    return after


def step(command, folder, log):
    """Output of one tool run, kept in the log; a tool that fails or does not run raises SimulationError."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise rig.SimulationError(f"{command[0]} did not run ({error})") from None
    with open(log, "a") as file:
        file.write(f"$ {' '.join(map(str, command))}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        raise rig.SimulationError(f"{command[0]} failed (exit {done.returncode}); see {log}")
    return done.stdout + done.stderr


def cell_models(folder, log):
    """Yosys's simulation models of its own gate cells."""
    words = step(["yosys-config", "--datdir"], folder, log).split()
    path = Path(words[0]) / "simcells.v" if words else None
    if path is None or not path.is_file():
        raise rig.SimulationError(f"yosys-config names no folder that holds simcells.v; see {log}")
    return path


def synthesise(folder, log):
    netlist = Path(folder) / f"{LOGIC}_netlist.v"

    # simcells.v holds an enable flop whose enable is unknown, which hides an unknown state, so the enables
    # are unmapped into multiplexers first
    step(["yosys", "-q", "-l", str(Path(folder) / "yosys.log"), "-p",
          f"read_slang {RTL}; synth -top {LOGIC}; dffunmap; write_verilog -noexpr {netlist}"], folder, log)
    if not netlist.is_file():
        raise rig.SimulationError(f"yosys wrote no {netlist}; see {log}")
    return netlist


def simulate(folder, name, sources, log):
    target = Path(folder) / f"{TOP}_{name}"
    step(["iverilog", "-g2012", "-s", TOP, "-o", str(target), *map(str, sources), str(BENCH)], folder, log)
    return read_report(step(["vvp", "-n", str(target)], folder, log))


def run(folder):
    """Unknown output bits after reset in the RTL and in its Yosys netlist."""
    folder = Path(folder).resolve()
    log = folder / "bandsel_reset.log"
    log.write_text("")
    found = {"rtl": simulate(folder, "rtl", [RTL], log)}
    found["netlist"] = simulate(folder, "netlist", [synthesise(folder, log), cell_models(folder, log)], log)
    return found


def main(argv):
    folder = rig.work_folder(argv)
    found = run(folder)
    rig.report({"unknown_outputs_rtl": found["rtl"], "unknown_outputs_netlist": found["netlist"],
                "unknown_outputs": max(found.values())})


if __name__ == "__main__":
    try:
        main(sys.argv)
    except rig.SimulationError as error:
        sys.exit(f"bandsel_reset: {error}")

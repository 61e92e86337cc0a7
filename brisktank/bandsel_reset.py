import re
import subprocess
import sys
from pathlib import Path

from brisktank import rig
from brisktank.bandsel import RTL

BENCH = rig.ROOT / "benches" / "bandsel_reset_tb.sv"
TOP = "bandsel_reset_tb"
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


def run(folder):
    folder = Path(folder).resolve()
    target = folder / TOP
    steps = [["iverilog", "-g2012", "-s", TOP, "-o", str(target), str(RTL), str(BENCH)], ["vvp", "-n", str(target)]]
    output = ""
    for step in steps:
        try:
            done = subprocess.run(step, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise rig.SimulationError(f"{step[0]} did not run ({error})") from None
        output += done.stdout + done.stderr
        (folder / "bandsel_reset.log").write_text(output)
        if done.returncode != 0:
            raise rig.SimulationError(f"{step[0]} failed (exit {done.returncode}); see {folder / 'bandsel_reset.log'}")
    return read_report(output)


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = rig.folder()
    rig.report({"unknown_outputs": run(folder)})


if __name__ == "__main__":
    try:
        main(sys.argv)
    except rig.SimulationError as error:
        sys.exit(f"bandsel_reset: {error}")

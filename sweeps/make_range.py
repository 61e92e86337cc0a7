import sys
from pathlib import Path

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.08, 1.32]
TEMPERATURES = [-40, 85]

# passives on the corner's own side first, then crossed against the transistors
PASSIVES = {"tt": ["wcs", "bcs"], "ss": ["wcs", "bcs"], "sf": ["wcs", "bcs"], "ff": ["bcs", "wcs"], "fs": ["bcs", "wcs"]}
IBIAS = {"wcs": "45e-6", "bcs": "55e-6"}

STARTUP_CHECKS = [("startup_half_mv", "--start-mv 0.5"), ("startup_double_mv", "--start-mv 2"),
                  ("startup_half_step", "--step-scale 0.5")]
CELLS = '["vco_bias", "vco_core", "vco_tailfilter", "vco_buffer"]'


def corners():
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                for passives in PASSIVES[process]:
                    name = f"{process}_{round(vdd * 100)}_{'m40' if temp < 0 else temp}_{passives}"
                    yield name, process, vdd, temp, passives


def text():
    lines = ["# Written by sweeps/make_range.py: edit that and run it again.",
             "# Sweeps outside CI over the specification's whole range, on the configuration that CI signs off.",
             'include = "signoff/vco.toml"', "",
             "# WHOLE RANGE",
             "# ibias follows the resistors: 45 uA where they are slow, 55 uA where they are fast.", ""]
    for name, process, vdd, temp, passives in corners():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"',
                  f"params = {{ ibias = {IBIAS[passives]} }}", ""]

    lines += ["# START-UP CHECKS",
              "# Starts of 0.5 and 2 mV should move t90 by about the growth time constant times ln 2,",
              "# and a halved time step should move it by under 5 %.", ""]
    for name, arguments in STARTUP_CHECKS:
        lines += ["[[bench]]", f'name = "{name}"', f'command = "python3 -m brisktank.startup {arguments}"',
                  f"cell = {CELLS}", 'as_printed = ["tail_shortfall_pct"]', ""]
    return "\n".join(lines)


if __name__ == "__main__":
    if sys.argv[1:] == ["--names"]:
        print(",".join(name for name, *_ in corners()))
    else:
        Path(__file__).with_name("range.toml").write_text(text())

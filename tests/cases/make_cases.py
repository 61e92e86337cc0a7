from pathlib import Path

import numpy as np

# SINES
F0 = 2.44e9  # Hz
AMP = 0.56  # V peak differential
PHASE = 0.7  # rad at t = 0
COMMON = 1.2  # V, the tank sits at vdd
OFFSET = 0.05  # V differential
SKEW = 0.6  # rad of phase added around the falling edge
PERIODS = 22
SAMPLES = 100  # a period, roughly

# START-UP
START = 2e-9  # s, enable
TAU_EXP = 3e-9  # s
TAU_LOGISTIC = 0.65e-9  # s
START_AMP = 1e-3  # V differential at enable
STARTUP_STOP = 25e-9  # s

# TANK
R_TANK = 245.0  # ohm
L_TANK = 2e-9  # H
C_TANK = 1 / ((2 * np.pi * F0) ** 2 * L_TANK)  # F


def header_line(names):
    return "".join(f" {name:<15s}" for name in names)


def format_table(names, columns):
    header = []
    fields = []
    for name, values in zip(names, columns):
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            fields += [values.real, values.imag]
        else:
            header.append(name)
            fields.append(values)
    lines = [header_line(header)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*fields)]
    return "\n".join(lines) + "\n"


def sampled(f0, periods=PERIODS, samples=SAMPLES):
    step = round(1 / (f0 * samples), 12)  # whole picoseconds, which do not divide the period
    return np.arange(0, periods / f0, step)


def differential(f0):
    t = sampled(f0)
    theta = 2 * np.pi * f0 * t + PHASE
    return t, COMMON + AMP / 2 * np.sin(theta), COMMON - AMP / 2 * np.sin(theta)


def sine_cases():
    cases = {}
    for name, f0 in (("sine_1g22.txt", F0 / 2), ("sine_4g88.txt", 2 * F0)):
        cases[name] = format_table(["time", "v(tankp)", "v(tankn)"], differential(f0))

    t, tankp, tankn = differential(F0)
    theta = 2 * np.pi * F0 * t + PHASE
    offset = AMP * np.sin(theta) + OFFSET
    skew = AMP * np.sin(theta + SKEW * np.sin(theta / 2) ** 2)
    cases["sine_2g44.txt"] = format_table(["time", "v(tankp)", "v(tankn)", "v(offset)", "v(skew)"],
                                          [t, tankp, tankn, offset, skew])
    return cases


def startup_cases():
    t = sampled(F0, periods=STARTUP_STOP * F0, samples=SAMPLES / 2)
    carrier = np.sin(2 * np.pi * F0 * (t - START) + PHASE)

    grow_exp = np.where(t >= START, AMP * (1 - np.exp(-(t - START) / TAU_EXP)), 0.0)
    midpoint = START + TAU_LOGISTIC * np.log(AMP / START_AMP - 1)
    grow_logistic = AMP / (1 + np.exp(-(t - midpoint) / TAU_LOGISTIC))
    return {"startup.txt": format_table(["time", "v(exp)", "v(logistic)"],
                                        [t, grow_exp * carrier, grow_logistic * carrier])}


def tank_cases():
    freq = np.arange(1.8e9, 3.2e9 + 1, 5e6)
    omega = 2 * np.pi * freq
    z = 1 / (1 / R_TANK + 1 / (1j * omega * L_TANK) + 1j * omega * C_TANK)
    return {"tank_rlc.txt": format_table(["frequency", "v(tankp,tankn)"], [freq, z])}


def garbled_cases():
    text = format_table(["time", "v(tankp)", "v(tankn)"], differential(F0))
    header, *lines = text.splitlines(keepends=True)
    rows = [line.split() for line in lines[:40]]

    def join(rows):
        return "".join("".join(f"{field:>15s} " for field in row) + "\n" for row in rows)

    not_number = [row[:] for row in rows]
    not_number[20][1] = not_number[20][1][:6] + "@" + not_number[20][1][7:]
    nan_field = [row[:] for row in rows]
    nan_field[20][2] = "nan"
    inf_field = [row[:] for row in rows]
    inf_field[20][2] = "-inf"
    short_row = [row[:] for row in rows]
    del short_row[20][2]
    backwards = rows[:20] + [rows[21], rows[20]] + rows[22:]
    repeated = rows[:21] + [rows[20]] + rows[21:]
    no_singlescale = [[row[0], row[1], row[0], row[2]] for row in rows]

    return {
        "empty.txt": "",
        "no_header.txt": join(rows),
        "one_row.txt": header + join(rows[:1]),
        "truncated.txt": header + join(rows[:30]) + join(rows[30:31])[:25],
        "truncated_field.txt": header + join(rows[:30]) + join(rows[30:31])[:-8],
        "short_row.txt": header + join(short_row),
        "not_number.txt": header + join(not_number),
        "nan_field.txt": header + join(nan_field),
        "inf_field.txt": header + join(inf_field),
        "time_backwards.txt": header + join(backwards),
        "time_repeated.txt": header + join(repeated),
        "no_singlescale.txt": header_line(["time", "v(tankp)", "time", "v(tankn)"]) + "\n" + join(no_singlescale),
    }


# CORE NETLISTS
# vco_core as the schematic gives it, and flat as signoff extract writes it, with x1/n as x1_n and devices renumbered.
HIERARCHICAL_CORE = """* The cells of bench pn
.subckt vco_pair tankp tankn common vss
XMpa tankp tankn common vss sg13_lv_nmos w=32u l=0.5u ng=8
XMna tankn tankp common vss sg13_lv_nmos w=32u l=0.5u ng=8
.ends vco_pair
.subckt vco_tank vdd vss tankp tankn vctrl b2 b1 b0
XCcp tankp gbp cap_cmim w=45u l=45u
XCcn tankn gbn cap_cmim w=45u l=45u
XMvbp vctrl gbp vctrl vss sg13_lv_nmos w=68u l=0.5u ng=16
XMvbn vctrl gbn vctrl vss sg13_lv_nmos w=68u l=0.5u ng=16
XRgp vbias gbp vss rhigh w=0.5u l=676u b=0
XRgn vbias gbn vss rhigh w=0.5u l=676u b=0
.ends vco_tank
.subckt vco_core vdd vss tankp tankn common vctrl b2 b1 b0
Xpair tankp tankn common vss vco_pair
Xtank vdd vss tankp tankn vctrl b2 b1 b0 vco_tank
.ends vco_core
"""

FLAT_CORE = """* vco_core, extracted by Magic
.subckt vco_core vdd vss tankp tankn common vctrl b2 b1 b0
X0 tankp tankn common vss sg13_lv_nmos w=32u l=0.5u ng=8
X1 tankn tankp common vss sg13_lv_nmos w=32u l=0.5u ng=8
X2 tankp xtank_gbp cap_cmim w=45u l=45u
X3 tankn xtank_gbn cap_cmim w=45u l=45u
X4 vctrl xtank_gbp vctrl vss sg13_lv_nmos w=68u l=0.5u ng=16
X5 vctrl xtank_gbn vctrl vss sg13_lv_nmos w=68u l=0.5u ng=16
X6 xtank_vbias xtank_gbp vss rhigh w=0.5u l=676u b=0
X7 xtank_vbias xtank_gbn vss rhigh w=0.5u l=676u b=0
Cw0 tankp vss 2.1e-14
Cw1 tankn vss 2.08e-14
Cw2 xtank_gbp vss 3.2e-15
Cw3 xtank_gbn vss 3.1e-15
.ends vco_core
"""


# BANK NETLISTS
# Two units as the schematic gives them, and flat with anonymous plates, split fingers and a pull-down written drain on vss.
BANK_HIERARCHICAL = """* Two bank units
.subckt vco_bank_unit vdd vss vbias tankp tankn b
XCup tankp xp cap_cmim w=9u l=9.9u
XCun tankn xn cap_cmim w=9u l=9.9u
XMs xp b xn vss sg13_lv_nmos w=18u l=0.13u ng=4
XMdp xp b vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XMdn xn b vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XMup xp b vbias vdd sg13_lv_pmos w=0.3u l=4u ng=1
XMun xn b vbias vdd sg13_lv_pmos w=0.3u l=4u ng=1
.ends vco_bank_unit
.subckt vco_tank vdd vss tankp tankn vctrl b2 b1 b0
XMvap vctrl tankp vctrl vss sg13_lv_nmos w=68u l=0.5u ng=16
Xb0 vdd vss vbias tankp tankn b0 vco_bank_unit
Xb1a vdd vss vbias tankp tankn b1 vco_bank_unit
.ends vco_tank
.subckt vco_core vdd vss tankp tankn common vctrl b2 b1 b0
Xpair tankp tankn common vss vco_pair
Xtank vdd vss tankp tankn vctrl b2 b1 b0 vco_tank
.ends vco_core
"""

BANK_FLAT = """* vco_core, extracted by Magic
.subckt vco_core vdd vss tankp tankn common vctrl b2 b1 b0
X0 tankp xtank_xb0_xp cap_cmim w=9u l=9.9u
X1 xtank_xb0_xp b0 xtank_xb0_xn vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4.5u l=0.13u
X2 xtank_xb0_xn b0 xtank_xb0_xp vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4.5u l=0.13u
X3 vss b0 xtank_xb0_xp vss sg13_lv_nmos w=0.3u l=4u
X4 net_n8_19_40_77 b1 net_n8_19_33_77 vss sg13_lv_nmos w=4.5u l=0.13u
X5 vss b1 net_n8_19_40_77 vss sg13_lv_nmos w=0.3u l=4u
X6 xtank_vbias b1 net_n8_19_40_77 vdd sg13_lv_pmos w=0.3u l=4u
X7 vctrl tankp vctrl vss sg13_lv_nmos w=68u l=0.5u ng=16
.ends vco_core
"""


# BLOCKS EXTRACTED FLAT
# The bias, tail filter and buffer as Magic writes them: renumbered fingers, labelled nets kept, unlabelled ones named by place,
# and long lines continued.
BLOCKS_FLAT = """* vco_bias, vco_tailfilter and vco_buffer, extracted by Magic
.subckt vco_bias vdd vss en ibias nbias tail
X0 refmid ibias refsource vss sg13_lv_nmos w=7.5u l=0.3u
X1 refsource ibias refmid vss sg13_lv_nmos w=7.5u l=0.3u
X2 ibias gate vss rppd w=0.5u l=400u
X3 gate vss cap_cmim w=70u l=70u
X4 tail casgate tailmid vss sg13_lv_nmos w=7.5u l=0.2u
+ ad=1.425p pd=7.88u as=1.425p ps=7.88u
X5 tailmid casgate tail vss sg13_lv_nmos w=7.5u l=0.2u
X6 tailmid gate tailsource vss sg13_lv_nmos w=7.5u l=0.3u
X7 tailsource gate tailmid vss sg13_lv_nmos w=7.5u l=0.3u
X8 tailsource en vss vss sg13_lv_nmos w=1.5u l=0.13u
X9 vcas casgate vss rppd w=0.5u l=400u
X10 a_n30_200# en vss vss sg13_lv_nmos w=0.5u l=0.13u
C0 gate vss 1.2e-14
C1 tail vss 8.1e-15
.ends vco_bias
.subckt vco_tailfilter tail common vss
X0 tail vss cap_cmim w=45u l=45u
X1 tail vss cap_cmim w=45u l=45u
X2 tail vss cap_cmim w=45u l=45u
X3 common vss cap_cmim w=5u l=5u
C0 tail vss 6.2e-15
.ends vco_tailfilter
.subckt vco_buffer vdd vss nbias tankp tankn outp outn
X0 vdd tankp outp vss sg13_lv_nmos w=5u l=0.13u
X1 outp tankp vdd vss sg13_lv_nmos w=5u l=0.13u
X2 outp nbias sinksourcep vss sg13_lv_nmos w=5.5u l=0.13u
X3 sinksourcep nbias outp vss sg13_lv_nmos w=5.5u l=0.13u
X4 outn nbias sinksourcen vss sg13_lv_nmos w=5.5u l=0.13u
X5 sinksourcen nbias outn vss sg13_lv_nmos w=5.5u l=0.13u
X6 sinksourcep vss vss rppd w=13u l=10u
X7 sinksourcen vss vss rppd w=13u l=10u
C0 outp vss 4.9e-15
.ends vco_buffer
"""


def netlist_cases():
    return {"core_hierarchical.txt": HIERARCHICAL_CORE, "core_flat.txt": FLAT_CORE,
            "bank_hierarchical.txt": BANK_HIERARCHICAL, "bank_flat.txt": BANK_FLAT, "blocks_flat.txt": BLOCKS_FLAT}


# Every other file in this folder is written here, so rerun this script after a change.
def write_cases(folder):
    cases = {**sine_cases(), **startup_cases(), **tank_cases(), **garbled_cases(), **netlist_cases()}
    for name, text in cases.items():
        (Path(folder) / name).write_text(text)
    return sorted(cases)


if __name__ == "__main__":
    for name in write_cases(Path(__file__).parent):
        print(name)

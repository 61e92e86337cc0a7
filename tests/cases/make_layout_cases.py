from pathlib import Path

# KIT LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
MIM = (36, 0)
VMIM = (129, 0)

FOLDER = Path(__file__).parent / "layouts"
FIGURES = FOLDER / "figures"


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)]


def n_active(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def well(x1, y1, x2, y2):
    return [(NWELL, x1, y1, x2, y2)]


# Two lines side by side, the left one at x = 0, both starting at y = 0
def line_pair(layer, left_width, right_width, space, left_length, right_length=None):
    right_length = left_length if right_length is None else right_length
    right = left_width + space
    return [
        (layer, 0.0, 0.0, left_width, left_length),
        (layer, right, 0.0, right + right_width, right_length),
    ]


def shifted(rectangles, dx):
    return [(layer, x1 + dx, y1, x2 + dx, y2) for layer, x1, y1, x2, y2 in rectangles]


# LU.B
def latch_up_cases():
    return {
        "lub_near": ("N+ area 15.000 um from a substrate tie", tie(0, 0, 2, 2) + n_active(12, 0, 17, 2)),
        "lub_far": ("N+ area 25.000 um from a substrate tie", tie(0, 0, 2, 2) + n_active(22, 0, 27, 2)),
        "lub_partial": (
            "N+ strip reaching from 2.000 to 25.000 um from a substrate tie",
            tie(0, 0, 2, 2) + n_active(4, 0, 27, 2),
        ),
        "lub_diagonal": (
            "N+ square whose far corner is 15 um by 15 um (21.213 um) from a substrate tie",
            tie(0, 0, 1, 1) + n_active(13, 13, 16, 16),
        ),
        "lub_between": (
            "N+ strip between two ties 40 um apart, its middle 20.000 um from both",
            tie(0, 0, 2, 2) + tie(42, 0, 44, 2) + n_active(2.5, 0, 41.5, 2),
        ),
        "lub_order_a": (
            "N+ areas 15.000 um (right) and 18.000 um (above) from a substrate tie",
            tie(0, 0, 2, 2) + n_active(12, 0, 17, 2) + n_active(0, 15, 2, 20),
        ),
        "lub_order_b": (
            "N+ areas 15.000 um (above) and 18.000 um (right) from a substrate tie",
            n_active(0, 12, 2, 17) + n_active(15, 0, 20, 2) + tie(0, 0, 2, 2),
        ),
        "lub_nwell": (
            "N+ area 25.000 um from a substrate tie, inside NWell",
            tie(0, 0, 2, 2) + well(21, -1, 28, 3) + n_active(22, 0, 27, 2),
        ),
        "lub_nwell_tie": (
            "N+ area 5.000 um from P+ Activ that lies inside NWell, so no substrate tie",
            well(-1, -1, 3, 3) + tie(0, 0, 2, 2) + n_active(5, 0, 7, 2),
        ),
        "lub_no_tie": ("N+ area with no substrate tie", n_active(0, 0, 5, 2)),
    }


# WIDE-LINE SPACING
def metal_cases():
    m1, m2, m4 = METAL[1], METAL[2], METAL[4]
    cases = {
        "m1e_pass": ("Metal1 1.0 um line, 0.220 um space over 5 um", line_pair(m1, 1.0, 0.2, 0.22, 5)),
        "m1e_fail": ("Metal1 1.0 um line, 0.210 um space over 5 um", line_pair(m1, 1.0, 0.2, 0.21, 5)),
        "m1e_narrow": ("Metal1 0.30 um lines, 0.180 um space over 5 um", line_pair(m1, 0.3, 0.3, 0.18, 5)),
        "m1e_short": (
            "Metal1 1.0 um line, 0.200 um space over a 1.0 um run",
            line_pair(m1, 1.0, 0.2, 0.2, 5, right_length=1.0),
        ),
        "m1e_patch_short": (
            "Metal1 0.2 um lines, 0.200 um space over 5 um, one widened to 0.5 um for a 1.0 um run",
            line_pair(m1, 0.2, 0.2, 0.2, 5) + [(m1, 0.4, 2, 0.9, 3)],
        ),
        "m1e_patch_long": (
            "Metal1 0.2 um lines, 0.200 um space over 5 um, one widened to 0.5 um for a 1.5 um run",
            line_pair(m1, 0.2, 0.2, 0.2, 5) + [(m1, 0.4, 2, 0.9, 3.5)],
        ),
        "m1e_notch": (
            "Metal1 U of 1.0 um arms, 0.200 um notch over 4 um",
            [(m1, 0, 0, 1, 5), (m1, 1, 0, 1.2, 1), (m1, 1.2, 0, 2.2, 5)],
        ),
        "m1e_order_a": (
            "Metal1 1.0 um lines, 0.200 um space (left) and 0.230 um space (right)",
            line_pair(m1, 1.0, 0.2, 0.2, 5) + shifted(line_pair(m1, 1.0, 0.2, 0.23, 5), 10),
        ),
        "m1e_order_b": (
            "Metal1 1.0 um lines, 0.230 um space (left) and 0.200 um space (right)",
            shifted(line_pair(m1, 1.0, 0.2, 0.2, 5), 10) + line_pair(m1, 1.0, 0.2, 0.23, 5),
        ),
        "m1f_pass": ("Metal1 10.5 um lines, 0.600 um space over 12 um", line_pair(m1, 10.5, 10.5, 0.6, 12)),
        "m1f_fail": ("Metal1 10.5 um lines, 0.550 um space over 12 um", line_pair(m1, 10.5, 10.5, 0.55, 12)),
        "m1f_narrow": ("Metal1 10.0 um lines, 0.500 um space over 12 um", line_pair(m1, 10.0, 10.0, 0.5, 12)),
        "m1f_short": (
            "Metal1 10.5 um lines, 0.500 um space over a 10.0 um run",
            line_pair(m1, 10.5, 10.5, 0.5, 12, right_length=10.0),
        ),
        "m2e_narrow": ("Metal2 0.39 um lines, 0.210 um space over 5 um", line_pair(m2, 0.39, 0.39, 0.21, 5)),
        "m2e_short": (
            "Metal2 1.0 um line, 0.220 um space over a 1.0 um run",
            line_pair(m2, 1.0, 0.2, 0.22, 5, right_length=1.0),
        ),
        "m4f_pass": ("Metal4 10.5 um lines, 0.600 um space over 12 um", line_pair(m4, 10.5, 10.5, 0.6, 12)),
        "m4f_fail": ("Metal4 10.5 um lines, 0.550 um space over 12 um", line_pair(m4, 10.5, 10.5, 0.55, 12)),
        "tm2_pass": ("TopMetal2 6 um lines, 5.000 um space over 60 um", line_pair(TOPMETAL2, 6, 6, 5.0, 60)),
        "tm2_fail": ("TopMetal2 6 um lines, 4.500 um space over 60 um", line_pair(TOPMETAL2, 6, 6, 4.5, 60)),
        "tm2_narrow": ("TopMetal2 5 um lines, 3.000 um space over 60 um", line_pair(TOPMETAL2, 5, 5, 3.0, 60)),
        "tm2_short": (
            "TopMetal2 6 um lines, 3.000 um space over a 50 um run",
            line_pair(TOPMETAL2, 6, 6, 3.0, 60, right_length=50),
        ),
        "tm2_ind": (
            "TopMetal2 6 um lines, 3.000 um space over 60 um, inside IND",
            line_pair(TOPMETAL2, 6, 6, 3.0, 60) + [(IND, -1, -1, 16, 61)],
        ),
    }
    for level in range(2, 6):
        layer = METAL[level]
        cases[f"m{level}e_pass"] = (
            f"Metal{level} 1.0 um line, 0.240 um space over 5 um",
            line_pair(layer, 1.0, 0.2, 0.24, 5),
        )
        cases[f"m{level}e_fail"] = (
            f"Metal{level} 1.0 um line, 0.230 um space over 5 um",
            line_pair(layer, 1.0, 0.2, 0.23, 5),
        )
    return cases


# CAPACITOR BRANCHES
# Cuts are 0.5 um squares at a 1 um pitch along x.
def cuts(layer, x, y, count):
    return [(layer, x + 1.0 * i, y, x + 1.0 * i + 0.5, y + 0.5) for i in range(count)]


def mirrored(rectangles):
    return [(layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in rectangles]


def fixed_branch():
    return [
        (TOPMETAL2, -20, 0, -14, 40),
        (TOPMETAL2, 14, 0, 20, 40),
        (MIM, -5, 10, 5, 20),
        *cuts(VMIM, -3, 14, 4),
        (TOPMETAL1, -20, 10, 5, 20),
        *cuts(TOPVIA2, -19.8, 15, 6),
        (METAL[5], -6, 9, 6, 26),
        (TOPMETAL1, -4, 23, 19, 26),
        *cuts(TOPVIA1, -4, 24, 10),
        *cuts(TOPVIA2, 15, 24.5, 3),
    ]


def unit_half():
    """The left half of a bank unit: plate, via stack and the switch's left source or drain."""
    return [
        (TOPMETAL2, -30, 0, -24, 60),
        (MIM, -20, 30, -10, 40),
        *cuts(VMIM, -18, 34, 2),
        (TOPMETAL1, -29, 30, -10, 40),
        *cuts(TOPVIA2, -29, 35, 4),
        (METAL[5], -21, 20, -9, 41),
        *[(METAL[level], -21, 20, -9, 24) for level in (2, 3, 4)],
        *cuts(VIA[4], -20, 22, 8),
        *cuts(VIA[3], -20, 21, 7),
        *cuts(VIA[2], -20, 22, 6),
        *cuts(VIA[1], -20, 21, 5),
        (METAL[1], -21, 5, -9, 24),
        (METAL[1], -9, 5, -2, 8),
        (ACTIV, -6, 5, 0, 8),
        *cuts(CONT, -5.5, 6.25, 3),
    ]


def bank_unit():
    # The switch's gate sits on the axis; the pull device on the left has no mirror image.
    pull = [(ACTIV, -20, 12, -14, 14), (GATPOLY, -17.5, 11, -16.5, 15), *cuts(CONT, -19.5, 12.75, 2)]
    return unit_half() + mirrored(unit_half()) + [(GATPOLY, -1, 3, 1, 10)] + pull


def figure_cases():
    return {
        "branch_fixed": (
            "one MIM between two straps: 6 TopVia2 to the top plate, 10 TopVia1 and 3 TopVia2 from the bottom plate",
            fixed_branch(),
        ),
        "branch_unit": (
            "two MIMs through a switch: per side 4 TopVia2, Via4 to Via1 8 7 6 5, 3 Cont; a pull device on the left",
            bank_unit(),
        ),
        "branch_none": ("tank straps and no capacitor", [(TOPMETAL2, -20, 0, -14, 40), (TOPMETAL2, 14, 0, 20, 40)]),
        "branch_no_bottom": ("a MIM with its top plate and no bottom plate", fixed_branch()[:6]),
    }


# TEXT FORMAT
# One rectangle a line: layer datatype x1 y1 x2 y2, in um
def format_case(name, description, rectangles):
    lines = [f"# {name}: {description}", "# written by tests/cases/make_layout_cases.py"]
    for (layer, datatype), x1, y1, x2, y2 in rectangles:
        lines.append(f"{layer} {datatype} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    return "\n".join(lines) + "\n"


def all_cases():
    return {**latch_up_cases(), **metal_cases()}


def write_cases(folder=FOLDER, cases=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = []
    for name, (description, rectangles) in sorted((all_cases() if cases is None else cases).items()):
        (folder / f"{name}.txt").write_text(format_case(name, description, rectangles))
        names.append(f"{name}.txt")
    return names


if __name__ == "__main__":
    for name in write_cases():
        print(FOLDER / name)
    for name in write_cases(FIGURES, figure_cases()):
        print(FIGURES / name)

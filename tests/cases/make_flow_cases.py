import json
import sys
from pathlib import Path

NOTE = "written by tests/cases/make_flow_cases.py"


# DETAILED ROUTING
def violation(kind, nets, box, layer):
    x1, y1, x2, y2 = box
    return (f"violation type: {kind}\n\tsrcs: {' '.join(f'net:{net}' for net in nets)}\n"
            f"\tbbox = ({x1:.4f}, {y1:.4f}) - ({x2:.4f}, {y2:.4f}) on Layer {layer}\n")


THREE_VIOLATIONS = (violation("Metal Spacing", ["VDD", "div"], (1.06, 113.5, 1.36, 113.72), "Metal3")
                    + violation("Short", ["code[0]", "done"], (40.2, 80.0, 40.4, 80.2), "Metal2")
                    + violation("Cut Spacing", ["start"], (12.0, 30.1, 12.2, 30.3), "Via1"))


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 149,
                       "detailedroute__route__drc_errors": count,
                       "detailedroute__antenna__violating__nets": 0}, indent=4) + "\n"


def routing_cases():
    return {
        "route_clean.rpt": "",
        "route_clean.json": metrics(0),
        "route_three.rpt": THREE_VIOLATIONS,
        "route_three.json": metrics(3),
        "route_two.json": metrics(2),
        "route_no_count.json": json.dumps({"detailedroute__antenna__violating__nets": 0}) + "\n",
        "route_garbled.rpt": THREE_VIOLATIONS.replace("\tsrcs: net:start", "srcs net:start"),
    }


# GDS DRC
def category(name, description):
    return (f"  <category>\n   <name>{name}</name>\n   <description>{description}</description>\n"
            "   <categories>\n   </categories>\n  </category>\n")


def item(rule, polygon, multiplicity=1):
    return (f"  <item>\n   <tags/>\n   <category>'{rule}'</category>\n   <cell>vco_bandsel</cell>\n"
            f"   <visited>false</visited>\n   <multiplicity>{multiplicity}</multiplicity>\n   <comment/>\n"
            f"   <image/>\n   <values>\n    <value>polygon: ({polygon})</value>\n   </values>\n  </item>\n")


def database(categories, items):
    return ('<?xml version="1.0" encoding="utf-8"?>\n'
            f"<!-- {NOTE} -->\n"
            "<report-database>\n <description>design rules: sg13g2_minimal | layout cell: vco_bandsel</description>\n"
            " <top-cell>vco_bandsel</top-cell>\n <categories>\n"
            + "".join(category(*entry) for entry in categories)
            + " </categories>\n <cells>\n  <cell>\n   <name>vco_bandsel</name>\n  </cell>\n </cells>\n <items>\n"
            + "".join(item(*entry) for entry in items)
            + " </items>\n</report-database>\n")


RULES = [("M1.b", "Min. Metal1 space or notch = 0.18"), ("M2.a", "Min. Metal2 width = 0.20"),
         ("AFil.g/g1", "Global Activ density [%] = 35.00 .. 55.00")]
MARKERS = [("M1.b", "10,10;10,10.2;10.1,10.2;10.1,10"), ("M1.b", "20,10;20,10.2;20.1,10.2;20.1,10", 2),
           ("M2.a", "30,40;30,40.5;30.15,40.5;30.15,40"), ("AFil.g/g1", "0,0;0,198.28;198.28,198.28;198.28,0")]


def drc_cases():
    clean = database(RULES, [])
    markers = database(RULES, MARKERS)
    return {
        "drc_clean.lyrdb": clean,
        "drc_markers.lyrdb": markers,
        "drc_truncated.lyrdb": markers[:len(markers) // 2],
        "drc_no_items.lyrdb": clean.replace(" <items>\n </items>\n", ""),
    }


# DRC DECK
DECK = f"""# {NOTE}
-&gt; do
    Activ_Act_a.dup
end.().output("Act.a", "Min. Activ width = 0.15")

if $densityRules
\t-&gt; do
\t    Act_density.ext_without_density(0.35 .. 0.55, 'll')
\tend.().output("AFil.g/g1", "Global Activ density [%] = 35.00 .. 55.00")
\t-&gt; do
\t    M1_density.ext_without_density(0.35 .. 0.60, 'll')
\tend.().output("M1.j/k", "Global Metal1 density [%] = 35.00 .. 60.00")
end

-&gt; do
    M1_Nsram.ext_space(0.18.um)
end.().output("M1.b", "Min. Metal1 space or notch = 0.18")
"""


def deck_cases():
    return {"deck_density.lydrc": DECK,
            "deck_no_density.lydrc": DECK.replace("if $densityRules\n", "").replace("\nend\n\n-&gt;", "\n\n-&gt;")}


# TIMING
def sta_log(*lines):
    return "\n".join(["OpenROAD 26Q2", f"# {NOTE}", "[INFO ORD-0030] Using 1 thread(s).", *lines]) + "\n"


def timing_cases():
    return {
        "sta_met.log": sta_log("worst slack max 2.8774", "worst slack min 0.2641"),
        "sta_failing.log": sta_log("worst slack max -0.4210", "worst slack min -0.0315"),
        "sta_untimed.log": sta_log("worst slack max INF", "worst slack min INF"),
        "sta_no_hold.log": sta_log("worst slack max 2.8774"),
        "sta_twice.log": sta_log("worst slack max 2.8774", "worst slack min 0.2641", "worst slack min 0.3000"),
    }


# DERATES
def constraints(*lines):
    return "\n".join([f"# {NOTE}", "current_design vco_bandsel",
                      "create_clock -name clk_ref -period 25.0000 [get_ports {clk_ref}]", *lines]) + "\n"


def derate_cases():
    return {
        "derate_written.sdc": constraints("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"),
        "derate_by_type.sdc": constraints("set_timing_derate -cell_delay -early 0.9300",
                                          "set_timing_derate -net_delay -early 0.9300",
                                          "set_timing_derate -cell_delay -late 1.0700",
                                          "set_timing_derate -net_delay -late 1.0700"),
        "derate_cells_only.sdc": constraints("set_timing_derate -cell_delay -early 0.9500",
                                             "set_timing_derate -cell_delay -late 1.0500"),
        "derate_data_only.sdc": constraints("set_timing_derate -data -early 0.9500",
                                            "set_timing_derate -data -late 1.0500"),
        "derate_lopsided.sdc": constraints("set_timing_derate -early 0.9500", "set_timing_derate -late 1.1000"),
        "derate_swapped.sdc": constraints("set_timing_derate -early 1.0500", "set_timing_derate -late 0.9500"),
        "derate_none.sdc": constraints(),
        "derate_on_cell.sdc": constraints("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
                                          "set_timing_derate -cell_delay -late 1.1000 [get_cells {timer[0]}]"),
    }


def all_cases():
    return {**routing_cases(), **drc_cases(), **deck_cases(), **timing_cases(), **derate_cases()}


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = all_cases()
    for name, text in sorted(cases.items()):
        (folder / name).write_text(text)
    return sorted(cases)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else None
    if target is None:
        sys.exit("usage: make_flow_cases.py FOLDER (the cases are written for a test session, never committed)")
    for name in write_cases(target):
        print(target / name)

from pathlib import Path

import pytest

from brisktank import oscillator, pn, rig
from brisktank.rig import SimulationError, bank_plates, block_net, flat_top, inner_net

CASES = Path(__file__).parent / "cases"
HIERARCHICAL = (CASES / "core_hierarchical.txt").read_text()
FLAT = (CASES / "core_flat.txt").read_text()
BANK_HIERARCHICAL = (CASES / "bank_hierarchical.txt").read_text()
BANK_FLAT = (CASES / "bank_flat.txt").read_text()
BLOCKS_FLAT = (CASES / "blocks_flat.txt").read_text() + FLAT
SCHEMATICS = "".join((rig.ROOT / "ip" / f"{cell}.sp").read_text() for cell in ("vco_bias", "vco_tailfilter", "vco_buffer"))
SCHEMATICS += HIERARCHICAL


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    def use(text):
        (tmp_path / "cells.spice").write_text(text)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return use


def test_hierarchical_core():
    assert inner_net(HIERARCHICAL, "xtank.gbp") == "xcore.xtank.gbp"
    assert inner_net(HIERARCHICAL, "Xtank.gbn", "Xcore") == "xcore.xtank.gbn"


def test_flat_core():
    assert inner_net(FLAT, "xtank.gbp") == "xcore.xtank_gbp"
    assert inner_net(FLAT, "xtank.vbias", "xdut") == "xdut.xtank_vbias"


def test_flat_core_in_capitals():
    assert inner_net(FLAT.replace("xtank_gbp", "Xtank_gbp"), "xtank.gbp") == "xcore.xtank_gbp"


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt vco_core"),
    (HIERARCHICAL.replace("vco_core", "vco_top"), "no .subckt vco_core"),
    (HIERARCHICAL.replace("Xtank ", "Xresonator "), "neither"),
    (FLAT.replace("xtank_gbp", "net17"), "neither"),
])
def test_unknown_form_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        inner_net(text, "xtank.gbp")


# A net of the same name in another cell is not one of vco_core's.
def test_net_outside_core_fails():
    text = FLAT.replace("xtank_gbp", "net17") + ".subckt other a b\nR1 a xtank_gbp 1k\n.ends other\n"
    with pytest.raises(SimulationError, match="neither"):
        inner_net(text, "xtank.gbp")


def test_netlist_of_the_run(tmp_path, monkeypatch):
    for name, text, expected in (("hierarchical.spice", HIERARCHICAL, "xcore.xtank.gbp"),
                                 ("flat.spice", FLAT, "xcore.xtank_gbp")):
        (tmp_path / name).write_text(text)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / name))
        assert block_net("vco_core", "xtank.gbp") == expected

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(SimulationError, match="cannot read"):
        block_net("vco_core", "xtank.gbp")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        block_net("vco_core", "xtank.gbp")


# THE NETLIST LEVELS
# vco and vco_macro are inlined, so every block sits at the top under its own instance name.

def test_levels_inlined():
    lines = [line.split() for line in flat_top().split("\n")]
    cells = {words[0].lower(): [word for word in words if "=" not in word][-1] for words in lines}
    assert {cells[name] for name in ("xbias", "xfilter", "xcore", "xbuffer")} == {
        "vco_bias", "vco_tailfilter", "vco_core", "vco_buffer"}
    assert cells["xltank"] == "ind_tank" and cells["xltail"] == "ind_tail"
    assert "vco_macro" not in cells.values()
    assert ["Xltail", "tail", "common", "ind_tail", "l=3n"] in lines
    assert ["Xbias", "vdd", "0", "en", "ibias", "nbias", "tail", "vco_bias"] in lines


def test_tail_current_at_the_top():
    assert rig.tail_current() == "i(l.xltail.lt)"


def write_levels(folder, top, macro):
    (folder / "ip").mkdir()
    (folder / "ip" / "vco.sp").write_text(top)
    (folder / "ip" / "vco_macro.sp").write_text(macro)


TOP_LEVEL = """.subckt vco vdd vss en ibias vctrl b2 b1 b0 outp outn
Xmacro vdd vss en ibias vctrl b2 b1 b0 outp outn tankp tankn tail common vco_macro
Xltank tankp tankn vdd ind_tank
Xltail tail common ind_tail l=3n
.ends vco
"""
MACRO_LEVEL = """.subckt vco_macro vdd vss en ibias vctrl b2 b1 b0 outp outn tankp tankn tail common
Xbias vdd vss en ibias nbias tail vco_bias
Xcore vdd vss tankp tankn common vctrl b2 b1 b0 vco_core
.ends vco_macro
"""


def test_levels_of_another_tree(tmp_path, monkeypatch):
    write_levels(tmp_path, TOP_LEVEL, MACRO_LEVEL)
    monkeypatch.setattr(rig, "ROOT", tmp_path)
    assert flat_top().split("\n")[0] == "Xbias vdd 0 en ibias nbias tail vco_bias"


@pytest.mark.parametrize("top, macro, message", [
    (TOP_LEVEL.replace("Xltank tankp tankn vdd", "Xltank tankp nbias vdd"), MACRO_LEVEL, "net nbias"),
    (TOP_LEVEL.replace("Xltank", "Xbias"), MACRO_LEVEL, "xbias more than once"),
    (TOP_LEVEL.replace(" tail common vco_macro", " tail vco_macro"), MACRO_LEVEL, "14 ports, its instance 13"),
    (TOP_LEVEL.replace("outp outn\n", "outn outp\n", 1), MACRO_LEVEL, "benches expect"),
    (TOP_LEVEL, MACRO_LEVEL.replace("vco_macro", "vco_block"), "no .subckt vco_macro"),
])
def test_levels_fail(tmp_path, monkeypatch, top, macro, message):
    write_levels(tmp_path, top, macro)
    monkeypatch.setattr(rig, "ROOT", tmp_path)
    with pytest.raises(SimulationError, match=message):
        flat_top()


# NETS OF THE OTHER BLOCKS
# The helper serves the schematics and the blocks extracted flat alike.

# Inner nets keep the block's instance as prefix, and ports become the top-level nets they are wired to.
NAMED = [("vco_bias", "gate", "xbias.gate"), ("vco_bias", "casgate", "xbias.casgate"),
         ("vco_bias", "tailmid", "xbias.tailmid"), ("vco_buffer", "sinksourcen", "xbuffer.sinksourcen"),
         ("vco_bias", "tail", "tail"), ("vco_bias", "vss", "0"), ("vco_buffer", "outp", "outp"),
         ("vco_tailfilter", "common", "common")]


@pytest.mark.parametrize("text", [SCHEMATICS, BLOCKS_FLAT], ids=["schematic", "extracted"])
def test_block_nets_in_either_form(netlist, text):
    netlist(text)
    assert [block_net(cell, net) for cell, net, _ in NAMED] == [name for _, _, name in NAMED]


def test_unlabelled_net_of_an_extracted_block_fails(netlist):
    netlist(BLOCKS_FLAT.replace(" gate ", " a_n412_118# "))
    with pytest.raises(SimulationError, match="vco_bias holds neither an instance gate nor a net gate"):
        block_net("vco_bias", "gate")


def test_block_missing_from_the_run(netlist):
    netlist(FLAT)
    with pytest.raises(SimulationError, match="no .subckt vco_bias"):
        block_net("vco_bias", "gate")


# HEADROOM REPLICAS
# The schematic's device and sizes, whichever form the run holds, with its terminals on the block's nets.

@pytest.mark.parametrize("text", [SCHEMATICS, BLOCKS_FLAT], ids=["schematic", "extracted"])
def test_headroom_replicas(netlist, text):
    netlist(text)
    lines, saves, lets = oscillator.headroom_replicas()
    tail = rig.instance("vco_bias", "XMtail")
    assert tail == next(line.split() for line in SCHEMATICS.split("\n") if line.startswith("XMtail"))[:len(tail)]
    assert "ecopy0_g copy0_g 0 xbias.gate 0 1" in lines
    assert "ecopy0_b copy0_b 0 0 0 1" in lines
    assert "ecopy1_d copy1_d 0 tail 0 1" in lines
    assert "ecopy2_s copy2_s 0 xbuffer.sinksourcep 0 1" in lines
    assert f"XMcopy0 copy0_d copy0_g copy0_s copy0_b {' '.join(tail[5:])}" in lines
    assert lets[0] == "let tailroom = v(copy0_d) - v(copy0_s) - @n.xmcopy0.nsg13_lv_nmos[vdss]"
    assert "@n.xmcopy3.nsg13_lv_nmos[vdss]" in saves


def test_replica_of_a_missing_device(netlist):
    netlist(SCHEMATICS)
    with pytest.raises(SimulationError, match="vco_bias has no instance XMnothing"):
        rig.instance("vco_bias", "XMnothing")



# PAIR DEVICES
# The replicas take their sizes from the run's netlist, and from ip/ only where the core is flat.

def test_pair_devices_from_the_run(tmp_path, monkeypatch):
    (tmp_path / "hierarchical.spice").write_text(HIERARCHICAL)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "hierarchical.spice"))
    assert pn.side() == [("sg13_lv_nmos", "w=32u l=0.5u ng=8")]
    assert pn.side("tankn", "tankp") == [("sg13_lv_nmos", "w=32u l=0.5u ng=8")]
    assert pn.device("vco_pair", "XMna") == ("sg13_lv_nmos", "w=32u l=0.5u ng=8")
    with pytest.raises(SimulationError, match="no instance XMnothing"):
        pn.device("vco_pair", "XMnothing")
    with pytest.raises(SimulationError, match="no device"):
        pn.side("tankp", "common")


def test_pair_devices_of_a_flat_core(tmp_path, monkeypatch):
    (tmp_path / "flat.spice").write_text(FLAT)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "flat.spice"))
    assert all(model.startswith("sg13_") and "w=" in sizes for model, sizes in pn.side())
    with pytest.raises(SimulationError, match="cannot read"):
        pn.instances("vco_nothing")
    with pytest.raises(SimulationError, match="neither"):
        pn.instances("inductors")


# BANK PLATES

def test_bank_plates_hierarchical():
    assert bank_plates(BANK_HIERARCHICAL) == [("xcore.xtank.xb0.xn", "b0"), ("xcore.xtank.xb0.xp", "b0"),
                                              ("xcore.xtank.xb1a.xn", "b1"), ("xcore.xtank.xb1a.xp", "b1")]


def test_bank_plates_flat():
    assert bank_plates(BANK_FLAT) == [("xcore.net_n8_19_33_77", "b1"), ("xcore.net_n8_19_40_77", "b1"),
                                      ("xcore.xtank_xb0_xn", "b0"), ("xcore.xtank_xb0_xp", "b0")]


def test_bank_plates_on_bench_nodes():
    nodes = "vdd 0 tankp tankn common vctrl bit2 bit1 bit0".split()
    assert bank_plates(BANK_FLAT, "Xdut", nodes)[0] == ("xdut.net_n8_19_33_77", "bit1")


@pytest.mark.parametrize("text, message", [
    (FLAT, "no bank switch"),
    (BANK_HIERARCHICAL.replace("vco_core", "vco_top"), "no .subckt vco_core"),
])
def test_bank_plates_missing(text, message):
    with pytest.raises(SimulationError, match=message):
        bank_plates(text)


def test_bank_plates_port_count():
    with pytest.raises(SimulationError, match="9 ports"):
        bank_plates(BANK_FLAT, "xcore", ["vdd", "0"])

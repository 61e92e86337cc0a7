from pathlib import Path

import pytest

from brisktank import pn
from brisktank.rig import SimulationError, bank_plates, core_net, inner_net

CASES = Path(__file__).parent / "cases"
HIERARCHICAL = (CASES / "core_hierarchical.txt").read_text()
FLAT = (CASES / "core_flat.txt").read_text()
BANK_HIERARCHICAL = (CASES / "bank_hierarchical.txt").read_text()
BANK_FLAT = (CASES / "bank_flat.txt").read_text()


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
        assert core_net("xtank.gbp") == expected

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(SimulationError, match="cannot read"):
        core_net("xtank.gbp")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        core_net("xtank.gbp")



# PAIR DEVICES
# The replicas take their sizes from the run's netlist, and from ip/ only where the core is flat.

def test_pair_devices_from_the_run(tmp_path, monkeypatch):
    (tmp_path / "hierarchical.spice").write_text(HIERARCHICAL)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "hierarchical.spice"))
    assert pn.side() == [("sg13_lv_nmos", "w=32u l=0.5u ng=8")]
    assert pn.side("tankn", "tankp") == [("sg13_lv_nmos", "w=32u l=0.5u ng=8")]
    assert pn.device("vco_pair", "XMna") == ("sg13_lv_nmos", "w=32u l=0.5u ng=8")
    with pytest.raises(SimulationError, match="no instance XMpb"):
        pn.device("vco_pair", "XMpb")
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

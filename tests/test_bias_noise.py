import shutil

import pytest

from brisktank import pn, rig
from brisktank.leeson import BOLTZMANN
from brisktank.waves import MeasureError

TOP = """Xfilter tail common 0 vco_tailfilter
Xbias vdd 0 en ibias nbias tail vco_bias
Xcore vdd 0 tankp tankn common vctrl b2 b1 b0 vco_core
Xbuffer vdd 0 nbias tankp tankn outp outn vco_buffer
XCWt tail 0 cparasitic c=15f
XCWb nbias 0 cparasitic c=10f"""

SOURCES = """vsupply vdd 0 1.2
ven en_drive 0 1.2
ren en_drive en 1k
vb2 b2_drive 0 0
rb2 b2_drive b2 1k
vtune vctrl_drive 0 0.6
rtune vctrl_drive vctrl 10000
ctune vctrl 0 10p
ireference vdd ibias 5e-05
rreference vdd ibias 1meg
cloadp outp 0 30f
cloadn outn 0 30f
.nodeset v(ibias)=0.4 v(xbias.gate)=0.4"""

# Stand-in cells: only rtail reaches the held tail drain, so its 4kT/R is the whole answer.
CELLS = """.subckt vco_bias vdd vss en ibias nbias tail
rtail tail vss 10k
rreference ibias vss 8k
rgate ibias gate 1k
cgate gate vss 1p
rcasgate casgate vss 1meg
ren en vss 1meg
rnbias nbias vss 10k
.ends vco_bias
.subckt vco_buffer vdd vss nbias tankp tankn outp outn
rp tankp outp 1k
rn tankn outn 1k
rb nbias vss 10k
.ends vco_buffer
.subckt cparasitic a b c=1f
ca a b {c}
.ends cparasitic
.subckt vco_tank a b
ra a b 1k
.ends vco_tank
.subckt vco_core vdd vss tankp tankn common vctrl b2 b1 b0
Xtank tankp tankn vco_tank
.ends vco_core
"""
TAIL_OHMS = 10e3
GATE_VOLTS = 5e-5 / (1 / 8e3 + 1 / 1e6)


# BLOCK AND HELD NETS

def test_block_of_the_real_top():
    block, held = pn.bias_block(rig.flat_top())
    assert block[0].split()[-1] == "vco_bias"
    assert sorted(line.split()[0] for line in block[1:]) == ["XCWb", "Xbuffer"]
    assert held == ["tail", "tankn", "tankp"]


def test_block_puts_bias_first_and_leaves_tail_loads_out():
    block, held = pn.bias_block(TOP)
    assert [line.split()[0] for line in block] == ["Xbias", "Xbuffer", "XCWb"]
    assert held[0] == "tail"
    assert held == ["tail", "tankn", "tankp"]


def test_block_holds_a_net_shared_with_a_left_out_block():
    top = TOP + "\nXextra nbias vctrl extra_cell"
    block, held = pn.bias_block(top)
    assert "Xextra nbias vctrl extra_cell" in block
    assert held == ["tail", "tankn", "tankp", "vctrl"]


@pytest.mark.parametrize("top, message", [
    (TOP.replace("vco_bias", "vco_reference"), "0 instances of vco_bias"),
    (TOP + "\nXbias2 vdd 0 en ibias nbias tail vco_bias", "2 instances of vco_bias"),
    (TOP.replace("nbias tail vco_bias", "nbias tailnet vco_bias"), "no net tail"),
    ("", "0 instances"),
])
def test_block_fails(top, message):
    with pytest.raises(rig.SimulationError, match=message):
        pn.bias_block(top)


# FEEDS

def test_feeds_keep_the_sources_of_the_block():
    block, held = pn.bias_block(TOP)
    names = [line.split()[0] for line in pn.feeds(block, held, SOURCES)]
    assert names == ["vsupply", "ven", "ren", "ireference", "rreference", "cloadp", "cloadn"]


@pytest.mark.parametrize("dropped, net", [("ren", "en"), ("ireference", "ibias"), ("vsupply", "vdd")])
def test_feeds_fail_on_a_net_left_loose(dropped, net):
    block, held = pn.bias_block(TOP)
    sources = "\n".join(line for line in SOURCES.split("\n") if not line.startswith(dropped))
    if dropped == "ireference":
        sources = sources.replace("rreference vdd ibias 1meg", "")
    with pytest.raises(rig.SimulationError, match=f"drives {net}"):
        pn.feeds(block, held, sources)


# TAIL NOISE BY .NOISE

@pytest.fixture
def bench(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    for name, value in (("dir", tmp_path), ("header", tmp_path / "header.spice"), ("netlist", tmp_path / "cells.spice"),
                        ("corner", "tt"), ("vdd", "1.2"), ("temp", "27"), ("ibias", "5e-05")):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    monkeypatch.setattr(pn.rig, "sources", lambda *args, **kwargs: SOURCES)
    block, held = pn.bias_block(TOP)
    volts = {"tail": 0.6, "tankn": 1.2, "tankp": 1.2, "xbias.gate": GATE_VOLTS}
    return block, held, volts


def test_tail_noise_of_a_resistor(bench):
    block, held, volts = bench
    expected = 4 * BOLTZMANN * 300.15 / TAIL_OHMS
    assert pn.bias_noise(3, volts, block, held, "xbias.gate") == pytest.approx(expected, rel=0.01)


def test_tail_noise_fails_on_a_gate_off_its_point(bench):
    block, held, volts = bench
    with pytest.raises(MeasureError, match="tail gate settled"):
        pn.bias_noise(3, {**volts, "xbias.gate": GATE_VOLTS + 0.05}, block, held, "xbias.gate")


def test_tail_noise_fails_without_a_held_voltage(bench):
    block, held, volts = bench
    del volts["tankp"]
    with pytest.raises(rig.SimulationError, match="no operating-point voltage for tankp"):
        pn.bias_noise(3, volts, block, held, "xbias.gate")

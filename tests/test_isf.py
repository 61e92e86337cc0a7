import numpy as np
import pytest

from brisktank.isf import effective_isf
from brisktank.waves import MeasureError

F0 = 2.44e9
DEPTH = 0.5  # m in alpha = (1 + m cos x) / (1 + m)


def samples(f0=F0, periods=6, per_period=200, jitter=0.0, seed=1):
    step = 1 / (f0 * per_period)
    time = np.arange(0, periods / f0, step) + 0.13 / f0
    if jitter:
        time = time + np.random.default_rng(seed).uniform(-jitter, jitter, len(time)) * step
    return time, 2 * np.pi * f0 * time


def hand_case(**options):
    time, x = samples(**options)
    return time, 0.4 * np.sin(x), 20e-3 * (1 + DEPTH * np.cos(x)) / (1 + DEPTH)


# SYMMETRIC WAVEFORMS

def test_sine_with_constant_gm_has_no_mean():
    time, x = samples()
    found = effective_isf(time, 0.4 * np.sin(x), np.full_like(x, 5e-3), periods=4)
    assert abs(found["c0"]) < 1e-6
    assert found["crms"] == pytest.approx(np.sqrt(0.5), rel=1e-3)


# A tank even about its peak and a gm that follows the tank voltage make Gamma*alpha odd about that peak.
def test_symmetric_waveform_has_no_mean():
    time, x = samples()
    tank = 0.4 * (np.sin(x) + 0.2 * np.sin(3 * x))
    gm = 1e-3 + 30e-3 * (0.5 + tank) ** 2
    found = effective_isf(time, tank, gm, periods=4)
    assert abs(found["c0"]) < 1e-5 * found["crms"]
    assert found["ratio"] < 1e-9


# ASYMMETRIC WAVEFORM
# tank = sin x and alpha = (1 + m cos x)/(1 + m), so gm peaks where tank rises fastest.
# Gamma = -cos x, and Gamma*alpha = -(cos x + m cos^2 x)/(1 + m).
# c0 = -(m/2)/(1 + m) = -1/6 at m = 1/2.
# crms^2 = (1/2 + 3m^2/8)/(1 + m)^2 = 19/72, so (c0/crms)^2 = 2m^2/(4 + 3m^2) = 2/19.

def test_asymmetric_hand_case():
    found = effective_isf(*hand_case(), periods=4)
    assert found["c0"] == pytest.approx(-1 / 6, rel=2e-3)
    assert found["crms"] == pytest.approx(np.sqrt(19 / 72), rel=2e-3)
    assert found["ratio"] == pytest.approx(2 / 19, rel=4e-3)


def test_inverted_tank_flips_c0():
    time, tank, gm = hand_case()
    found = effective_isf(time, -tank, gm, periods=4)
    assert found["c0"] == pytest.approx(1 / 6, rel=2e-3)
    assert found["ratio"] == pytest.approx(2 / 19, rel=4e-3)


# The mirror device sees the inverted tank and a gm half a period later, so its c0 keeps its sign.
def test_mirror_device_keeps_c0():
    time, x = samples()
    mirrored = 20e-3 * (1 - DEPTH * np.cos(x)) / (1 + DEPTH)
    found = effective_isf(time, -0.4 * np.sin(x), mirrored, periods=4)
    assert found["c0"] == pytest.approx(-1 / 6, rel=2e-3)
    assert found["ratio"] == pytest.approx(2 / 19, rel=4e-3)


@pytest.mark.parametrize("options", [dict(f0=1.2e9), dict(per_period=80), dict(jitter=0.3), dict(periods=3)])
def test_hand_case_on_other_grids(options):
    found = effective_isf(*hand_case(**options), periods=1)
    assert found["c0"] == pytest.approx(-1 / 6, rel=5e-3)
    assert found["ratio"] == pytest.approx(2 / 19, rel=1e-2)


def test_scale_of_tank_and_gm_does_not_matter():
    time, tank, gm = hand_case()
    found = effective_isf(time, 3 * tank, gm / 7, periods=2)
    assert found["c0"] == pytest.approx(-1 / 6, rel=2e-3)


# Only the last whole periods count, so an earlier stretch with gm on the other edge is left out.
def test_takes_the_last_periods():
    time, tank, gm = hand_case(periods=8)
    x = 2 * np.pi * F0 * time
    early = time < 3 / F0
    gm = np.where(early, 20e-3 * (1 - DEPTH * np.cos(x)) / (1 + DEPTH), gm)
    assert effective_isf(time, tank, gm, periods=3)["c0"] == pytest.approx(-1 / 6, rel=2e-3)
    assert effective_isf(time, tank, gm, periods=7)["c0"] > -1 / 6 + 0.05


# GARBLED INPUT

def test_garbled_input_fails():
    time, tank, gm = hand_case()
    with pytest.raises(MeasureError, match="nan"):
        effective_isf(time, np.where(np.arange(len(tank)) == 300, np.nan, tank), gm)
    with pytest.raises(MeasureError, match="nan"):
        effective_isf(time, tank, np.where(np.arange(len(gm)) == 300, np.inf, gm))
    with pytest.raises(MeasureError, match="too few"):
        effective_isf(time[:5], tank[:5], gm[:5])
    with pytest.raises(MeasureError, match="rising crossings"):
        effective_isf(time[:150], tank[:150], gm[:150])
    with pytest.raises(MeasureError, match="rising crossings"):
        effective_isf(time, np.full_like(tank, 0.3), gm)
    with pytest.raises(MeasureError, match="rising crossings"):
        effective_isf(time, tank, gm, periods=6)
    backwards = time.copy()
    backwards[[300, 301]] = backwards[[301, 300]]
    with pytest.raises(MeasureError, match="strictly increasing"):
        effective_isf(backwards, tank, gm)
    repeated = time.copy()
    repeated[301] = repeated[300]
    with pytest.raises(MeasureError, match="strictly increasing"):
        effective_isf(repeated, tank, gm)
    with pytest.raises(MeasureError, match="points, time has"):
        effective_isf(time, tank[:-1], gm)
    with pytest.raises(MeasureError, match="points, time has"):
        effective_isf(time, tank, gm[1:])
    with pytest.raises(MeasureError, match="1-D"):
        effective_isf(np.vstack([time, time]), tank, gm)
    with pytest.raises(MeasureError, match="above zero"):
        effective_isf(time, tank, np.zeros_like(gm))
    for periods in (0, 1.5, 2.0, "3"):
        with pytest.raises(MeasureError, match="whole number"):
            effective_isf(time, tank, gm, periods=periods)

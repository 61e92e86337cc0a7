from pathlib import Path

import numpy as np
import pytest

import make_cases as cases
from brisktank.leeson import (BOLTZMANN, ampm_dbc, fom_db, gamma, leeson_dbc, leeson_terms,
                              noise_factor, power_sum_dbc, tank_q_rp)
from brisktank.waves import MeasureError, column, read_table

CASES = Path(__file__).parent / "cases"

# 0.56 V, 245 ohm, Q 8, F 2.24, 300 K, f0 2.44 GHz, 1 MHz offset, no flicker term
HAND = dict(offset_hz=1e6, f0_hz=2.44e9, q=8.0, rp_ohm=245.0, amp_v=0.56, noise_factor=2.24)


# LEESON

def test_leeson_hand_case():
    assert leeson_dbc(**HAND) == pytest.approx(-121.7, abs=0.05)


def test_leeson_terms_hand_case():
    terms = leeson_terms(**HAND)
    assert terms["psig_w"] == pytest.approx(6.4e-4, rel=1e-9)
    assert terms["thermal_db"] == pytest.approx(-165.38, abs=0.01)
    assert terms["resonator_db"] == pytest.approx(43.67, abs=0.01)
    assert terms["flicker_db"] == 0
    assert terms["total_dbc"] == pytest.approx(terms["thermal_db"] + terms["resonator_db"])
    assert terms["total_dbc"] == leeson_dbc(**HAND)


def test_leeson_flicker_corner_at_offset_adds_3db():
    assert leeson_dbc(**HAND, f3_hz=1e6) - leeson_dbc(**HAND) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert leeson_dbc(**HAND, f3_hz=3e6) - leeson_dbc(**HAND) == pytest.approx(10 * np.log10(4), abs=1e-9)


@pytest.mark.parametrize("name, factor, change_db", [
    ("amp_v", 2, -20 * np.log10(2)),
    ("rp_ohm", 2, 10 * np.log10(2)),
    ("noise_factor", 2, 10 * np.log10(2)),
])
def test_leeson_scales(name, factor, change_db):
    doubled = {**HAND, name: HAND[name] * factor}
    assert leeson_dbc(**doubled) - leeson_dbc(**HAND) == pytest.approx(change_db, abs=1e-9)
    assert leeson_dbc(**HAND, temp_k=600.0) - leeson_dbc(**HAND) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_leeson_q_and_offset():
    better = leeson_dbc(**{**HAND, "q": 16.0}) - leeson_dbc(**HAND)
    assert -6.03 < better < -5.99
    further = leeson_dbc(**{**HAND, "offset_hz": 2e6}) - leeson_dbc(**HAND)
    assert -6.03 < further < -5.99


@pytest.mark.parametrize("name", ["offset_hz", "f0_hz", "q", "rp_ohm", "amp_v", "noise_factor", "temp_k"])
@pytest.mark.parametrize("value", [0.0, -1.0, np.nan])
def test_leeson_rejects_non_positive(name, value):
    with pytest.raises(MeasureError, match=name):
        leeson_dbc(**{**HAND, name: value})


def test_leeson_rejects_negative_flicker_corner():
    with pytest.raises(MeasureError, match="f3_hz"):
        leeson_dbc(**HAND, f3_hz=-1e3)


# NOISE FACTOR AND GAMMA

def test_noise_factor_hand_case():
    # 4/9 * 1.2 * 50 mS * 250 ohm * 0.3**2 = 0.6
    assert noise_factor(0.8, 1.2, 0.05, 250.0, 0.3) == pytest.approx(2.4, rel=1e-12)
    assert noise_factor(0.8, 1.2, 0.05, 250.0, 0.3j) == pytest.approx(2.4, rel=1e-12)
    assert noise_factor(0.8, 1.2, 0.05, 250.0, 0.6) == pytest.approx(1.8 + 4 * 0.6, rel=1e-12)
    assert noise_factor(0.8, 2.4, 0.05, 250.0, 0.3) == pytest.approx(1.8 + 2 * 0.6, rel=1e-12)
    assert noise_factor(1.6, 1.2, 0.05, 250.0, 0.3) == pytest.approx(2.6 + 0.6, rel=1e-12)


@pytest.mark.parametrize("index", range(4))
def test_noise_factor_rejects_non_positive(index):
    values = [0.8, 1.2, 0.05, 250.0]
    values[index] = 0.0
    with pytest.raises(MeasureError):
        noise_factor(*values, 0.3)


def test_gamma_hand_case():
    sid = 4 * BOLTZMANN * 300.0 * 0.01 * 2 / 3
    assert gamma(sid, 0.01, 300.0) == pytest.approx(2 / 3, rel=1e-12)
    assert gamma(sid, 0.02, 300.0) == pytest.approx(1 / 3, rel=1e-12)
    assert gamma(sid, 0.01, 150.0) == pytest.approx(4 / 3, rel=1e-12)
    for bad in ((0.0, 0.01, 300.0), (sid, 0.0, 300.0), (sid, 0.01, -1.0)):
        with pytest.raises(MeasureError):
            gamma(*bad)


# TANK

def parallel_rlc(freq, r, l, c):
    omega = 2 * np.pi * freq
    return 1 / (1 / r + 1 / (1j * omega * l) + 1j * omega * c)


def test_tank_case_file():
    table = read_table(CASES / "tank_rlc.txt")
    freq, z = column(table, "frequency"), column(table, "v(tankp,tankn)")
    q = cases.R_TANK * np.sqrt(cases.C_TANK / cases.L_TANK)
    for curve in (z, np.abs(z)):
        f0, q_found, rp = tank_q_rp(freq, curve)
        assert f0 == pytest.approx(cases.F0, rel=1e-4)
        assert q_found == pytest.approx(q, rel=0.01)
        assert rp == pytest.approx(cases.R_TANK, rel=0.005)


@pytest.mark.parametrize("r, l, scale", [(245.0, 2e-9, 1.0), (490.0, 2e-9, 1.0), (245.0, 1e-9, 1.0),
                                         (245.0, 2e-9, 1.1)])
def test_tank_on_log_sweep(r, l, scale):
    f0 = 2.44e9 * scale
    c = 1 / ((2 * np.pi * f0) ** 2 * l)
    freq = np.logspace(9, 10, 401)
    f0_found, q, rp = tank_q_rp(freq, parallel_rlc(freq, r, l, c))
    assert f0_found == pytest.approx(f0, rel=1e-3)
    assert q == pytest.approx(r * np.sqrt(c / l), rel=0.01)
    assert rp == pytest.approx(r, rel=0.005)


def test_tank_peak_between_points():
    freq = np.array([2.0e9, 2.3e9, 2.40e9, 2.42e9, 2.46e9, 2.48e9, 2.6e9, 2.9e9])
    c = 1 / ((2 * np.pi * 2.44e9) ** 2 * 2e-9)
    z = parallel_rlc(freq, 245.0, 2e-9, c)
    f0, _, rp = tank_q_rp(freq, z)
    assert f0 == pytest.approx(2.44e9, rel=1e-3)
    assert rp == pytest.approx(245.0, rel=0.01)
    assert rp > np.abs(z).max()


# Parabola vertex at 2.44 GHz and 1.0, 3 dB points inside straight segments of unequal slope.
@pytest.mark.parametrize("mirrored", [False, True])
def test_tank_on_straight_segments(mirrored):
    freq = np.array([2.38e9, 2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9, 2.50e9])
    magnitude = np.array([0.3, 0.6, 0.9, 1.0, 0.9, 0.8, 0.3]) * 245.0
    level = 1 / np.sqrt(2)
    f_low = 2.40e9 + 0.02e9 * (level - 0.6) / 0.3
    f_high = 2.48e9 + 0.02e9 * (0.8 - level) / 0.5
    if mirrored:
        magnitude = magnitude[::-1]
        f_low, f_high = 4.88e9 - f_high, 4.88e9 - f_low
    f0, q, rp = tank_q_rp(freq, magnitude)
    assert f0 == pytest.approx(2.44e9, rel=1e-12)
    assert rp == pytest.approx(245.0, rel=1e-12)
    assert q == pytest.approx(2.44e9 / (f_high - f_low), rel=1e-9)


@pytest.mark.parametrize("start, stop, message", [
    (1.0e9, 2.40e9, "end of the sweep"),
    (2.5e9, 4.0e9, "end of the sweep"),
    (2.35e9, 4.0e9, "no 3 dB point below"),
    (1.0e9, 2.55e9, "no 3 dB point above"),
])
def test_tank_incomplete_sweep_fails(start, stop, message):
    table = read_table(CASES / "tank_rlc.txt")
    freq, z = column(table, "frequency"), column(table, "v(tankp,tankn)")
    keep = (freq >= start) & (freq <= stop)
    with pytest.raises(MeasureError, match=message):
        tank_q_rp(freq[keep], z[keep])


def test_tank_bad_input_fails():
    with pytest.raises(MeasureError, match="strictly increasing"):
        tank_q_rp([2.0e9, 2.4e9, 2.3e9, 2.5e9], [1.0, 2.0, 3.0, 1.0])
    with pytest.raises(MeasureError, match="at least 3"):
        tank_q_rp([2.0e9, 2.4e9], [1.0, 2.0])
    with pytest.raises(MeasureError, match="nan"):
        tank_q_rp([2.0e9, 2.4e9, 2.5e9], [1.0, np.nan, 1.0])


# FIGURE OF MERIT AND AM-TO-PM

def test_fom_hand_case():
    assert fom_db(-121.7, 2.44e9, 1e6, 5.9e-3) == pytest.approx(181.74, abs=0.01)
    assert fom_db(-121.7, 2.44e9, 1e6, 1e-3) == pytest.approx(189.45, abs=0.01)
    assert fom_db(-115.7, 2.44e9, 1e6, 5.9e-3) == pytest.approx(175.74, abs=0.01)
    with pytest.raises(MeasureError):
        fom_db(-121.7, 2.44e9, 1e6, 0.0)


def test_ampm_hand_case():
    # 1e-22 A^2/Hz, 10 MHz/mA, 1 MHz: 1e-22 * 1e20 / 2e12 = 5e-15
    assert ampm_dbc(1e-22, 1e10, 1e6) == pytest.approx(-143.01, abs=0.01)
    assert ampm_dbc(1e-22, -1e10, 1e6) == pytest.approx(-143.01, abs=0.01)
    assert ampm_dbc(1e-22, 2e10, 1e6) == pytest.approx(-143.01 + 6.02, abs=0.01)
    assert ampm_dbc(1e-22, 1e10, 2e6) == pytest.approx(-143.01 - 6.02, abs=0.01)
    for bad in ((0.0, 1e10, 1e6), (1e-22, 0.0, 1e6), (1e-22, 1e10, 0.0)):
        with pytest.raises(MeasureError):
            ampm_dbc(*bad)


# POWER SUM

def test_power_sum_hand_case():
    assert power_sum_dbc(-120.0, -120.0) == pytest.approx(-120 + 10 * np.log10(2), abs=1e-9)
    assert power_sum_dbc(-120.0, -120.0, -120.0, -120.0) == pytest.approx(-120 + 10 * np.log10(4), abs=1e-9)
    assert power_sum_dbc(-121.7) == pytest.approx(-121.7, abs=1e-12)
    # 1e-12 + 1e-13 = 1.1e-12
    assert power_sum_dbc(-120.0, -130.0) == pytest.approx(-120 + 10 * np.log10(1.1), abs=1e-9)


def test_power_sum_order_does_not_matter():
    terms = (-121.2, -128.55, -125.73)
    assert power_sum_dbc(*terms) == pytest.approx(power_sum_dbc(*terms[::-1]), abs=1e-12)
    assert power_sum_dbc(*terms) == pytest.approx(power_sum_dbc(terms[1], terms[0], terms[2]), abs=1e-12)
    assert -121.2 < power_sum_dbc(*terms) < -121.2 + 10 * np.log10(3)


@pytest.mark.parametrize("terms", [(), (-120.0, np.nan), (np.inf, -120.0), (-120.0, -np.inf)])
def test_power_sum_rejects_bad_terms(terms):
    with pytest.raises(MeasureError):
        power_sum_dbc(*terms)

from pathlib import Path

import numpy as np
import pytest

import make_cases as cases
from brisktank.measure import (amplitude, drift, envelope, frequency, growth_time, rising_crossings, settling_time,
                               worst_step_slope)
from brisktank.waves import MeasureError, column, read_table

CASES = Path(__file__).parent / "cases"
F0 = cases.F0
AMP = cases.AMP
PERIOD = 1 / F0


def trace(name, positive="v(tankp)", negative="v(tankn)"):
    table = read_table(CASES / name)
    t = column(table, "time")
    if negative is None:
        return t, column(table, positive)
    return t, column(table, positive) - column(table, negative)


@pytest.fixture(scope="module")
def sine():
    return trace("sine_2g44.txt")


# FREQUENCY AND AMPLITUDE

def test_sine_frequency(sine):
    assert frequency(*sine) == pytest.approx(F0, rel=1e-4)


def test_sine_amplitude(sine):
    assert amplitude(*sine) == pytest.approx(AMP, rel=0.01)


def test_single_side_reads_half_amplitude():
    t, tankp = trace("sine_2g44.txt", negative=None)
    assert amplitude(t, tankp - cases.COMMON) == pytest.approx(AMP / 2, rel=0.01)


@pytest.mark.parametrize("name, expected", [("sine_1g22.txt", F0 / 2), ("sine_4g88.txt", 2 * F0)])
def test_half_and_double_frequency(name, expected):
    t, v = trace(name)
    assert frequency(t, v) == pytest.approx(expected, rel=1e-4)
    assert amplitude(t, v) == pytest.approx(AMP, rel=0.01)


def test_swapped_polarity(sine):
    t, v = sine
    assert frequency(t, -v) == pytest.approx(F0, rel=1e-4)
    assert frequency(t, -v) == pytest.approx(frequency(t, v), rel=1e-6)
    assert amplitude(t, -v) == pytest.approx(AMP, rel=0.01)
    assert amplitude(t, -v) == pytest.approx(amplitude(t, v), rel=1e-3)


@pytest.mark.parametrize("vector", ["v(offset)", "v(skew)"])
def test_offset_and_skew_leave_result(vector):
    t, v = trace("sine_2g44.txt", positive=vector, negative=None)
    assert frequency(t, v) == pytest.approx(F0, rel=1e-4)
    assert amplitude(t, v) == pytest.approx(AMP, rel=0.01)


# CROSSINGS

def analytic_crossings(phase, t_stop):
    turns = np.arange(0, 100)
    times = (2 * np.pi * turns - phase) / (2 * np.pi * F0)
    return times[(times > 0) & (times < t_stop)]


def test_rising_crossings_of_sine(sine):
    t, v = sine
    found = rising_crossings(t, v)
    expected = analytic_crossings(cases.PHASE, t[-1])
    assert len(found) == len(expected) == 22
    np.testing.assert_allclose(found, expected, rtol=0, atol=1e-4 * PERIOD)


def test_rising_crossings_of_swapped_sine(sine):
    t, v = sine
    expected = analytic_crossings(cases.PHASE - np.pi, t[-1])
    np.testing.assert_allclose(rising_crossings(t, -v), expected, rtol=0, atol=1e-4 * PERIOD)


def test_rising_crossings_with_offset():
    t, v = trace("sine_2g44.txt", positive="v(offset)", negative=None)
    expected = analytic_crossings(cases.PHASE + np.arcsin(cases.OFFSET / AMP), t[-1])
    np.testing.assert_allclose(rising_crossings(t, v), expected, rtol=0, atol=1e-4 * PERIOD)


def test_rising_crossings_ignore_falling_skew():
    t, v = trace("sine_2g44.txt", positive="v(skew)", negative=None)
    expected = analytic_crossings(cases.PHASE, t[-1])
    np.testing.assert_allclose(rising_crossings(t, v), expected, rtol=0, atol=1e-4 * PERIOD)


def test_rising_crossing_interpolates():
    assert rising_crossings([0.0, 1.0, 2.0, 3.0], [-1.0, -0.5, 1.5, 2.0]) == pytest.approx([1.25])
    assert len(rising_crossings([0.0, 1.0, 2.0], [1.0, -1.0, -2.0])) == 0


def test_whole_float_periods(sine):
    assert frequency(*sine, periods=20.0) == frequency(*sine, periods=20)
    assert amplitude(*sine, periods=10.0) == amplitude(*sine, periods=10)
    with pytest.raises(MeasureError, match="periods"):
        amplitude(*sine, periods=2.5)


def test_too_few_crossings_fail(sine):
    t, v = sine
    with pytest.raises(MeasureError, match="22 rising crossings, need 23"):
        frequency(t, v, periods=22)
    with pytest.raises(MeasureError, match="21 whole periods, need 22"):
        amplitude(t, v, periods=22)
    with pytest.raises(MeasureError):
        frequency(t, np.ones_like(v))


def test_bad_traces_fail():
    with pytest.raises(MeasureError, match="strictly increasing"):
        rising_crossings([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0])
    with pytest.raises(MeasureError, match="differ"):
        rising_crossings([0.0, 1.0, 2.0], [-1.0, 1.0])
    with pytest.raises(MeasureError, match="nan"):
        rising_crossings([0.0, 1.0, 2.0], [-1.0, np.nan, 1.0])
    with pytest.raises(MeasureError, match="real"):
        rising_crossings([0.0, 1.0, 2.0], [-1.0, 1j, 1.0])
    with pytest.raises(MeasureError, match="periods"):
        frequency([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0], periods=0)


# ENVELOPE AND SETTLING

def test_envelope_of_sine(sine):
    centres, amp = envelope(*sine)
    crossings = analytic_crossings(cases.PHASE, sine[0][-1])
    np.testing.assert_allclose(centres, (crossings[:-1] + crossings[1:]) / 2, rtol=0, atol=1e-4 * PERIOD)
    np.testing.assert_allclose(amp, AMP, rtol=0.01)


@pytest.fixture(scope="module")
def startup():
    return read_table(CASES / "startup.txt")


def test_settling_of_exponential(startup):
    t = column(startup, "time")
    t90 = cases.TAU_EXP * np.log(10)
    settled = settling_time(t, column(startup, "v(exp)"), final=AMP, start=cases.START)
    assert t90 - 0.05 * PERIOD <= settled <= t90 + PERIOD


def test_settling_of_logistic(startup):
    t = column(startup, "time")
    tau = cases.TAU_LOGISTIC
    t90 = tau * np.log(AMP / cases.START_AMP - 1) + tau * np.log(9)
    settled = settling_time(t, column(startup, "v(logistic)"), final=AMP, start=cases.START)
    assert t90 - 0.05 * PERIOD <= settled <= t90 + PERIOD


def test_settling_against_measured_final(startup):
    t = column(startup, "time")
    v = column(startup, "v(logistic)")
    final = amplitude(t, v)
    assert final == pytest.approx(AMP, rel=0.01)
    assert settling_time(t, v, final, cases.START) == pytest.approx(
        settling_time(t, v, AMP, cases.START), abs=PERIOD)


def test_settling_counts_fraction(startup):
    t = column(startup, "time")
    t50 = cases.TAU_EXP * np.log(2)
    settled = settling_time(t, column(startup, "v(exp)"), final=AMP, start=cases.START, fraction=0.5)
    assert t50 - 0.05 * PERIOD <= settled <= t50 + PERIOD


def growing_sine(envelope_of_t, periods=40, samples=100):
    t = np.arange(periods * samples) * PERIOD / samples + 0.3 * PERIOD / samples
    return t, envelope_of_t(t) * np.sin(2 * np.pi * F0 * t)


def test_settling_waits_for_a_late_dip():
    def dipping(t):
        return np.where((t > 20 * PERIOD) & (t < 25 * PERIOD), 0.8, 1.0) * np.minimum(1, t / (10 * PERIOD))

    t, v = growing_sine(dipping)
    settled = settling_time(t, v, final=1.0, start=0.0)
    assert 25 * PERIOD <= settled <= 26.5 * PERIOD


def test_never_settling_fails():
    t, v = growing_sine(lambda t: np.exp(-t / (10 * PERIOD)))
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(t, v, final=1.0, start=0.0)
    t, v = growing_sine(lambda t: 0.5 * np.ones_like(t))
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(t, v, final=1.0, start=0.0)


def test_settling_rejects_bad_final(startup):
    t = column(startup, "time")
    v = column(startup, "v(exp)")
    for final in (0.0, -AMP):
        with pytest.raises(MeasureError, match="not positive"):
            settling_time(t, v, final=final, start=cases.START)


def test_settled_before_start_fails():
    t, v = growing_sine(lambda t: np.ones_like(t))
    with pytest.raises(MeasureError, match="before start"):
        settling_time(t, v, final=1.0, start=10 * PERIOD)


# WORST STEP

@pytest.mark.parametrize("steps, expected", [
    ([0.010, 0.030, 0.020], 0.30),
    ([0.020, 0.030, 0.010], 0.30),
    ([0.030, 0.010, 0.020], 0.30),
    ([0.010, 0.020, 0.030], 0.30),
    ([-0.010, -0.030, -0.020], 0.30),
    ([0.010, -0.040, 0.020], 0.40),
    ([0.020, 0.010, -0.040], 0.40),
])
def test_worst_step_slope(steps, expected):
    vctrl = np.arange(len(steps) + 1) * 0.1 + 0.2
    freq = 2.4 + np.concatenate([[0.0], np.cumsum(steps)])
    assert worst_step_slope(vctrl, freq) == pytest.approx(expected, rel=1e-9)


def test_worst_step_slope_with_uneven_steps():
    assert worst_step_slope([0.2, 0.3, 0.5], [0.0, 0.02, 0.05]) == pytest.approx(0.2)
    assert worst_step_slope([0.2, 0.4, 0.5], [0.0, 0.03, 0.05]) == pytest.approx(0.2)


def test_worst_step_slope_bad_input_fails():
    with pytest.raises(MeasureError):
        worst_step_slope([0.2], [2.4e9])
    with pytest.raises(MeasureError, match="strictly increasing"):
        worst_step_slope([0.2, 0.4, 0.3], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="strictly increasing"):
        worst_step_slope([0.2, 0.2, 0.3], [1.0, 2.0, 3.0])


# GROWTH

@pytest.mark.parametrize("tau_periods", [3.0, 6.0])
def test_growth_time_of_exponential(tau_periods):
    tau = tau_periods * PERIOD
    t, v = growing_sine(lambda t: 1e-3 * np.exp(t / tau), periods=60)
    assert growth_time(t, v, 2e-3, 0.2) == pytest.approx(tau, rel=0.02)


def test_growth_time_of_logistic_start(startup):
    t = column(startup, "time")
    v = column(startup, "v(logistic)")
    assert growth_time(t, v, 3e-3, 0.03) == pytest.approx(cases.TAU_LOGISTIC, rel=0.1)


def test_growth_time_stops_at_window_edge():
    # grows, saturates, then a dip back through the window must not enter the fit
    tau = 4 * PERIOD

    def rise_and_dip(t):
        grow = np.minimum(1e-3 * np.exp(t / tau), 1.0)
        return np.where(t > 50 * PERIOD, 0.05, grow)

    t, v = growing_sine(rise_and_dip, periods=60)
    assert growth_time(t, v, 2e-3, 0.2) == pytest.approx(tau, rel=0.02)


def test_growth_time_bad_input_fails():
    t, v = growing_sine(lambda t: np.exp(-t / (10 * PERIOD)))
    with pytest.raises(MeasureError, match="does not grow"):
        growth_time(t, v, 0.1, 0.9)
    t, v = growing_sine(lambda t: 1e-3 * np.exp(t / (3 * PERIOD)))
    with pytest.raises(MeasureError):
        growth_time(t, v, 0.2, 0.1)
    with pytest.raises(MeasureError, match="never lies"):
        growth_time(t, v, 1e9, 2e9)
    with pytest.raises(MeasureError, match="need 4"):
        growth_time(t, v, 2e-3, 5e-3)


def test_settling_resolves_less_than_a_period():
    tau = 1.2 * PERIOD

    def grown(start):
        return lambda t: np.minimum(1.0, start * np.exp(t / tau))

    times = [settling_time(*growing_sine(grown(start), periods=60), final=1.0, start=0.0) for start in (1e-3, 2e-3)]
    assert times[0] - times[1] == pytest.approx(tau * np.log(2), rel=0.2)


# DRIFT OF THE AMPLITUDE

def ramped(growth, periods=40, samples=100):
    t = np.arange(0, periods / cases.F0, 1 / (cases.F0 * samples))
    return t, cases.AMP * (1 + growth * t * cases.F0) * np.sin(2 * np.pi * cases.F0 * t + cases.PHASE)


def test_drift_of_steady_sine(sine):
    t, v = sine
    assert abs(drift(t, v)) < 1e-4


@pytest.mark.parametrize("growth", [2e-3, -2e-3, 1e-2])
def test_drift_of_ramped_envelope(growth):
    # halves ten periods apart, so the change is about ten periods of growth over the earlier half's mean
    t, v = ramped(growth)
    expected = 10 * growth / (1 + 24.5 * growth)
    assert drift(t, v) == pytest.approx(expected, rel=0.05)


def test_drift_needs_whole_halves():
    t, v = ramped(0.0, periods=12)
    with pytest.raises(MeasureError, match="need 20"):
        drift(t, v)
    with pytest.raises(MeasureError, match="even"):
        drift(*ramped(0.0), periods=7)

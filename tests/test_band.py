import numpy as np
import pytest

from brisktank.band import BandChoice, _check_bits, _judge, _Memo, choose_code, search_code
from brisktank.waves import MeasureError

LSB = 32e6  # Hz a code
SPAN = 115e6  # Hz, half the swing of each tanh
WIDTH = 0.5  # V
STEP = 0.7  # V, varactor step centre at typical
TOP = 2.580e9  # Hz, code 0 at the step centre


class Curves:
    def __init__(self, shift=0.0, top=TOP, span=SPAN):
        self.shift, self.top, self.span = shift, top, span
        self.calls = []

    def __call__(self, code, vctrl):
        assert code in range(8)
        self.calls.append((code, vctrl))
        return self.top - LSB * code + self.span * np.tanh((vctrl - STEP - self.shift) / WIDTH)

    def covering(self):
        return [code for code in range(8)
                if self(code, 0.2) <= 2.400e9 and self(code, 1.0) >= 2.4835e9]

    def lowest_below(self, threshold=2.395e9):
        return min(code for code in range(8) if self(code, 0.2) <= threshold)


# COVERAGE RULE

@pytest.mark.parametrize("shift, code", [(0.0, 4), (0.2, 3), (-0.2, 4)])
def test_choose_code_covers(shift, code):
    curves = Curves(shift)
    choice = choose_code(curves)
    assert choice.code == code
    assert choice.covers
    assert choice.f_low_hz == pytest.approx(curves(code, 0.2))
    assert choice.f_high_hz == pytest.approx(curves(code, 1.0))
    assert choice.low_margin_hz == pytest.approx(2.400e9 - choice.f_low_hz)
    assert choice.high_margin_hz == pytest.approx(choice.f_high_hz - 2.4835e9)
    assert choice.low_margin_hz > 0 and choice.high_margin_hz > 0


@pytest.mark.parametrize("shift", [0.0, 0.2, -0.2])
def test_choose_code_takes_lowest_capacitance(shift):
    curves = Curves(shift)
    assert choose_code(curves).code == Curves(shift).lowest_below()


@pytest.mark.parametrize("shift", [0.0, 0.2, -0.2])
def test_choose_code_evaluations(shift):
    curves = Curves(shift)
    choice = choose_code(curves)
    assert len(curves.calls) == len(set(curves.calls)) == choice.evaluations
    assert choice.evaluations <= 5
    assert sum(vctrl == 1.0 for _, vctrl in curves.calls) == 1


def test_search_order_is_msb_first():
    curves = Curves(0.2)
    choose_code(curves)
    assert curves.calls[:3] == [(3, 0.2), (1, 0.2), (2, 0.2)]


def test_guard_skips_code_just_below_band_edge():
    # code 4 lands at 2.398 GHz at 0.2 V, inside the 5 MHz guard
    top = 2.398e9 + 4 * LSB - SPAN * np.tanh((0.2 - STEP) / WIDTH)
    curves = Curves(top=top)
    assert curves(4, 0.2) == pytest.approx(2.398e9)
    choice = choose_code(curves)
    assert choice.code == 5
    assert choose_code(curves, guard_hz=0.0).code == 4


@pytest.mark.parametrize("top, span", [
    (TOP, 40e6),
    (TOP + 400e6, SPAN),
    (TOP - 300e6, SPAN),
])
def test_no_code_covers(top, span):
    curves = Curves(top=top, span=span)
    assert curves.covering() == []
    choice = choose_code(Curves(top=top, span=span))
    assert not choice.covers
    assert choice.evaluations <= 5


def test_every_code_reachable():
    for code in range(8):
        top = 2.390e9 + code * LSB - SPAN * np.tanh((0.2 - STEP) / WIDTH)
        assert choose_code(Curves(top=top)).code == code


# REJECTED RULE
# The first plan took the code nearest the band centre at 0.6 V. It misses a band edge
# once the varactor step moves with the corner, while a neighbouring code covers.

def nearest_centre_code(freq_at, bits=3, vctrl_centre=0.6, centre_hz=2.44175e9, vctrl_low=0.2,
                        vctrl_high=1.0, band_low_hz=2.400e9, band_high_hz=2.4835e9):
    _check_bits(bits)
    memo = _Memo(freq_at)
    code = min(range(1 << bits), key=lambda c: abs(memo(c, vctrl_centre) - centre_hz))
    return _judge(memo, code, vctrl_low, vctrl_high, band_low_hz, band_high_hz)


def test_nearest_centre_fails_where_coverage_covers():
    results = {}
    for shift in (0.0, 0.2, -0.2):
        old = nearest_centre_code(Curves(shift))
        new = choose_code(Curves(shift))
        assert new.covers
        results[shift] = old
    assert results[0.0].covers
    assert not results[0.2].covers
    assert results[0.2].code == 2
    assert results[0.2].low_margin_hz < 0


@pytest.mark.parametrize("near", [2, 5])
def test_nearest_centre_picks_nearest(near):
    table = {code: 2.44175e9 + (code - near) * 40e6 + (3e6 if code == near else 0) for code in range(8)}
    choice = nearest_centre_code(lambda code, vctrl: table[code])
    assert choice.code == near
    assert isinstance(choice, BandChoice)


# BAD INPUT

@pytest.mark.parametrize("value", [np.nan, 0.0, -2.4e9])
def test_bad_frequency_fails(value):
    with pytest.raises(MeasureError):
        choose_code(lambda code, vctrl: value)


# SEARCH ALONE
# The benches that need only the code skip the run at 1.0 V.

@pytest.mark.parametrize("shift", [0.0, 0.2, -0.2])
def test_search_matches_choice_without_the_high_edge(shift):
    curves = Curves(shift)
    assert search_code(curves) == choose_code(Curves(shift)).code
    assert {vctrl for _, vctrl in curves.calls} == {0.2}
    assert len(curves.calls) == 3

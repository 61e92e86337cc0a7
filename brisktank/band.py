from dataclasses import dataclass

import numpy as np

from brisktank.waves import MeasureError


@dataclass
class BandChoice:
    code: int
    f_low_hz: float
    f_high_hz: float
    covers: bool
    low_margin_hz: float
    high_margin_hz: float
    evaluations: int


class _Memo:
    def __init__(self, freq_at):
        self.freq_at = freq_at
        self.values = {}

    def __call__(self, code, vctrl):
        key = (code, vctrl)
        if key not in self.values:
            value = self.freq_at(code, vctrl)
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"code {code} at {vctrl} V gave frequency {value}")
            self.values[key] = float(value)
        return self.values[key]


def _judge(memo, code, vctrl_low, vctrl_high, band_low_hz, band_high_hz):
    f_low = memo(code, vctrl_low)
    f_high = memo(code, vctrl_high)
    return BandChoice(
        code=code,
        f_low_hz=f_low,
        f_high_hz=f_high,
        covers=f_low <= band_low_hz and f_high >= band_high_hz,
        low_margin_hz=band_low_hz - f_low,
        high_margin_hz=f_high - band_high_hz,
        evaluations=len(memo.values),
    )


def _check_bits(bits):
    if int(bits) != bits or bits < 1:
        raise MeasureError(f"bits must be a positive whole number, not {bits}")


def search_code(freq_at, bits=3, vctrl_low=0.2, band_low_hz=2.400e9, guard_hz=5e6):
    """The lowest-capacitance code whose frequency at vctrl_low is at most the band's low edge less the guard."""
    _check_bits(bits)
    memo = freq_at if isinstance(freq_at, _Memo) else _Memo(freq_at)
    threshold = band_low_hz - guard_hz

    # successive approximation, MSB first
    code = 0
    for bit in (1 << n for n in reversed(range(bits))):
        if memo(code + bit - 1, vctrl_low) > threshold:
            code += bit
    return code


def choose_code(freq_at, bits=3, vctrl_low=0.2, vctrl_high=1.0,
                band_low_hz=2.400e9, band_high_hz=2.4835e9, guard_hz=5e6):
    memo = _Memo(freq_at)
    code = search_code(memo, bits, vctrl_low, band_low_hz, guard_hz)
    return _judge(memo, code, vctrl_low, vctrl_high, band_low_hz, band_high_hz)

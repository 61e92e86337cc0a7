import numpy as np

from brisktank.waves import MeasureError

BOLTZMANN = 1.380649e-23  # J/K


def _positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be positive, not {value}")


def _not_negative(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{name} must not be negative, not {value}")


def leeson_terms(offset_hz, f0_hz, q, rp_ohm, amp_v, noise_factor, f3_hz=0.0, temp_k=300.0):
    _positive(offset_hz=offset_hz, f0_hz=f0_hz, q=q, rp_ohm=rp_ohm, amp_v=amp_v,
              noise_factor=noise_factor, temp_k=temp_k)
    _not_negative(f3_hz=f3_hz)

    psig = amp_v**2 / (2 * rp_ohm)
    thermal = 10 * np.log10(2 * noise_factor * BOLTZMANN * temp_k / psig)
    resonator = 10 * np.log10(1 + (f0_hz / (2 * q * offset_hz)) ** 2)
    flicker = 10 * np.log10(1 + f3_hz / offset_hz)
    return {
        "psig_w": float(psig),
        "thermal_db": float(thermal),
        "resonator_db": float(resonator),
        "flicker_db": float(flicker),
        "total_dbc": float(thermal + resonator + flicker),
    }


def leeson_dbc(offset_hz, f0_hz, q, rp_ohm, amp_v, noise_factor, f3_hz=0.0, temp_k=300.0):
    return leeson_terms(offset_hz, f0_hz, q, rp_ohm, amp_v, noise_factor, f3_hz, temp_k)["total_dbc"]


def noise_factor(gamma_pair, gamma_tail, gm_tail, rp_ohm, h_2f0):
    _positive(gamma_pair=gamma_pair, gamma_tail=gamma_tail, gm_tail=gm_tail, rp_ohm=rp_ohm)
    if not np.isfinite(h_2f0):
        raise MeasureError(f"h_2f0 must be finite, not {h_2f0}")

    # Rael and Abidi, CICC 2000
    return float(1 + gamma_pair + 4 / 9 * gamma_tail * gm_tail * rp_ohm * abs(h_2f0) ** 2)


def gamma(sid_a2_per_hz, gm_s, temp_k):
    # a zero density means the device was silent in .noise, which is a fault of the run
    _positive(sid_a2_per_hz=sid_a2_per_hz, gm_s=gm_s, temp_k=temp_k)
    return float(sid_a2_per_hz / (4 * BOLTZMANN * temp_k * gm_s))


def _crossing(f_a, m_a, f_b, m_b, level):
    return f_a + (level - m_a) * (f_b - f_a) / (m_b - m_a)


def tank_q_rp(freq_hz, z_ohm):
    freq = np.asarray(freq_hz, dtype=float)
    magnitude = np.abs(np.asarray(z_ohm))
    if freq.ndim != 1 or freq.shape != magnitude.shape or len(freq) < 3:
        raise MeasureError("impedance curve needs at least 3 points of frequency and Z")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("impedance curve holds nan or inf")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not strictly increasing")

    # PEAK
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError(f"|Z| peaks at the end of the sweep ({freq[peak]:.6g} Hz)")
    offset = freq[peak - 1:peak + 2] - freq[peak]
    a, b, c = np.polyfit(offset, magnitude[peak - 1:peak + 2], 2)
    f0 = freq[peak] - b / (2 * a)
    rp = c - b**2 / (4 * a)

    # 3 DB POINTS
    level = rp / np.sqrt(2)
    if magnitude[peak] < level:
        raise MeasureError("sweep is too coarse around the peak")
    below = np.flatnonzero(magnitude[:peak] < level)
    above = np.flatnonzero(magnitude[peak + 1:] < level)
    if not len(below):
        raise MeasureError("no 3 dB point below the peak")
    if not len(above):
        raise MeasureError("no 3 dB point above the peak")
    i = below[-1]
    j = peak + 1 + above[0]
    f_low = _crossing(freq[i], magnitude[i], freq[i + 1], magnitude[i + 1], level)
    f_high = _crossing(freq[j - 1], magnitude[j - 1], freq[j], magnitude[j], level)
    return float(f0), float(f0 / (f_high - f_low)), float(rp)


def fom_db(l_dbc, f0_hz, offset_hz, power_w):
    _positive(f0_hz=f0_hz, offset_hz=offset_hz, power_w=power_w)
    if not np.isfinite(l_dbc):
        raise MeasureError(f"phase noise must be finite, not {l_dbc}")
    return float(-l_dbc + 20 * np.log10(f0_hz / offset_hz) - 10 * np.log10(power_w / 1e-3))


def ampm_dbc(sin_a2_per_hz, dfdi_hz_per_a, offset_hz):
    _positive(sin_a2_per_hz=sin_a2_per_hz, offset_hz=offset_hz)
    if not np.isfinite(dfdi_hz_per_a) or dfdi_hz_per_a == 0:
        raise MeasureError(f"df/dI must be finite and non-zero, not {dfdi_hz_per_a}")

    # narrow-band FM, one-sided Sin
    return float(10 * np.log10(sin_a2_per_hz * dfdi_hz_per_a**2 / (2 * offset_hz**2)))


def power_sum_dbc(*levels_dbc):
    if not levels_dbc:
        raise MeasureError("no terms to add")
    for level in levels_dbc:
        if not np.isfinite(level):
            raise MeasureError(f"every term must be finite, not {level}")
    return float(10 * np.log10(np.sum(np.power(10.0, np.asarray(levels_dbc, dtype=float) / 10))))

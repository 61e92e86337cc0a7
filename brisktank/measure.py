import numpy as np

from brisktank.waves import MeasureError


def _trace(x, y):
    if np.iscomplexobj(x) or np.iscomplexobj(y):
        raise MeasureError("a trace must be real")
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"trace shapes {x.shape} and {y.shape} differ or are not 1-D")
    if len(x) < 2:
        raise MeasureError(f"{len(x)} points, need at least 2")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("trace holds nan or inf")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("trace scale is not strictly increasing")
    return x, y


def _check_periods(periods):
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a positive whole number, not {periods}")
    return int(periods)


def rising_crossings(t, v):
    t, v = _trace(t, v)
    index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(t, v, periods=20):
    periods = _check_periods(periods)
    crossings = rising_crossings(t, v)
    if len(crossings) < periods + 1:
        raise MeasureError(f"{len(crossings)} rising crossings, need {periods + 1}")
    window = crossings[-periods - 1:]
    return float(periods / (window[-1] - window[0]))


def envelope(t, v):
    t, v = _trace(t, v)
    crossings = rising_crossings(t, v)
    if len(crossings) < 2:
        raise MeasureError(f"{len(crossings)} rising crossings, no whole period")

    starts = np.searchsorted(t, crossings[:-1], side="left")
    ends = np.searchsorted(t, crossings[1:], side="right")
    amp = np.array([(v[a:b].max() - v[a:b].min()) / 2 for a, b in zip(starts, ends)])
    centres = (crossings[:-1] + crossings[1:]) / 2
    return centres, amp


def amplitude(t, v, periods=20):
    periods = _check_periods(periods)
    _, amp = envelope(t, v)
    if len(amp) < periods:
        raise MeasureError(f"{len(amp)} whole periods, need {periods}")
    return float(amp[-periods:].mean())


def drift(t, v, periods=20):
    """Relative change of the mean amplitude from the first to the second half of the last periods, signed."""
    periods = _check_periods(periods)
    if periods % 2:
        raise MeasureError(f"periods must be even to split in halves, not {periods}")
    _, amp = envelope(t, v)
    if len(amp) < periods:
        raise MeasureError(f"{len(amp)} whole periods, need {periods}")
    early, late = amp[-periods:-periods // 2].mean(), amp[-periods // 2:].mean()
    return float((late - early) / early)


def settling_time(t, v, final, start, fraction=0.9):
    if not final > 0:
        raise MeasureError(f"final amplitude {final} is not positive")
    if not 0 < fraction <= 1:
        raise MeasureError(f"fraction {fraction} is outside (0, 1]")
    centres, amp = envelope(t, v)

    low = np.flatnonzero(amp < fraction * final)
    if len(low) and low[-1] == len(amp) - 1:
        raise MeasureError(f"never settles: last period at {amp[-1]:.4g} V, needs {fraction * final:.4g} V")
    first = low[-1] + 1 if len(low) else 0
    if centres[first] < start:
        raise MeasureError(f"settled at {centres[first]:.4g} s, before start at {start:.4g} s")

    # Interpolate between the last low period and the first settled one, so the time is not held to whole periods
    settled = centres[first]
    if first > 0:
        before, after = amp[first - 1], amp[first]
        share = (fraction * final - before) / (after - before)
        settled = centres[first - 1] + share * (centres[first] - centres[first - 1])
    if settled < start:
        raise MeasureError(f"settled at {settled:.4g} s, before start at {start:.4g} s")
    return float(settled - start)


def worst_step_slope(x, y):
    x, y = _trace(x, y)
    return float(np.max(np.abs(np.diff(y) / np.diff(x))))


def growth_time(t, v, low, high):
    """Time constant of exponential envelope growth, fitted where the envelope lies between low and high."""
    if not 0 < low < high:
        raise MeasureError(f"growth window {low} to {high} V is empty or not positive")
    centres, amp = envelope(t, v)

    # first pass through the window only, so a later dip can't enter the fit
    inside = (amp >= low) & (amp <= high)
    if not inside.any():
        raise MeasureError(f"the envelope never lies between {low:.4g} and {high:.4g} V")
    first = np.flatnonzero(inside)[0]
    last = first
    while last + 1 < len(amp) and inside[last + 1]:
        last += 1
    if last - first + 1 < 4:
        raise MeasureError(f"{last - first + 1} periods between {low:.4g} and {high:.4g} V, need 4")

    slope = np.polyfit(centres[first:last + 1], np.log(amp[first:last + 1]), 1)[0]
    if not slope > 0:
        raise MeasureError("the envelope does not grow in the window")
    return float(1 / slope)

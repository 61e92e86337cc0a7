import numpy as np

from brisktank import measure
from brisktank.waves import MeasureError


def _checked(name, values, length=None):
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} must be real")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be 1-D, not of shape {values.shape}")
    if length is not None and len(values) != length:
        raise MeasureError(f"{name} has {len(values)} points, time has {length}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds nan or inf")
    return values


def _mean(time, values, start, stop):
    """Time average of a sampled trace between two instants that need not fall on samples."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[ends[0]], values[inside], [ends[1]]])
    return float(np.trapezoid(v, t) / (stop - start))


def effective_isf(time, tank, gm, periods=1):
    """Mean c0, rms crms and (c0/crms)^2 of the effective impulse sensitivity over the last whole periods of tank.

    Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", IEEE JSSC, February 1998, the
    section on 1/f noise upconversion. tank is the differential voltage that the device's drain noise discharges,
    and gm is that device's transconductance at the same instants.
    """
    time = _checked("time", time)
    tank = _checked("tank", tank, len(time))
    gm = _checked("gm", gm, len(time))
    if not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive whole number, not {periods}")
    if len(time) < 8:
        raise MeasureError(f"{len(time)} points, too few for a period")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")

    crossings = measure.rising_crossings(time, tank)
    if len(crossings) < periods + 1:
        raise MeasureError(f"{len(crossings)} rising crossings, need {periods + 1} for {periods} whole periods")
    start, stop = crossings[-periods - 1], crossings[-1]

    # GAMMA AND ALPHA
    # Drain current flows out of the tank node, so a positive noise pulse lowers tank and Gamma is minus the slope.
    window = (time >= start) & (time <= stop)
    slope = np.gradient(tank, time)
    steepest = np.abs(slope[window]).max()
    peak_gm = gm[window].max()
    if not steepest > 0:
        raise MeasureError("tank has no slope over the window")
    if not peak_gm > 0:
        raise MeasureError(f"gm peaks at {peak_gm:.4g} S over the window, not above zero")
    effective = -slope / steepest * gm / peak_gm

    c0 = _mean(time, effective, start, stop)
    crms = np.sqrt(_mean(time, effective**2, start, stop))
    return {"c0": c0, "crms": float(crms), "ratio": float((c0 / crms) ** 2), "periods": periods}

"""Edges, periods and frequencies from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError("edge must be rise or fall")
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def periods(t, v, level, edge="rise", start=None):
    """Successive periods between like edges after time start."""
    times = crossings(t, v, level, edge)
    if start is not None:
        times = times[times >= start]
    if times.size < 3:
        raise MeasurementError("fewer than three edges")
    return np.diff(times)


def frequency(t, v, level, edge="rise", start=None):
    """Mean frequency over whole cycles after time start."""
    times = crossings(t, v, level, edge)
    if start is not None:
        times = times[times >= start]
    if times.size < 3:
        raise MeasurementError("fewer than three edges")
    return (times.size - 1) / (times[-1] - times[0])


def differential_frequency(t, vp, vn, start=None):
    """Frequency of vp - vn from its rising zero crossings."""
    t, vp = _check(t, vp)
    _, vn = _check(t, vn)
    return frequency(t, vp - vn, 0.0, "rise", start)


def amplitude(t, v, start=None):
    """Half the peak-to-peak swing after time start."""
    t, v = _check(t, v)
    if start is not None:
        v = v[t >= start]
    if v.size < 2:
        raise MeasurementError("no samples after start")
    return 0.5 * (v.max() - v.min())


def counts_between(t_fast, t_slow):
    """Number of fast edges in each interval between successive slow edges."""
    t_fast = np.asarray(t_fast, dtype=float)
    t_slow = np.asarray(t_slow, dtype=float)
    if t_slow.size < 2:
        raise MeasurementError("fewer than two slow edges")
    return np.diff(np.searchsorted(t_fast, t_slow))

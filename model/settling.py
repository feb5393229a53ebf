import math

import numpy as np

from model.measure import MeasurementError

TAIL = 20e-6  # last part of the gate run that the decay is fitted to, s
LEAST_POINTS = 10


def hz_per_volt(free, held, gap):
    """DCO frequency against vtg - vbias (Hz/V), from a run as it is and one with vtg held gap (V) from vbias."""
    try:
        values = [float(free), float(held), float(gap)]
    except (TypeError, ValueError):
        raise MeasurementError("frequencies and gap must be numbers")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("frequencies and gap must be finite")
    if not (values[0] > 0 and values[1] > 0):
        raise MeasurementError("frequencies must be positive")
    if values[2] == 0:
        raise MeasurementError("a held run needs a gap other than zero")
    return (values[1] - values[0]) / values[2]


def gate_gap(data, enable):
    """vtg - vbias (V) against time from the bias enable (s), from the gate run's vectors."""
    missing = [name for name in ("time", "v(vbias)", "v(xcore.vtg)") if name not in data]
    if missing:
        raise MeasurementError("gate run lacks %s" % ", ".join(missing))
    t = np.asarray(data["time"], dtype=float) - enable
    gap = np.asarray(data["v(xcore.vtg)"], dtype=float) - np.asarray(data["v(vbias)"], dtype=float)
    if t.shape != gap.shape or not np.all(np.isfinite(t)) or not np.all(np.isfinite(gap)):
        raise MeasurementError("garbled gate run")
    keep = t >= 0
    t, gap = t[keep], gap[keep]
    if t.size < LEAST_POINTS:
        raise MeasurementError("gate run holds %d points after the enable" % t.size)

    # ngspice repeats a time point at a breakpoint
    t, unique = np.unique(t, return_index=True)
    return t, gap[unique]


def decay_fit(t, values, tail=TAIL):
    """Exponential decay toward zero fitted to the waveform's last `tail` seconds.

    Returns the fitted value at the last time and the time constant (s). The tail must keep one
    sign and shrink toward zero."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape or not np.all(np.isfinite(t)) or not np.all(np.isfinite(values)):
        raise MeasurementError("a decay fit needs finite times and values of one length")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("times must rise")
    inside = t >= t[-1] - tail
    if np.count_nonzero(inside) < LEAST_POINTS or t[-1] - t[0] < tail:
        raise MeasurementError("the waveform is shorter than the %.3g s fitted" % tail)
    part = values[inside]
    sign = np.sign(part[-1])
    if sign == 0 or not np.all(np.sign(part) == sign):
        raise MeasurementError("the waveform crosses zero in its last %.3g s" % tail)
    slope, intercept = np.polyfit(t[inside] - t[-1], np.log(np.abs(part)), 1)
    if not slope < 0:
        raise MeasurementError("the waveform does not decay in its last %.3g s" % tail)
    return float(sign * math.exp(intercept)), float(-1.0 / slope)


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values")
    return float(values.flat[int(np.argmax(np.abs(values)))])


def lock_drops(locked):
    """First cycle of the lock flag, and how often it fell after that cycle (None and 0 if it never rose)."""
    flags = np.asarray(locked)
    if flags.ndim != 1 or flags.size == 0:
        raise MeasurementError("no lock flags")
    if not np.all((flags == 0) | (flags == 1)):
        raise MeasurementError("lock flags must be 0 or 1")
    high = np.nonzero(flags == 1)[0]
    if not high.size:
        return None, 0
    after = flags[high[0]:]
    return int(high[0]), int(np.count_nonzero((after[:-1] == 1) & (after[1:] == 0)))

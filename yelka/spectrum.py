"""Carrier and sidebands of an oscillator waveform, by a least-squares fit of its lines."""

import dataclasses

import numpy as np
from scipy import optimize

POINTS_PER_CYCLE = 16  # uniform resampling of the carrier
HARMONICS = 3  # carrier harmonics fitted beside the lines, so they leak nothing


class SpectrumError(ValueError):
    pass


@dataclasses.dataclass
class Lines:
    carrier_hz: float
    carrier: float            # amplitude, V
    drift: float              # Hz/s, linear drift of the carrier over the window
    spacing: float            # Hz between lines
    offsets: np.ndarray       # line numbers k, the line lies at carrier_hz + k spacing
    amplitudes: np.ndarray    # V

    def dbc(self, k):
        """Level of line k against the carrier."""
        where = np.nonzero(self.offsets == k)[0]
        if where.size != 1:
            raise SpectrumError("line %d was not fitted" % k)
        return 20 * np.log10(max(self.amplitudes[where[0]], 1e-30) / self.carrier)


def _window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise SpectrumError("time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpectrumError("waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise SpectrumError("time does not increase")
    if not stop > start:
        raise SpectrumError("empty window")
    slack = 0.5 * np.median(np.diff(t))  # the last point may fall a rounding short of stop
    if t[0] > start + slack or t[-1] < stop - slack:
        raise SpectrumError("waveform covers %.4g..%.4g s, the window needs %.4g..%.4g s"
                            % (t[0], t[-1], start, stop))
    inside = (t >= start) & (t <= stop)
    return t[inside], v[inside]


def _crossing_estimate(t, v):
    centred = v - v.mean()
    rise = np.nonzero((centred[:-1] <= 0) & (centred[1:] > 0))[0]
    if rise.size < 3:
        raise SpectrumError("fewer than three carrier cycles in the window")
    times = t[rise] - centred[rise] * (t[rise + 1] - t[rise]) / (centred[rise + 1] - centred[rise])
    return (times.size - 1) / (times[-1] - times[0])


def _basis(x, carrier, drift, spacing, offsets):
    """Lines that share the carrier's linear frequency drift (Hz/s), x from the window centre."""
    sweep = 0.5 * drift * x * x
    columns = [np.ones_like(x)]
    for k in offsets:
        phase = 2 * np.pi * ((carrier + k * spacing) * x + sweep)
        columns += [np.cos(phase), np.sin(phase)]
    for h in range(2, HARMONICS + 1):
        phase = 2 * np.pi * h * (carrier * x + sweep)
        columns += [np.cos(phase), np.sin(phase)]
    return np.column_stack(columns)


def _fit(x, v, carrier, drift, spacing, offsets):
    # Normal equations by einsum, which stays off the threaded BLAS. The basis is
    # nearly orthogonal, so they are well conditioned. lstsq took a hundred times
    # longer on a loaded machine.
    basis = _basis(x, carrier, drift, spacing, offsets)
    gram = np.einsum("ij,ik->jk", basis, basis)
    weights = np.linalg.solve(gram, np.einsum("ij,i->j", basis, v))
    residual = v - basis @ weights
    pairs = weights[1:1 + 2 * len(offsets)].reshape(-1, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1]), float(residual @ residual)


def lines(t, v, start, stop, spacing, count):
    """Carrier and the lines at carrier + k spacing, k = -count..count, over start..stop.

    The window must hold a whole number of line periods (1 / spacing), so that every line
    of a modulation that repeats with that period is orthogonal to the others. The
    carrier is first estimated from zero crossings, then moved with its drift to the
    least residual. carrier_hz is the frequency at the window centre.
    """
    if spacing <= 0 or int(count) != count or count < 1:
        raise SpectrumError("spacing must be positive and count a positive integer")
    periods = (stop - start) * spacing
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise SpectrumError("window of %.6g line periods is not a whole number" % periods)
    t, v = _window(t, v, start, stop)
    guess = _crossing_estimate(t, v)
    if guess <= count * spacing:
        raise SpectrumError("carrier at %.4g Hz lies within the fitted lines" % guess)

    grid = np.linspace(start, stop, int(np.ceil((stop - start) * guess * POINTS_PER_CYCLE)) + 1)
    samples = np.interp(grid, t, v)
    x = grid - 0.5 * (start + stop)
    offsets = np.arange(-count, count + 1)

    # A carrier that still drifts after start-up smears into every line, so the
    # carrier frequency and a linear drift are fitted together.
    frequency_unit = spacing / 100
    drift_unit = spacing / (stop - start) / 10

    def residual(point):
        return _fit(x, samples, guess + point[0] * frequency_unit, point[1] * drift_unit, spacing, offsets)[1]

    best = optimize.minimize(residual, [0.0, 0.0], method="Nelder-Mead",
                             options={"xatol": 1e-4, "fatol": 1e-15 * float(samples @ samples), "maxiter": 2000,
                                      "initial_simplex": [[0.0, 0.0], [1.0, 0.0], [0.0, 1.0]]})
    carrier_hz = guess + best.x[0] * frequency_unit
    drift = best.x[1] * drift_unit
    if not best.success or abs(carrier_hz - guess) > 0.25 * spacing:
        raise SpectrumError("carrier fit did not converge")
    amplitudes, _ = _fit(x, samples, carrier_hz, drift, spacing, offsets)
    carrier = amplitudes[count]
    if not carrier > 0.5 * np.max(amplitudes):
        raise SpectrumError("no dominant carrier in the window")
    return Lines(float(carrier_hz), float(carrier), float(drift), spacing, offsets, amplitudes)


def sideband_dbc(found, offset_hz):
    """Lower and upper sideband at offset_hz from the carrier, in dBc."""
    steps = offset_hz / found.spacing
    k = int(round(steps))
    if abs(steps - k) > 1e-6 or k < 1:
        raise SpectrumError("offset %.6g Hz is not a whole number of line spacings" % offset_hz)
    return found.dbc(-k), found.dbc(k)

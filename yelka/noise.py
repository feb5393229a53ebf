"""Phase noise from kicked oscillator runs and device noise at the cycle's bias points."""

import csv
import math
import pathlib
import sys

import numpy as np
from scipy import optimize

from yelka import spice

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def _vector(values, name, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise NoiseError("%s must be a non-empty 1-D array" % name)
    if not np.all(np.isfinite(values)):
        raise NoiseError("%s holds nan or inf" % name)
    if size is not None and values.size != size:
        raise NoiseError("%s has %d values, expected %d" % (name, values.size, size))
    return values


# KICK RESPONSE

def kick_phases(crossings, kick_times):
    """Phase in radians of each kick after the preceding rising crossing."""
    crossings = _vector(crossings, "crossings")
    kick_times = _vector(kick_times, "kick times")
    if crossings.size < 3 or np.any(np.diff(crossings) <= 0):
        raise NoiseError("crossings must rise and number three or more")
    index = np.searchsorted(crossings, kick_times) - 1
    if np.any(index < 0) or np.any(index >= crossings.size - 1):
        raise NoiseError("a kick lies outside the crossings")
    period = crossings[index + 1] - crossings[index]
    return 2 * math.pi * (kick_times - crossings[index]) / period


def _design(first, count, ratios):
    """Step and decay columns of every kick over crossings 0..count-1."""
    kicks = len(first)
    matrix = np.zeros((count, 2 * kicks))
    n = np.arange(count)
    for j, (start, ratio) in enumerate(zip(first, ratios)):
        after = n >= start
        matrix[after, 2 * j] = 1.0
        matrix[after, 2 * j + 1] = ratio ** (n[after] - start)
    return matrix


def kick_response(plus, minus, kick_times, charge, width=0.0, groups=None):
    """Settled phase shift per coulomb of each kick, with its phase in the cycle.

    plus and minus are the rising crossings of runs kicked with +charge and -charge.
    Every kick's response is taken as a step plus one exponential decay a cycle, whose ratio
    is shared by the kicks of a group, so kicks may follow one another before the amplitude
    has settled. The first crossing after a kick is left out of the fit, because the kick
    moves it at once by an amount the decay does not describe. Returns phases (rad),
    response (rad/C), the decay ratio of each group and the rms fit residual (s)."""
    plus = _vector(plus, "plus crossings")
    minus = _vector(minus, "minus crossings")
    kick_times = _vector(kick_times, "kick times")
    if charge <= 0:
        raise NoiseError("charge must be positive")
    if np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must rise")
    labels = np.zeros(kick_times.size, dtype=int) if groups is None else np.asarray(groups)
    if labels.shape != kick_times.shape:
        raise NoiseError("one group label a kick")
    names, labels = np.unique(labels, return_inverse=True)
    count = min(plus.size, minus.size)
    if abs(plus.size - minus.size) > 1:
        raise NoiseError("the runs differ by %d crossings" % abs(plus.size - minus.size))
    plus, minus = plus[:count], minus[:count]
    centre = 0.5 * (plus + minus)
    shift = 0.5 * (plus - minus)
    period = np.median(np.diff(centre))
    if np.any(np.abs(shift) > 0.1 * period):
        raise NoiseError("the kicked runs drift apart by more than a tenth of a cycle")

    phases = kick_phases(centre, kick_times)
    first = np.searchsorted(centre, kick_times + width)
    if first[0] < 1 or np.any(np.diff(first) < 3):
        raise NoiseError("kicks must lie three or more crossings apart")
    if first[-1] > count - 4:
        raise NoiseError("fewer than four crossings after the last kick")
    if np.any(np.abs(shift[:first[0]]) > 1e-3 * period):
        raise NoiseError("the runs differ before the first kick")

    rows = np.ones(count, dtype=bool)
    rows[:first[0]] = False
    rows[first] = False
    # A crossing inside a kick takes part of its charge, which the model does not describe either
    rows[first - 1] &= centre[first - 1] < kick_times
    target = shift[rows]

    def solve(group_ratios):
        matrix = _design(first, count, np.asarray(group_ratios)[labels])[rows]
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return float(np.sum((matrix @ solution - target) ** 2)), solution

    ratios = np.full(names.size, 0.7)
    for _ in range(4):
        for g in range(names.size):
            def error(value, g=g):
                trial = ratios.copy()
                trial[g] = value
                return solve(trial)[0]
            ratios[g] = optimize.minimize_scalar(error, bounds=(0.05, 0.97), method="bounded",
                                                 options={"xatol": 1e-4}).x
    error, solution = solve(ratios)
    response = -2 * math.pi * solution[0::2] / period / charge
    return phases, response, dict(zip(names.tolist(), ratios.tolist())), math.sqrt(error / target.size)


# PERIODIC FUNCTIONS OF PHASE

def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier coefficients (a0, a1, b1, ...) of samples at arbitrary phases."""
    phases = _vector(phases, "phases")
    values = _vector(values, "values", phases.size)
    if harmonics < 0 or phases.size < 2 * harmonics + 1:
        raise NoiseError("%d samples cannot fit %d harmonics" % (phases.size, harmonics))
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise NoiseError("the phases do not spread over the cycle")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def evaluate(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return result


def grid(points):
    return 2 * math.pi * np.arange(points) / points


def periodic_interp(phases, values, points):
    """Values at sample phases, linearly interpolated onto a uniform grid of the cycle."""
    phases = _vector(phases, "phases") % (2 * math.pi)
    values = _vector(values, "values", phases.size)
    order = np.argsort(phases)
    return np.interp(grid(points), phases[order], values[order], period=2 * math.pi)


def shift_half(values):
    """A function on a uniform grid moved by half a cycle, for the other half of a pair."""
    values = np.asarray(values, dtype=float)
    if values.size % 2:
        raise NoiseError("half-cycle shift needs an even grid")
    return np.roll(values, values.size // 2)


# DEVICE NOISE

def flicker_fit(frequencies, densities):
    """White level (A2/Hz) and flicker coefficient K (A2) of S = W + K/f, fitted in ratio."""
    frequencies = _vector(frequencies, "frequencies")
    densities = _vector(densities, "densities", frequencies.size)
    if frequencies.size < 2 or np.any(frequencies <= 0) or np.any(densities <= 0):
        raise NoiseError("need two or more positive frequencies and densities")
    weight = 1 / densities
    matrix = np.column_stack([weight, weight / frequencies])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(densities), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def thermal_density(conductance, temp_c):
    """Two-sided thermal current noise of a conductance, as a one-sided density in A2/Hz."""
    if conductance < 0:
        raise NoiseError("negative conductance %g S" % conductance)
    return 4 * BOLTZMANN * (temp_c + 273.15) * conductance


def read_spectrum(path):
    """Frequencies and current densities (A2/Hz) from a wrdata file of onoise_spectrum across 1 ohm."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError("no noise spectrum %s" % path)
    with open(path) as handle:
        names = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise NoiseError("garbled noise spectrum %s: %s" % (path.name, error))
    if names != ["frequency", "onoise_spectrum"] or rows.size == 0 or rows.shape[1] != 2:
        raise NoiseError("%s is not a frequency and onoise_spectrum table" % path.name)
    frequency, density = _vector(rows[:, 0], "frequency"), _vector(rows[:, 1], "onoise_spectrum")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise NoiseError("%s holds a frequency or density out of order" % path.name)
    return frequency, density ** 2


def pick(frequency, density, wanted):
    """Densities at exactly the frequencies wanted, which the sweep must hold."""
    frequency = _vector(frequency, "frequency")
    density = _vector(density, "density", frequency.size)
    result = []
    for target in wanted:
        index = int(np.argmin(np.abs(frequency - target)))
        if abs(frequency[index] / target - 1) > 1e-6:
            raise NoiseError("the sweep holds no point at %g Hz" % target)
        result.append(density[index])
    return np.array(result)


# PHASE NOISE

class Share:
    """One noise source: its response per coulomb and its densities on the same uniform grid.

    white_high is the white density near the carrier and its harmonics, white_low and
    flicker (A2, density K/f) the part near zero frequency, which only the mean of the
    response converts."""

    def __init__(self, response, white_high, white_low=None, flicker=None):
        self.response = _vector(response, "response")
        size = self.response.size
        self.white_high = _vector(np.broadcast_to(white_high, (size,)), "white density", size)
        low = self.white_high if white_low is None else np.broadcast_to(white_low, (size,))
        self.white_low = _vector(low, "low white density", size)
        self.flicker = _vector(np.broadcast_to(0.0 if flicker is None else flicker, (size,)), "flicker", size)
        for name, values in (("white density", self.white_high), ("low white density", self.white_low),
                             ("flicker", self.flicker)):
            if np.any(values < 0):
                raise NoiseError("%s is negative" % name)

    def terms(self):
        """Phase diffusion terms scaled as for L: the low-band white part that the mean response
        converts, the white part folded from the carrier and its harmonics, and the flicker
        coefficient."""
        h = self.response
        scaled = h * np.sqrt(self.white_high)
        folded = np.mean((scaled - np.mean(scaled)) ** 2)
        low = np.mean(h * np.sqrt(self.white_low)) ** 2
        flicker = np.mean(h * np.sqrt(self.flicker)) ** 2
        return low, folded, flicker


PARTS = ("low", "folded", "flicker")


def sideband(shares, offset, parts=PARTS):
    """Single-sideband phase noise L (1/Hz) at an offset from the carrier."""
    if offset <= 0:
        raise NoiseError("offset must be positive")
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise NoiseError("unknown parts %s" % ", ".join(sorted(unknown)))
    total = 0.0
    for share in shares:
        low, folded, flicker = share.terms()
        total += ("low" in parts) * low + ("folded" in parts) * folded
        total += ("flicker" in parts) * flicker / offset
    return total / (8 * math.pi ** 2 * offset ** 2)


def flicker_corner(shares):
    """Offset where the 1/f3 part of L equals its 1/f2 part."""
    white = sum(sum(share.terms()[:2]) for share in shares)
    slow = sum(share.terms()[2] for share in shares)
    if white <= 0:
        raise NoiseError("no white phase noise")
    return slow / white


def dbc(value):
    if not value > 0:
        raise NoiseError("phase noise %r is not positive" % value)
    return 10 * math.log10(value)


# PUSHING AND TRIM KNEE

def pushing(codes, frequencies, currents):
    """Slope of frequency against current (Hz/A) at each code, by central differences in current.

    The codes may come in any order, and the current must rise with the code."""
    codes = list(codes)
    frequencies = _vector(frequencies, "frequencies", len(codes))
    currents = _vector(currents, "currents", len(codes))
    if len(codes) < 2 or len(set(codes)) != len(codes):
        raise NoiseError("need two or more distinct codes")
    order = np.argsort(codes)
    if np.any(np.diff(currents[order]) <= 0):
        raise NoiseError("current does not rise with the code")
    slopes = np.gradient(frequencies[order], currents[order])
    return {codes[i]: float(slope) for i, slope in zip(order, slopes)}


def device_line(path, cell, device):
    """Model and parameters of one device line in a subcircuit of a netlist."""
    path = pathlib.Path(path)
    try:
        _, body = spice.subckt_lines(path, cell)
    except spice.SimulationError as error:
        raise NoiseError(str(error)) from error
    for words in body:
        if words[0].lower() == device.lower():
            models = [word for word in words if word.startswith("sky130_fd_pr__")]
            if not models or words.index(models[0]) == len(words) - 1:
                raise NoiseError("%s in %s has no kit model and sizes" % (device, cell))
            return " ".join(words[words.index(models[0]):])
    raise NoiseError("no %s in %s of %s" % (device, cell, path.name))


def knee(currents, amplitudes, noise_dbc):
    """Index of the lowest current beyond which more current buys little.

    A step is worth taking while it raises the amplitude by at least half the current's ratio
    and lowers the phase noise by at least half of 20 log of that ratio, as a current-limited
    core would. The inputs may come in any order of current."""
    currents = _vector(currents, "currents")
    amplitudes = _vector(amplitudes, "amplitudes", currents.size)
    noise_dbc = _vector(noise_dbc, "phase noise", currents.size)
    if currents.size < 2 or np.any(currents <= 0) or np.unique(currents).size != currents.size:
        raise NoiseError("need two or more distinct positive currents")
    order = np.argsort(currents)
    for low, high in zip(order[:-1], order[1:]):
        ratio = currents[high] / currents[low]
        amplitude_gain = amplitudes[high] / amplitudes[low] - 1
        noise_gain = noise_dbc[low] - noise_dbc[high]
        if amplitude_gain < 0.5 * (ratio - 1) or noise_gain < 0.5 * 20 * math.log10(ratio):
            return int(low)
    return int(order[-1])


# RUN FILES AND PLOT

def write_spectrum(path, shares, offsets):
    """L in dBc/Hz of every group of shares and of their sum at each offset."""
    names = list(shares)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "total_dbc"] + ["%s_dbc" % name for name in names])
        for offset in offsets:
            every = [share for name in names for share in shares[name]]
            row = [dbc(sideband(every, offset))] + [dbc(sideband(shares[name], offset)) for name in names]
            writer.writerow(["%.6g" % offset] + ["%.3f" % value for value in row])


def write_response(path, curves):
    names = list(curves)
    points = len(curves[names[0]])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_rad"] + ["%s_rad_per_c" % name for name in names])
        for k, phase in enumerate(grid(points)):
            writer.writerow(["%.6f" % phase] + ["%.6e" % curves[name][k] for name in names])


def read_table(path, first):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError("no table %s" % path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or not rows[0] or rows[0][0] != first:
        raise NoiseError("%s is not a table starting with %s" % (path.name, first))
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise NoiseError("garbled table %s: %s" % (path.name, error))
    if values.ndim != 2 or values.shape[1] != len(rows[0]) or not np.all(np.isfinite(values)):
        raise NoiseError("ragged or non-finite table %s" % path.name)
    return rows[0], values


def plot(out, folders):
    """Phase noise by source at the first corner, the total at every corner, and the kick responses."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for index, (label, folder) in enumerate(folders):
        names, values = read_table(pathlib.Path(folder) / "phase_noise.csv", "offset_hz")
        offsets = values[:, 0]
        left.semilogx(offsets, values[:, 1], color="C%d" % index, linewidth=2, label="total, %s" % label)
        if index == 0:
            for column, style in zip(range(2, len(names)), (":", "--", "-.")):
                left.semilogx(offsets, values[:, column], "k" + style, linewidth=1,
                              label="%s, %s" % (names[column].replace("_dbc", ""), label))
    left.plot([1e6], [-106], "kv", label="limit at 1 MHz")
    left.set_xlabel("offset (Hz)")
    left.set_ylabel("L (dBc/Hz), estimate")
    left.grid(alpha=0.3)
    left.legend(fontsize=7)

    names, values = read_table(pathlib.Path(folders[0][1]) / "kick_response.csv", "phase_rad")
    for column in range(1, len(names)):
        right.plot(values[:, 0] / (2 * math.pi), values[:, column] / 1e12,
                   label=names[column].replace("_rad_per_c", ""))
    right.set_xlabel("kick phase (cycles after the rising crossing)")
    right.set_ylabel("phase per charge (rad/pC)")
    right.grid(alpha=0.3)
    right.legend(fontsize=7)
    right.set_title("kick response, %s" % folders[0][0], fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) < 3 or arguments[0] != "plot" or len(arguments) % 2 != 0:
        print("usage: python3 -m yelka.noise plot OUT.png LABEL FOLDER [LABEL FOLDER ...]", file=sys.stderr)
        sys.exit(2)
    try:
        plot(arguments[1], list(zip(arguments[2::2], arguments[3::2])))
    except NoiseError as error:
        print("plot failed: %s" % error, file=sys.stderr)
        sys.exit(1)

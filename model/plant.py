import bisect
import dataclasses
import math

import numpy as np

F_REF = 100e6
PERIOD = 1.0 / F_REF
BANDS = 32
MID_CODE = 32
FINE_CODES = 65  # 0 to 64
THRESHOLDS = 17
DIV_PULSE = 0.6e-9  # terminal-count pulse of the divider
RESTART_EXTRA = 4  # DCO cycles that the first count after a restart adds to N, where no restart run gives a table


class PlantError(ValueError):
    pass


# DCO TUNING

@dataclasses.dataclass
class BandTable:
    centres: np.ndarray       # Hz at fine code 32, bands 0 to 31
    lsb: float                # Hz a fine code at code 32 of the fitted band (a higher code is slower)
    curve: float              # Hz per code squared in the fitted band
    band: int                 # band that the fine curve was fitted in
    scale: float = 1.0

    def __post_init__(self):
        self.centres = np.asarray(self.centres, dtype=float)
        if self.centres.shape != (BANDS,) or not np.all(np.isfinite(self.centres)):
            raise PlantError("a band table needs 32 finite band centres")
        if not np.all(np.diff(self.centres) < 0):
            raise PlantError("band centres must fall from band 0 to band 31")
        if not self.lsb > 0:
            raise PlantError("the fine LSB must be positive")

    def frequency(self, band, code):
        # A fine unit's pull on an LC tank grows as f cubed, so bands away from
        # the fitted one keep its capacitance step rather than its frequency step.
        ratio = (self.centres[band] / self.centres[self.band]) ** 3
        x = code - MID_CODE
        return self.scale * (self.centres[band] + ratio * (self.curve * x * x - self.lsb * x))

    def grid(self):
        return [[float(self.frequency(b, c)) for c in range(FINE_CODES)] for b in range(BANDS)]

    def scaled(self, scale):
        return dataclasses.replace(self, scale=scale)

    def shifted(self, bands):
        """The curve moved by a number of coarse steps (positive is slower)."""
        step = -np.mean(np.diff(self.centres))
        return dataclasses.replace(self, centres=self.centres - bands * step)

    def to_dict(self):
        return {"centres": [float(c) for c in self.centres], "lsb": self.lsb, "curve": self.curve,
                "band": self.band, "scale": self.scale}

    @classmethod
    def from_dict(cls, data):
        return cls(np.array(data["centres"]), data["lsb"], data["curve"], data["band"], data.get("scale", 1.0))


def band_table(search_bands, search_freqs, band, base, slope, curve):
    """Band table from the DCO fit: band centres at fine 32 and the fine curve of one band.

    Centres between the searched bands are interpolated in 1/f^2, which is linear
    in tank capacitance, and the whole set is scaled to the fitted band's own centre.
    """
    search_bands = np.asarray(search_bands, dtype=float)
    search_freqs = np.asarray(search_freqs, dtype=float)
    if search_bands.size < 2 or search_bands.shape != search_freqs.shape:
        raise PlantError("need at least two searched bands with one frequency each")
    if search_bands[0] != 0 or search_bands[-1] != BANDS - 1 or np.any(np.diff(search_bands) <= 0):
        raise PlantError("searched bands must rise from band 0 to band 31")
    inverse = np.interp(np.arange(BANDS), search_bands, 1.0 / search_freqs ** 2)
    centres = 1.0 / np.sqrt(inverse)
    centre = base + slope * MID_CODE + curve * MID_CODE ** 2
    centres *= centre / centres[band]
    return BandTable(centres, -(slope + 2 * curve * MID_CODE), curve, band)


# NOISE

@dataclasses.dataclass
class Noise:
    dco_dbc: float = -112.0           # L(1 MHz) of the DCO's white frequency noise
    flicker_corner: float = 1e6       # Hz, where flicker frequency noise meets it
    reference_dbc: float = -155.0     # reference floor
    conversion: float = 0.3e-12       # s rms, TDC and divider, a conversion

    def to_dict(self):
        return dataclasses.asdict(self)


def dco_increments(noise, f0, cycles, rng):
    """Timing error that the DCO gains in each reference period (s).

    A white increment of sigma each period gives L(f) = f0^2 sigma^2 / (T f^2).
    Shaping it by sqrt(1 + fc / f) adds the 1/f^3 region below the corner.
    """
    sigma = math.sqrt(10 ** (noise.dco_dbc / 10) * PERIOD) * 1e6 / f0
    size = max(int(cycles), 2)
    white = rng.standard_normal(size) * sigma
    spectrum = np.fft.rfft(white)
    freq = np.fft.rfftfreq(size, PERIOD)
    gain = np.zeros_like(freq)
    gain[1:] = np.sqrt(1.0 + noise.flicker_corner / freq[1:])
    return np.fft.irfft(spectrum * gain, size)


def reference_sigma(noise):
    """rms edge jitter of a white phase floor over the reference's own Nyquist band (s)."""
    return math.sqrt(10 ** (noise.reference_dbc / 10) * F_REF) / (2 * math.pi * F_REF)


# TDC

@dataclasses.dataclass
class Tdc:
    thresholds: np.ndarray    # s of t_ref - t_div at which q0 to q16 go high
    dither_step: float        # s added to the reference path for each count of d

    def __post_init__(self):
        self.thresholds = np.asarray(self.thresholds, dtype=float)
        if self.thresholds.shape != (THRESHOLDS,) or not np.all(np.isfinite(self.thresholds)):
            raise PlantError("the TDC needs 17 finite thresholds")
        if not np.all(np.diff(self.thresholds) >= 0) or not self.thresholds[-1] > self.thresholds[0]:
            raise PlantError("TDC thresholds must rise from q0 to q16")
        if not self.dither_step >= 0:
            raise PlantError("the dither step must not be negative")

    @property
    def step(self):
        return (self.thresholds[-1] - self.thresholds[0]) / (THRESHOLDS - 1)

    def read(self, dt):
        """Thermometer word for a time error, q0 in bit 0."""
        count = bisect.bisect_left(self._levels, dt)
        return (1 << count) - 1

    @property
    def _levels(self):
        levels = getattr(self, "_cache", None)
        if levels is None:
            levels = self._cache = [float(x) for x in self.thresholds]
        return levels

    def to_dict(self):
        return {"thresholds": [float(x) for x in self.thresholds], "dither_step": self.dither_step}

    @classmethod
    def from_dict(cls, data):
        return cls(np.array(data["thresholds"]), data["dither_step"])


# TUNING MOVEMENT

class Movement:
    """Offset (Hz) added to every band against time (s) from the bias enable.

    A sampled waveform, and past its end an exponential decay toward zero."""

    def __init__(self, times, offsets, end, tau):
        self.times = [float(time) for time in times]
        self.offsets = [float(offset) for offset in offsets]
        self.end = float(end)
        self.tau = float(tau)
        if len(self.times) < 2 or len(self.times) != len(self.offsets):
            raise PlantError("a movement needs two or more times with one offset each")
        if not all(math.isfinite(value) for value in self.times + self.offsets + [self.end, self.tau]):
            raise PlantError("a movement must be finite")
        if any(b <= a for a, b in zip(self.times, self.times[1:])):
            raise PlantError("movement times must rise")
        if not self.tau > 0:
            raise PlantError("the movement's decay needs a positive time constant")

    def __call__(self, time):
        if time >= self.times[-1]:
            return self.end * math.exp(-(time - self.times[-1]) / self.tau)
        if time <= self.times[0]:
            return self.offsets[0]
        right = bisect.bisect_right(self.times, time)
        t0, t1 = self.times[right - 1], self.times[right]
        f0, f1 = self.offsets[right - 1], self.offsets[right]
        return f0 + (f1 - f0) * (time - t0) / (t1 - t0)

    def to_dict(self):
        return {"times": self.times, "offsets": self.offsets, "end": self.end, "tau": self.tau}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(data["times"], data["offsets"], data["end"], data["tau"])
        except (KeyError, TypeError) as error:
            raise PlantError("garbled movement: %s" % error)


# LOOP PLANT

@dataclasses.dataclass
class Codes:
    band: int
    fine: int
    p: int
    s: int
    dither: int = 0
    div_rst_n: int = 1
    locked: int = 0
    cal_fail: int = 0


def restart_table(restart):
    """DCO cycles from the releasing reference edge to the first divider edge at the TDC, by N.

    Keys may be strings, as a job comes back from JSON."""
    try:
        table = {int(n): float(cycles) for n, cycles in dict(restart).items()}
    except (TypeError, ValueError):
        raise PlantError("a restart table maps N to DCO cycles")
    if not table or not all(math.isfinite(cycles) and cycles > 0 for cycles in table.values()):
        raise PlantError("restart cycles must be finite and positive")
    return table


class Plant:
    """DCO, divider, reference and TDC, stepped one reference period at a time.

    cycle() takes the codes in force from reference edge k to edge k + 1 and returns
    the TDC word of edge k, with the divider edges that fall in that period.
    """

    def __init__(self, table, tdc, delay, noise=None, seed=1, cycles=4096, start_phase=0.0,
                 modulation=None, restart_extra=RESTART_EXTRA, restart=None, movement=None):
        self.grid = table.grid()
        self.tdc = tdc
        self.delay = float(delay)
        self.restart_extra = int(restart_extra)
        self.restart = None if restart is None else restart_table(restart)
        self.noise = noise
        self.k = 0
        self.phase = 0.0                     # DCO cycles at reference edge k
        self.next_launch = float(start_phase)
        self.running = True
        self.edges = []                      # divider edges at the TDC port, s
        self.modulation = modulation or (lambda time: 0.0)
        self.drift_rate = 0.0                # Hz a cycle added to every band, for tuning-curve drift
        self.offset = 0.0
        self.movement = movement             # Movement, or None for a still tuning curve
        self.phases = []
        self.fine = []
        self.bands = []
        self.words = []
        self.dithers = []
        self.offsets = []                    # t_ref - t_div at each compare, s, None without a divider edge

        self.cycles = int(cycles)
        self.increments = None
        self.reference = None
        self.conversion = None
        if noise is not None:
            self._draw(np.random.default_rng(seed), 0)

    def _draw(self, rng, start):
        size = self.cycles - start
        f0 = float(np.mean(self.grid[BANDS // 2]))
        increments = dco_increments(self.noise, f0, size, rng).tolist()
        reference = (rng.standard_normal(size) * reference_sigma(self.noise)).tolist()
        conversion = (rng.standard_normal(size) * self.noise.conversion).tolist()
        if start == 0:
            self.increments, self.reference, self.conversion = increments, reference, conversion
        else:
            self.increments[start:] = increments
            self.reference[start:] = reference
            self.conversion[start:] = conversion

    def reseed(self, seed):
        """Fresh noise from the next cycle on, so that runs from one lock differ only after it."""
        if self.noise is None:
            raise PlantError("a noiseless plant has no noise to reseed")
        if not self.k < self.cycles:
            raise PlantError("noise was drawn for %d cycles" % self.cycles)
        self._draw(np.random.default_rng(seed), self.k)

    def cycle(self, codes):
        k = self.k
        start = k * PERIOD
        if not (0 <= codes.band < BANDS and 0 <= codes.fine < FINE_CODES):
            raise PlantError("codes out of range at cycle %d: band %r, fine %r" % (k, codes.band, codes.fine))
        frequency = self.grid[codes.band][codes.fine] + self.offset
        if self.movement is not None:
            frequency += self.movement(start)
        self.offset += self.drift_rate
        advance = frequency * PERIOD
        if self.increments is not None:
            if k >= len(self.increments):
                raise PlantError("noise was drawn for %d cycles" % len(self.increments))
            advance -= frequency * self.increments[k]
        rate = advance / PERIOD
        end = self.phase + advance

        # DIVIDER
        new = []
        if not codes.div_rst_n:
            self.running = False
        ratio = 2 * codes.p + codes.s
        if codes.div_rst_n and not self.running:
            # released on this reference edge
            self.running = True
            if self.restart is None:
                self.next_launch = math.floor(self.phase) + ratio + self.restart_extra
            elif ratio in self.restart:
                self.next_launch = self.phase + self.restart[ratio] - self.delay * rate
            else:
                raise PlantError("no measured restart at N = %d, cycle %d" % (ratio, k))
        if self.running and ratio < 4:
            raise PlantError("divider ratio %d at cycle %d" % (ratio, k))
        while self.running and self.next_launch < end:
            new.append(start + (self.next_launch - self.phase) / rate + self.delay)
            self.next_launch += ratio
        self.edges.extend(new)

        # TDC COMPARE ON EDGE k
        reference = start + self.modulation(start)
        if self.reference is not None:
            reference += self.reference[k]
        window = [edge for edge in self.edges if reference - 0.5 * PERIOD < edge <= reference + 0.5 * PERIOD]
        if window:
            divider = min(window, key=lambda edge: abs(edge - reference))
            # the dither word was set on the falling edge before this compare
            dt = reference + codes.dither * self.tdc.dither_step - divider
            if self.conversion is not None:
                dt += self.conversion[k]
            word = self.tdc.read(dt)
            self.offsets.append(reference - divider)
        else:
            word = 0  # a missing divider edge reads as late
            self.offsets.append(None)
        self.edges = [edge for edge in self.edges if edge > reference - PERIOD]

        # edges placed before the run began reach the TDC but not the logic
        new = [edge for edge in new if edge > start]

        self.phases.append(self.phase)
        self.fine.append(codes.fine)
        self.bands.append(codes.band)
        self.words.append(word)
        self.dithers.append(codes.dither)
        self.phase = end
        self.k += 1
        return word, new

    def time_error(self, ratio, first=0):
        """DCO edge time against an ideal clock at ratio x f_ref, at each reference edge (s).

        Positive is a late DCO. The constant offset is removed."""
        phases = np.array(self.phases[first:])
        if phases.size == 0:
            raise PlantError("no cycles recorded")
        f0 = ratio * F_REF
        times = np.arange(first, first + phases.size) * PERIOD
        error = (f0 * times - phases) / f0
        return error - error.mean()

import dataclasses

import numpy as np
from scipy import optimize


@dataclasses.dataclass
class Loop:
    n: int                    # divider ratio
    f_ref: float              # Hz
    kdco: float               # Hz per fine LSB, positive (a higher code is slower)
    tdc_step: float           # s
    kp: float
    ki: float
    gain: float = 1.0         # G from normalisation
    latency: int = 1          # reference cycles from TDC sample to the proportional step in the code
    integral_latency: int = None  # the same for the integral step, or None for the proportional one's

    def __post_init__(self):
        if self.latency < 0 or self.integral_delay < 0:
            raise ValueError("latencies must not be negative")

    @property
    def integral_delay(self):
        return self.latency if self.integral_latency is None else self.integral_latency

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def f0(self):
        return self.n * self.f_ref

    @property
    def normalised_gain(self):
        """K = KDCO T_ref / (f0 dt_TDC), in TDC steps per fine LSB per cycle."""
        return self.kdco * self.period / (self.f0 * self.tdc_step)


# PHASE-DOMAIN LOOP
#
# dt[k+1] = dt[k] - KD y[k]          KD = KDCO T_ref / f0 (s per LSB per cycle)
# y[k]    = G (Kp z^-Lp + Ki z^-Li / (1 - z^-1)) e[k]
# e[k]    = KT dt[k]                 KT = 2 / step, e in half steps
#
# dt = t_ref - t_div at the TDC, so dt > 0 is div early and a raised code slows the DCO.

def open_loop(loop, z):
    z = np.asarray(z, dtype=complex)
    filter_ = loop.gain * (loop.kp * z ** (-loop.latency)
                           + loop.ki * z ** (-loop.integral_delay) / (1.0 - 1.0 / z))
    return 2.0 * loop.normalised_gain * filter_ / (z - 1.0)


def closed_loop(loop, freq):
    """Reference-to-output phase transfer at the frequencies given (Hz)."""
    z = np.exp(2j * np.pi * np.asarray(freq, dtype=float) * loop.period)
    gain = open_loop(loop, z)
    return gain / (1.0 + gain)


def _grid(loop):
    return np.logspace(3, np.log10(0.5 * loop.f_ref) - 1e-9, 4000)


def bandwidth(loop):
    """-3 dB frequency of the closed loop (Hz)."""
    freq = _grid(loop)
    mag = np.abs(closed_loop(loop, freq))
    below = np.nonzero(mag < 1.0 / np.sqrt(2.0))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point on the grid")
    i = below[0]

    def excess(f):
        return abs(closed_loop(loop, f)) - 1.0 / np.sqrt(2.0)

    return optimize.brentq(excess, freq[i - 1], freq[i], xtol=1.0)


def peaking_db(loop):
    freq = _grid(loop)
    return max(0.0, 20.0 * np.log10(np.abs(closed_loop(loop, freq)).max()))


def poles(loop):
    """Closed-loop poles, all of which must lie inside the unit circle."""
    # 1 + L = 0 with L = 2 K G (Kp (z - 1) z^-Lp + Ki z^(1 - Li)) / (z - 1)^2,
    # multiplied through by z^M, M = max(Lp, Li - 1)
    k2 = 2.0 * loop.normalised_gain * loop.gain
    order = max(loop.latency, loop.integral_delay - 1)
    denominator = np.polymul(np.r_[1.0, np.zeros(order)], np.polymul([1.0, -1.0], [1.0, -1.0]))
    proportional = np.polymul([loop.kp, -loop.kp], np.r_[1.0, np.zeros(order - loop.latency)])
    integral = np.r_[loop.ki, np.zeros(order + 1 - loop.integral_delay)]
    numerator = k2 * np.polyadd(proportional, integral)
    numerator = np.r_[np.zeros(denominator.size - numerator.size), numerator]
    return np.roots(denominator + numerator)


def stable(loop):
    return bool(np.all(np.abs(poles(loop)) < 1.0))


# GAIN DESIGN
#
# Damping 1.3: at the bandwidth of 1.1 MHz the linear loop then peaks by 0.9 dB, which
# leaves room for the 0.2 to 0.3 dB that the model's tones read above the fitted loop.
ZETA = 1.3


def continuous_gains(natural, zeta, period):
    """Loop gains per cycle (alpha, beta) of the continuous type-II loop."""
    return 2.0 * zeta * natural * period, (natural * period) ** 2


def design(n, f_ref, kdco, tdc_step, bw=1.1e6, zeta=ZETA, latency=1, gain=1.0, integral_latency=None):
    """Kp and Ki for the bandwidth of the discrete loop, damping set as in continuous time."""
    base = Loop(n, f_ref, kdco, tdc_step, 0.0, 0.0, gain, latency, integral_latency)
    k2 = 2.0 * base.normalised_gain * gain

    def build(natural):
        alpha, beta = continuous_gains(natural, zeta, base.period)
        return dataclasses.replace(base, kp=alpha / k2, ki=beta / k2)

    def miss(log_natural):
        return bandwidth(build(np.exp(log_natural))) - bw

    # continuous -3 dB bandwidth of a type-II loop sets the starting bracket
    a = 1.0 + 2.0 * zeta ** 2
    guess = 2.0 * np.pi * bw / np.sqrt(a + np.sqrt(a * a + 1.0))
    natural = np.exp(optimize.brentq(miss, np.log(guess / 3.0), np.log(guess * 3.0), xtol=1e-6))
    loop = build(natural)
    if not stable(loop):
        raise ValueError("designed loop is unstable")
    return loop


def quantise(loop, bits=16):
    """The gains as the register block holds them (unsigned 0.16)."""
    scale = float(1 << bits)
    return dataclasses.replace(loop, kp=round(loop.kp * scale) / scale, ki=round(loop.ki * scale) / scale)

import math
import pathlib

import numpy as np
import pytest

from yelka import noise

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 1 / 3.2e9
CHARGE = 20e-15


def kicked_runs(steps, kick_fractions, ratio=0.7, spacing=5, jump=0.4, drift=2e-16):
    """Crossings of a +charge and a -charge run of an oscillator with known kick steps (s).

    Each kick moves the crossings by its step at once plus jump times the step decaying by ratio
    a cycle, and both runs share a slow drift of the period."""
    cycles = 10 + spacing * len(steps) + 12
    n = np.arange(cycles)
    common = n * PERIOD + drift * n ** 2
    kick_times = []
    response = np.zeros(cycles)
    ratios = np.broadcast_to(ratio, (len(steps),))
    for j, (step, fraction) in enumerate(zip(steps, kick_fractions)):
        cycle = 10 + spacing * j
        kick_times.append(common[cycle] + fraction * (common[cycle + 1] - common[cycle]))
        after = n > cycle
        response[after] += step + jump * step * ratios[j] ** (n[after] - cycle - 1)
        # The crossing right after the kick moves by more than the decay describes
        response[cycle + 1] += 0.3 * step
    return common + response, common - response, np.array(kick_times)


# KICK RESPONSE

def test_kick_steps_recovered_with_overlapping_decays():
    steps = [0.4e-12, -1.2e-12, 0.25e-12, 0.05e-12, -0.6e-12, 0.9e-12]
    fractions = [0.1, 0.3, 0.45, 0.6, 0.8, 0.95]
    plus, minus, times = kicked_runs(steps, fractions)
    phases, response, ratio, residual = noise.kick_response(plus, minus, times, CHARGE)
    expected = -2 * math.pi * np.array(steps) / PERIOD / CHARGE
    assert response == pytest.approx(expected, rel=1e-3)
    assert ratio == {0: pytest.approx(0.7, abs=1e-3)}
    assert phases == pytest.approx(2 * math.pi * np.array(fractions), abs=1e-6)
    assert residual < 1e-17


def test_each_group_keeps_its_own_decay():
    steps = [0.4e-12, -1.2e-12, 0.25e-12, 0.05e-12, -0.6e-12, 0.9e-12]
    fractions = [0.1, 0.3, 0.45, 0.6, 0.8, 0.95]
    groups = ["tank", "tail"] * 3
    plus, minus, times = kicked_runs(steps, fractions, ratio=[0.6, 0.85] * 3)
    _, response, ratios, _ = noise.kick_response(plus, minus, times, CHARGE, groups=groups)
    assert response == pytest.approx(-2 * math.pi * np.array(steps) / PERIOD / CHARGE, rel=1e-3)
    assert ratios["tank"] == pytest.approx(0.6, abs=1e-3)
    assert ratios["tail"] == pytest.approx(0.85, abs=1e-3)


def test_crossing_inside_a_kick_is_left_out():
    steps = [0.4e-12, -1.2e-12, 0.25e-12]
    plus, minus, times = kicked_runs(steps, [0.2, 0.5, 0.8])
    width = 2e-12
    times[1] = 0.5 * (plus[15] + minus[15]) - 1e-12  # the crossing falls halfway through the kick
    plus[15] += 0.5 * steps[1]
    minus[15] -= 0.5 * steps[1]
    plus[16:] += steps[1] * (1 - 0.7 ** np.arange(plus.size - 16))
    minus[16:] -= steps[1] * (1 - 0.7 ** np.arange(minus.size - 16))
    _, response, _, _ = noise.kick_response(plus, minus, times, CHARGE, width)
    assert response[0] == pytest.approx(-2 * math.pi * steps[0] / PERIOD / CHARGE, rel=1e-3)


def test_late_crossing_is_phase_lag():
    plus, minus, times = kicked_runs([0.5e-12, 0.5e-12], [0.2, 0.7])
    _, response, _, _ = noise.kick_response(plus, minus, times, CHARGE)
    assert np.all(response < 0)
    _, swapped, _, _ = noise.kick_response(minus, plus, times, CHARGE)
    assert swapped == pytest.approx(-response, rel=1e-6)


def test_doubled_charge_halves_response():
    plus, minus, times = kicked_runs([0.5e-12, -0.3e-12], [0.2, 0.7])
    _, single, _, _ = noise.kick_response(plus, minus, times, CHARGE)
    _, double, _, _ = noise.kick_response(plus, minus, times, 2 * CHARGE)
    assert double == pytest.approx(single / 2, rel=1e-9)


def test_kick_phase_after_preceding_crossing():
    crossings = np.arange(6) * PERIOD
    phases = noise.kick_phases(crossings, [2.25 * PERIOD, 4.75 * PERIOD])
    assert phases == pytest.approx([math.pi / 2, 1.5 * math.pi])


@pytest.mark.parametrize("change", ["nan", "short", "early", "crowded", "late", "order"])
def test_garbled_kick_input_fails(change):
    plus, minus, times = kicked_runs([0.5e-12, -0.3e-12, 0.2e-12], [0.2, 0.5, 0.8])
    if change == "nan":
        plus[5] = np.nan
    elif change == "short":
        minus = minus[:-5]
    elif change == "early":
        plus[2] += 0.01 * PERIOD
    elif change == "crowded":
        times[1] = times[0] + 2 * PERIOD
    elif change == "late":
        times[-1] = plus[-2]
    elif change == "order":
        times = times[::-1]
    with pytest.raises(noise.NoiseError):
        noise.kick_response(plus, minus, times, CHARGE)


def test_empty_crossings_fail():
    with pytest.raises(noise.NoiseError):
        noise.kick_response([], [], [1e-9], CHARGE)


# FOURIER FIT AND GRID

def test_fourier_fit_of_irregular_samples():
    phases = np.array([0.1, 0.9, 1.3, 2.0, 2.2, 3.1, 3.9, 4.4, 5.0, 5.5, 6.0])
    values = 1.5 + 2 * np.cos(phases) - 0.5 * np.sin(2 * phases) + 0.3 * np.cos(3 * phases)
    coefficients = noise.fourier_fit(phases, values, 3)
    assert coefficients == pytest.approx([1.5, 2, 0, 0, -0.5, 0.3, 0], abs=1e-9)
    grid = noise.grid(8)
    assert noise.evaluate(coefficients, grid) == pytest.approx(
        1.5 + 2 * np.cos(grid) - 0.5 * np.sin(2 * grid) + 0.3 * np.cos(3 * grid))


def test_fourier_fit_refuses_clumped_phases():
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit([0.1, 0.1, 0.1, 0.1, 0.1], [1, 2, 3, 4, 5], 2)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit([0.1, 0.2, 0.3], [1, 2, 3], 2)


def test_half_cycle_shift():
    values = np.cos(noise.grid(16))
    assert noise.shift_half(values) == pytest.approx(-values, abs=1e-12)


def test_periodic_interp_wraps():
    phases = noise.grid(4)
    values = np.array([0.0, 1.0, 2.0, 3.0])
    result = noise.periodic_interp(phases, values, 8)
    assert result == pytest.approx([0, 0.5, 1, 1.5, 2, 2.5, 3, 1.5])


# PHASE-NOISE ARITHMETIC

def test_sinusoidal_response_known_answer():
    amplitude = 2e12  # rad/C
    density = 1e-22
    share = noise.Share(amplitude * np.cos(noise.grid(64)), density)
    expected = amplitude ** 2 * density / 2 / (8 * math.pi ** 2 * 1e6 ** 2)
    assert noise.sideband([share], 1e6) == pytest.approx(expected, rel=1e-9)


def test_double_current_noise_is_3db():
    response = 1e12 * (0.3 + np.cos(noise.grid(64)))
    one = noise.sideband([noise.Share(response, 1e-22)], 1e6)
    two = noise.sideband([noise.Share(response, 2e-22)], 1e6)
    assert noise.dbc(two) - noise.dbc(one) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_offset_slope_and_flicker_corner():
    response = 1e12 * (0.5 + np.cos(noise.grid(64)))
    share = noise.Share(response, 1e-22, 1e-22, 1e-22 * 2e5)
    white = noise.Share(response, 1e-22)
    assert noise.dbc(noise.sideband([white], 1e5)) - noise.dbc(noise.sideband([white], 1e6)) == pytest.approx(20)
    # The mean response sees the flicker alone: 0.5^2 of the white term's 0.5^2 + 0.5
    assert noise.flicker_corner([share]) == pytest.approx(2e5 * 0.25 / 0.75)


def test_flicker_skips_an_odd_response():
    share = noise.Share(1e12 * np.sin(noise.grid(64)), 1e-22, 1e-22, 1e-15)
    assert noise.flicker_corner([share]) == pytest.approx(0, abs=1e-9)


def test_low_band_noise_reaches_only_the_mean():
    response = 1e12 * np.cos(noise.grid(64))
    quiet = noise.Share(response, 1e-22, 1e-22)
    loud = noise.Share(response, 1e-22, 1e-18)
    assert noise.sideband([loud], 1e6) == pytest.approx(noise.sideband([quiet], 1e6), rel=1e-9)


def test_parts_of_the_sideband():
    grid = noise.grid(64)
    odd = noise.Share(1e12 * np.cos(grid), 1e-22, 1e-20, 1e-15)
    even = noise.Share(np.full(64, 1e12), 1e-22, 1e-20)
    assert noise.sideband([odd], 1e6, parts=("low", "flicker")) == pytest.approx(0, abs=1e-20)
    assert noise.sideband([even], 1e6, parts=("folded",)) == pytest.approx(0, abs=1e-20)
    low = noise.sideband([even], 1e6, parts=("low",))
    assert low == pytest.approx(1e24 * 1e-20 / (8 * math.pi ** 2 * 1e12))
    with pytest.raises(noise.NoiseError):
        noise.sideband([even], 1e6, parts=("white",))


def test_thermal_density():
    assert noise.thermal_density(1e-3, 25) == pytest.approx(4 * 1.380649e-23 * 298.15 * 1e-3)
    with pytest.raises(noise.NoiseError):
        noise.thermal_density(-1e-3, 25)


def test_flicker_fit_known_answer():
    frequencies = np.array([1e4, 1e5, 1e6])
    white, flicker = noise.flicker_fit(frequencies, 3e-22 + 4e-16 / frequencies)
    assert white == pytest.approx(3e-22, rel=1e-6)
    assert flicker == pytest.approx(4e-16, rel=1e-6)


@pytest.mark.parametrize("value", [0.0, -1e-20, float("nan")])
def test_phase_noise_not_positive_fails(value):
    with pytest.raises(noise.NoiseError):
        noise.dbc(value)


def test_negative_density_fails():
    with pytest.raises(noise.NoiseError):
        noise.Share(np.ones(8), -1e-22)


# SPECTRUM FILES

def test_spectrum_case_known_answer():
    frequency, density = noise.read_spectrum(CASES / "pn_spectrum.txt")
    values = noise.pick(frequency, density, (1e4, 1e5, 1e6, 1e10))
    white, flicker = noise.flicker_fit((1e4, 1e5, 1e6), values[:-1])
    assert white == pytest.approx(2.5e-21, rel=1e-3)
    assert flicker == pytest.approx(1e-13, rel=1e-3)
    assert values[-1] == pytest.approx(2.51e-21, rel=1e-3)


@pytest.mark.parametrize("name", ["pn_spectrum_text.txt", "pn_spectrum_columns.txt", "pn_spectrum_missing.txt"])
def test_garbled_spectrum_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / name)


def test_sweep_without_the_frequency_fails():
    frequency, density = noise.read_spectrum(CASES / "pn_spectrum.txt")
    with pytest.raises(noise.NoiseError):
        noise.pick(frequency, density, (3.2e9,))


# PUSHING

def test_pushing_in_both_orders():
    currents = [3.3e-3, 3.7e-3, 4.1e-3, 4.5e-3]
    frequencies = [3.22e9 - 30e9 * (i - 3.3e-3) for i in currents]
    forward = noise.pushing([0, 1, 2, 3], frequencies, currents)
    backward = noise.pushing([3, 2, 1, 0], frequencies[::-1], currents[::-1])
    assert forward == backward
    assert forward[2] == pytest.approx(-30e9, rel=1e-9)


def test_pushing_uses_neighbours():
    slopes = noise.pushing([0, 1, 2], [3.20e9, 3.19e9, 3.17e9], [1e-3, 2e-3, 3e-3])
    assert slopes[0] == pytest.approx(-1e10)
    assert slopes[1] == pytest.approx(-1.5e10)
    assert slopes[2] == pytest.approx(-2e10)


@pytest.mark.parametrize("codes,currents", [([0, 1], [4e-3, 3e-3]), ([1, 1], [3e-3, 4e-3]), ([0], [3e-3])])
def test_pushing_garbled_fails(codes, currents):
    with pytest.raises(noise.NoiseError):
        noise.pushing(codes, [3.2e9] * len(codes), currents)


def test_device_line_from_a_cell():
    line = noise.device_line(CASES / "dco_core_small.spice", "dco_core", "Xpair_p")
    assert line == "sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"


@pytest.mark.parametrize("cell,device,name", [
    ("dco_core", "Xpair_n", "dco_core_small.spice"),
    ("bias", "Xpair_p", "dco_core_small.spice"),
    ("dco_core", "Xpair_p", "dco_core_nothing.spice"),
    ("dco_core", "Xpair_p", "pn_core_no_model.spice"),
])
def test_device_line_missing_fails(cell, device, name):
    with pytest.raises(noise.NoiseError):
        noise.device_line(CASES / name, cell, device)


# TRIM KNEE

CURRENTS = [3.2e-3, 3.6e-3, 4.0e-3, 4.4e-3]
AMPLITUDES = [0.42, 0.48, 0.53, 0.545]  # the last step gains 3% for 10% more current
NOISE = [-110.0, -111.0, -111.9, -112.0]


def test_knee_in_both_orders():
    assert noise.knee(CURRENTS, AMPLITUDES, NOISE) == 2
    reverse = noise.knee(CURRENTS[::-1], AMPLITUDES[::-1], NOISE[::-1])
    assert reverse == 1  # index of the same 4.0 mA code in the reversed lists


def test_knee_from_phase_noise_alone():
    flat_noise = [-110.0, -111.0, -111.2, -112.0]  # the second step buys only 0.2 dB
    assert noise.knee(CURRENTS, [0.4, 0.45, 0.5, 0.55], flat_noise) == 1
    assert noise.knee(CURRENTS[::-1], [0.55, 0.5, 0.45, 0.4], flat_noise[::-1]) == 2


def test_knee_at_top_when_every_step_pays():
    assert noise.knee(CURRENTS, [0.4, 0.45, 0.5, 0.55], [-110.0, -111.0, -112.0, -113.0]) == 3


@pytest.mark.parametrize("currents", [[3e-3], [3e-3, 3e-3], [3e-3, -4e-3], [3e-3, float("nan")]])
def test_knee_garbled_fails(currents):
    with pytest.raises(noise.NoiseError):
        noise.knee(currents, [0.5] * len(currents), [-110.0] * len(currents))

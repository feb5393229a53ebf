import pathlib

import numpy as np
import pytest

from model import codes
from yelka import spectrum, spice

CASES = pathlib.Path(__file__).parent / "cases"
F_REF = 100e6
SPACING = F_REF / 8
CARRIER = 3.2e9 + 137e3  # off the line grid, as a free-running DCO is
START, STOP = 10e-9, 90e-9


def time_axis(stop=100e-9, step=2e-12):
    return np.arange(0.0, stop, step)


def phase_modulated(beta, t, offset=F_REF):
    return 0.6 * np.cos(2 * np.pi * CARRIER * t + beta * np.sin(2 * np.pi * offset * t + 0.4))


def amplitude_modulated(depth, t, offset=F_REF):
    return 0.6 * (1 + depth * np.cos(2 * np.pi * offset * t)) * np.cos(2 * np.pi * CARRIER * t)


def two_sidebands(lower, upper, t):
    return 0.6 * (np.cos(2 * np.pi * CARRIER * t)
                  + lower * np.cos(2 * np.pi * (CARRIER - F_REF) * t + 1.0)
                  + upper * np.cos(2 * np.pi * (CARRIER + F_REF) * t - 0.5))


def spur(t, v):
    return spectrum.sideband_dbc(spectrum.lines(t, v, START, STOP, SPACING, 16), F_REF)


# KNOWN ANSWERS

def test_phase_modulation_sidebands():
    t = time_axis()
    lower, upper = spur(t, phase_modulated(0.02, t))
    # J1(0.02) / J0(0.02) is -40.00 dB
    assert lower == pytest.approx(-40.0, abs=0.05)
    assert upper == pytest.approx(-40.0, abs=0.05)


def test_twice_the_modulation_is_six_db():
    t = time_axis()
    small = spur(t, phase_modulated(0.01, t))[1]
    large = spur(t, phase_modulated(0.02, t))[1]
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_amplitude_modulation_sidebands():
    t = time_axis()
    lower, upper = spur(t, amplitude_modulated(0.04, t))
    assert lower == pytest.approx(20 * np.log10(0.02), abs=0.05)
    assert upper == pytest.approx(20 * np.log10(0.02), abs=0.05)


def test_carrier_found_off_the_grid():
    t = time_axis()
    found = spectrum.lines(t, phase_modulated(0.02, t), START, STOP, SPACING, 16)
    assert found.carrier_hz == pytest.approx(CARRIER, abs=2e3)
    assert found.carrier == pytest.approx(0.6, rel=1e-3)


def test_fractional_line_kept_apart_from_the_reference_spur():
    t = time_axis()
    v = phase_modulated(0.05, t, offset=SPACING) + 0.6 * 0.01 * np.cos(2 * np.pi * (CARRIER + F_REF) * t)
    found = spectrum.lines(t, v, START, STOP, SPACING, 16)
    assert found.dbc(1) == pytest.approx(20 * np.log10(0.025), abs=0.1)
    assert found.dbc(8) == pytest.approx(-40.0, abs=0.2)


def test_harmonics_do_not_leak_into_the_sidebands():
    t = time_axis(step=1e-12)
    v = phase_modulated(0.002, t) + 0.2 * np.cos(2 * np.pi * 3 * CARRIER * t)
    assert spur(t, v)[1] == pytest.approx(-60.0, abs=0.2)


def test_drifting_carrier_keeps_its_sidebands():
    t = time_axis()
    drift = 1.5e13  # 1.2 MHz over the window, as after start-up
    sweep = np.pi * drift * (t - 50e-9) ** 2
    v = 0.6 * np.cos(2 * np.pi * CARRIER * t + sweep + 0.001 * np.sin(2 * np.pi * F_REF * t))
    found = spectrum.lines(t, v, START, STOP, SPACING, 16)
    assert found.drift == pytest.approx(drift, rel=0.01)
    assert found.carrier_hz == pytest.approx(CARRIER, abs=5e3)
    assert spectrum.sideband_dbc(found, F_REF)[0] == pytest.approx(-66.0, abs=0.3)
    assert found.dbc(1) < -90


# LARGER SIDEBAND, BOTH ORDERS

def test_upper_sideband_larger():
    t = time_axis()
    lower, upper = spur(t, two_sidebands(0.003, 0.01, t))
    assert upper == pytest.approx(-40.0, abs=0.05)
    assert lower == pytest.approx(20 * np.log10(0.003), abs=0.05)
    assert max(lower, upper) == upper


def test_lower_sideband_larger():
    t = time_axis()
    lower, upper = spur(t, two_sidebands(0.01, 0.003, t))
    assert lower == pytest.approx(-40.0, abs=0.05)
    assert max(lower, upper) == lower


# SHORT OR GARBLED INPUT

def test_waveform_shorter_than_window_fails():
    t = time_axis(stop=60e-9)
    with pytest.raises(spectrum.SpectrumError):
        spur(t, phase_modulated(0.02, t))


def test_window_of_partial_period_fails():
    t = time_axis()
    with pytest.raises(spectrum.SpectrumError):
        spectrum.lines(t, phase_modulated(0.02, t), START, STOP - 3e-9, SPACING, 16)


def test_nan_fails():
    t = time_axis()
    v = phase_modulated(0.02, t)
    v[5000] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spur(t, v)


def test_time_going_back_fails():
    t = time_axis()
    v = phase_modulated(0.02, t)
    t[1000], t[1001] = t[1001], t[1000]
    with pytest.raises(spectrum.SpectrumError):
        spur(t, v)


def test_flat_output_fails():
    t = time_axis()
    with pytest.raises(spectrum.SpectrumError):
        spur(t, np.full_like(t, 1.8))


def test_offset_off_the_grid_fails():
    t = time_axis()
    found = spectrum.lines(t, phase_modulated(0.02, t), START, STOP, SPACING, 16)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sideband_dbc(found, 1.3 * F_REF)


def test_short_wrdata_case_fails():
    data = spice.read_wrdata(CASES / "spur_short.txt")
    with pytest.raises(spectrum.SpectrumError):
        spur(data["time"], data["v(outp)"] - data["v(outn)"])


def test_garbled_wrdata_case_fails():
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(CASES / "spur_garbled.txt")


# FINE CODE SEQUENCE

def test_sigma_delta_known_sequence():
    assert codes.sigma_delta(32.375, 8) == [32, 32, 33, 32, 32, 33, 32, 33]


def test_sigma_delta_mean_is_the_input():
    for fraction in range(1, 8):
        sequence = codes.sigma_delta(20 + fraction / 8, 16)
        assert np.mean(sequence) == pytest.approx(20 + fraction / 8)


def test_lock_sequence_repeats_and_moves():
    sequence = codes.lock_sequence(41.02)
    assert sequence == codes.sigma_delta(41.125, 8)
    assert codes.sigma_delta(41.125, 16) == sequence * 2
    assert codes.lock_sequence(41.98) == codes.sigma_delta(41.875, 8)


def test_sigma_delta_drops_carry_at_top():
    assert max(codes.sigma_delta(63.5, 8, top=63)) == 63


@pytest.mark.parametrize("bad", [np.nan, -0.5, 64.5])
def test_sequence_outside_range_fails(bad):
    with pytest.raises(ValueError):
        codes.lock_sequence(bad)

import numpy as np
import pytest

from yelka import wave


def sine(freq, stop=20e-9, step=1e-12, amp=0.6, offset=0.0):
    t = np.arange(0, stop, step)
    return t, offset + amp * np.sin(2 * np.pi * freq * t)


def test_frequency_known_answer():
    t, v = sine(3.1e9)
    assert wave.frequency(t, v, 0.0) == pytest.approx(3.1e9, rel=1e-5)


def test_frequency_not_halved_by_edge_choice():
    t, v = sine(3.2e9)
    rise = wave.frequency(t, v, 0.0, "rise")
    fall = wave.frequency(t, v, 0.0, "fall")
    assert rise == pytest.approx(fall, rel=1e-4)
    assert rise == pytest.approx(3.2e9, rel=1e-5)


def test_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t > 1e-9) & (t < 3e-9), 1.8, 0.0)
    assert wave.crossings(t, v, 0.9, "rise")[0] == pytest.approx(1e-9, abs=2e-12)
    assert wave.crossings(t, v, 0.9, "fall")[0] == pytest.approx(3e-9, abs=2e-12)


def test_differential_frequency_and_sign():
    t, vp = sine(3.0e9, offset=1.8)
    _, vn = sine(3.0e9, amp=-0.6, offset=1.8)
    assert wave.differential_frequency(t, vp, vn) == pytest.approx(3.0e9, rel=1e-5)
    first_p = wave.crossings(t, vp - vn, 0.0, "rise")[0]
    first_n = wave.crossings(t, vn - vp, 0.0, "rise")[0]
    assert first_p < first_n


def test_amplitude():
    t, v = sine(1e9, amp=0.45, offset=1.8)
    assert wave.amplitude(t, v) == pytest.approx(0.45, rel=1e-3)


def test_counts_between():
    fast = np.arange(0, 100e-9, 1 / 3.2e9)
    slow = np.arange(0.05e-9, 100e-9, 10e-9)
    counts = wave.counts_between(fast, slow)
    assert set(counts.tolist()) == {32}


@pytest.mark.parametrize("t,v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_garbled_input_fails(t, v):
    with pytest.raises(wave.MeasurementError):
        wave.crossings(t, v, 0.5)


def test_too_few_edges_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(wave.MeasurementError):
        wave.frequency(t, np.zeros_like(t), 0.5)

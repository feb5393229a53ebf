import numpy as np
import pytest

from yelka import gate, wave

VDD = 1.8


def shut_wave(t, fall_at):
    return np.where(t < fall_at, VDD, np.where(t < fall_at + 10e-9, VDD * (1 - (t - fall_at) / 10e-9), 0.0))


def run_data(open_at=5e-6, drop=20e-3, stop=30e-6):
    t = np.linspace(0, stop, 30001)
    vbias = np.full_like(t, 1.1)
    after = np.clip(t - open_at, 0, None)
    vtg = vbias - drop * (after / 3e-6) * np.exp(1 - after / 3e-6)  # peak of drop at 3 us past the opening
    return {"time": t, "v(vbias)": vbias, "v(xcore.vtg)": vtg, "v(xcore.shut)": shut_wave(t, open_at),
            "v(en)": np.where(t < gate.ENABLE, 0.0, VDD)}


# OPENING

def test_opening_at_the_falling_edge():
    t = np.linspace(0, 10e-6, 10001)
    assert gate.opening(t, shut_wave(t, 4e-6), VDD, 1e-6) == pytest.approx(4e-6 + 5e-9, abs=1e-9)


def test_opening_ignores_a_rising_edge_and_a_fall_before_the_enable():
    t = np.linspace(0, 10e-6, 10001)
    shut = np.where((t > 0.5e-6) & (t < 0.8e-6), 0.0, VDD)  # falls before the enable, rises again
    shut = np.where(t > 6e-6, 0.0, shut)
    assert gate.opening(t, shut, VDD, 1e-6) == pytest.approx(6e-6, abs=2e-8)


def test_opening_never_is_an_error():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(wave.MeasurementError):
        gate.opening(t, np.full_like(t, VDD), VDD, 1e-6)


# DEPARTURE

def test_departure_of_a_known_drop():
    data = run_data(drop=20e-3)
    worst, when = gate.departure(data["time"], data["v(vbias)"], data["v(xcore.vtg)"], 3e-6, 30e-6)
    assert worst == pytest.approx(20e-3, rel=1e-3)
    assert when == pytest.approx(8e-6, abs=5e-9)


def test_departure_takes_the_larger_of_a_drop_and_a_rise_in_either_order():
    t = np.linspace(0, 10e-6, 10001)
    vbias = np.full_like(t, 1.0)
    bump = lambda centre, size: size * np.exp(-((t - centre) / 0.2e-6) ** 2)  # noqa: E731
    first = vbias - bump(3e-6, 5e-3) + bump(7e-6, 2e-3)
    second = vbias + bump(3e-6, 2e-3) - bump(7e-6, 5e-3)
    assert gate.departure(t, vbias, first, 0, 10e-6) == pytest.approx((5e-3, 3e-6), rel=1e-3)
    assert gate.departure(t, vbias, second, 0, 10e-6) == pytest.approx((5e-3, 7e-6), rel=1e-3)
    rise = vbias + bump(3e-6, 6e-3) - bump(7e-6, 4e-3)
    assert gate.departure(t, vbias, rise, 0, 10e-6) == pytest.approx((6e-3, 3e-6), rel=1e-3)


# WHOLE RUN

def test_measure_gives_hold_and_departure():
    hold, worst, when = gate.measure(run_data(open_at=5e-6, drop=10e-3), VDD, 30e-6)
    assert hold == pytest.approx(4e-6 + 5e-9, abs=1e-9)
    assert worst == pytest.approx(10e-3, rel=1e-3)
    assert when == pytest.approx(7e-6, abs=5e-9)


def test_measure_fails_when_the_run_ends_too_soon_after_the_opening():
    with pytest.raises(wave.MeasurementError):
        gate.measure(run_data(open_at=20e-6, stop=30e-6), VDD, 30e-6)


def test_measure_fails_on_a_missing_vector():
    data = run_data()
    del data["v(xcore.vtg)"]
    with pytest.raises(wave.MeasurementError):
        gate.measure(data, VDD, 30e-6)


def test_measure_fails_on_too_few_points():
    data = {name: values[::5000] for name, values in run_data().items()}
    with pytest.raises(wave.MeasurementError):
        gate.measure(data, VDD, 30e-6)

import math
import pathlib

import numpy as np
import pytest

from model import plant, settling
from model.measure import MeasurementError
from yelka import spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ENABLE = 1e-6


# HZ PER VOLT

def test_hz_per_volt_known_answer_and_sign():
    # 30 mV under vbias makes the DCO 8.4 MHz faster
    assert settling.hz_per_volt(3.2e9, 3.2084e9, -0.03) == pytest.approx(-2.8e8, rel=1e-9)
    assert settling.hz_per_volt(3.2e9, 3.2084e9, -0.06) == pytest.approx(-1.4e8, rel=1e-9)


def test_hz_per_volt_swapped_runs_turn_the_sign():
    assert settling.hz_per_volt(3.2084e9, 3.2e9, -0.03) == pytest.approx(2.8e8, rel=1e-9)


@pytest.mark.parametrize("free, held, gap", [
    (3.2e9, 3.21e9, 0.0), (3.2e9, float("nan"), -0.03), (-3.2e9, 3.21e9, -0.03), ("fast", 3.21e9, -0.03),
    (None, 3.21e9, -0.03)])
def test_hz_per_volt_refuses_garbled_readings(free, held, gap):
    with pytest.raises(MeasurementError):
        settling.hz_per_volt(free, held, gap)


# GATE WAVEFORM

def test_gate_gap_starts_at_the_enable_with_its_known_values():
    t, gap = settling.gate_gap(spice.read_wrdata(CASES / "gate_wave_known.txt"), ENABLE)
    assert t[0] == pytest.approx(0.0, abs=1e-12)
    assert t[-1] == pytest.approx(60e-6, rel=1e-9)
    assert gap[0] == pytest.approx(-0.02, rel=1e-9)
    assert np.interp(50e-6, t, gap) == pytest.approx(-0.02 * math.exp(-0.5), rel=1e-4)


def test_gate_gap_drops_a_repeated_breakpoint():
    t = np.array([0.0, 1e-6, 2e-6, 2e-6, 3e-6] + list(np.linspace(4e-6, 20e-6, 10)))
    data = {"time": t + ENABLE, "v(vbias)": np.full(t.size, 1.1), "v(xcore.vtg)": np.full(t.size, 1.09)}
    times, gap = settling.gate_gap(data, ENABLE)
    assert np.all(np.diff(times) > 0)
    assert times.size == t.size - 1
    assert gap == pytest.approx(np.full(times.size, -0.01))


def test_gate_gap_without_vtg_fails():
    with pytest.raises(MeasurementError):
        settling.gate_gap(spice.read_wrdata(CASES / "gate_wave_no_vtg.txt"), ENABLE)


def test_garbled_gate_file_fails():
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(CASES / "gate_wave_garbled.txt")


def test_gate_gap_with_too_few_points_after_the_enable_fails():
    data = spice.read_wrdata(CASES / "gate_wave_known.txt")
    with pytest.raises(MeasurementError):
        settling.gate_gap(data, 60.5e-6)


# DECAY FIT

def test_decay_fit_known_answer():
    t = np.linspace(0, 60e-6, 601)
    end, tau = settling.decay_fit(t, -0.02 * np.exp(-t / 100e-6))
    assert tau == pytest.approx(100e-6, rel=1e-6)
    assert end == pytest.approx(-0.02 * math.exp(-0.6), rel=1e-6)


def test_decay_fit_reads_only_the_last_part():
    # a fast 3 us mode that has died out before the last 20 us, under the slow one
    t = np.linspace(0, 60e-6, 601)
    values = 0.03 * np.exp(-t / 50e-6) - 0.03 * np.exp(-t / 3e-6)
    end, tau = settling.decay_fit(t, values)
    assert tau == pytest.approx(50e-6, rel=1e-3)
    assert end == pytest.approx(0.03 * math.exp(-1.2), rel=1e-3)


@pytest.mark.parametrize("values", [
    lambda t: -0.02 * np.exp(t / 100e-6),             # grows
    lambda t: 1e-3 * np.cos(t / 5e-6),                # crosses zero
    lambda t: np.zeros_like(t),                       # nothing left
    lambda t: np.where(t > 50e-6, np.nan, 1e-3),      # garbled
])
def test_decay_fit_refuses_what_does_not_decay(values):
    t = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasurementError):
        settling.decay_fit(t, values(t))


def test_decay_fit_refuses_a_short_or_uneven_waveform():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        settling.decay_fit(t, np.exp(-t / 1e-4))
    t = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasurementError):
        settling.decay_fit(t, np.exp(-t / 1e-4)[:-1])
    with pytest.raises(MeasurementError):
        settling.decay_fit(t[::-1], np.exp(-t / 1e-4))


# MOVEMENT

def movement():
    return plant.Movement([0.0, 10e-6, 20e-6], [0.0, 8e6, 4e6], 4e6, 100e-6)


def test_movement_interpolates_and_decays_past_its_end():
    move = movement()
    assert move(5e-6) == pytest.approx(4e6)
    assert move(15e-6) == pytest.approx(6e6)
    assert move(20e-6) == pytest.approx(4e6)
    assert move(120e-6) == pytest.approx(4e6 / math.e)
    assert move(-1e-6) == pytest.approx(0.0)


def test_movement_round_trip_through_a_job():
    move = plant.Movement.from_dict(movement().to_dict())
    assert [move(t) for t in (3e-6, 17e-6, 50e-6)] == pytest.approx([movement()(t) for t in (3e-6, 17e-6, 50e-6)])


@pytest.mark.parametrize("data", [
    {"times": [0.0, 1e-6], "offsets": [0.0], "end": 0.0, "tau": 1e-4},
    {"times": [0.0, 0.0], "offsets": [0.0, 1.0], "end": 0.0, "tau": 1e-4},
    {"times": [0.0, 1e-6], "offsets": [0.0, 1.0], "end": 0.0, "tau": -1e-4},
    {"times": [0.0, 1e-6], "offsets": [0.0, float("inf")], "end": 0.0, "tau": 1e-4},
    {"times": [0.0, 1e-6], "offsets": [0.0, 1.0], "end": 0.0},
    {"times": None, "offsets": [0.0, 1.0], "end": 0.0, "tau": 1e-4},
])
def test_garbled_movement_fails(data):
    with pytest.raises(plant.PlantError):
        plant.Movement.from_dict(data)


def test_plant_adds_the_movement_at_the_cycle_start():
    centres = 1 / np.sqrt(np.linspace(1 / 3.4227e9 ** 2, 1 / 2.8244e9 ** 2, 32))
    table = plant.BandTable(centres, 458.46e3, 0.0, 16)
    tdc = plant.Tdc((np.arange(17) - 8) * 9.6e-12, 1.2e-12)
    still = plant.Plant(table, tdc, 0.45e-9)
    moving = plant.Plant(table, tdc, 0.45e-9, movement=plant.Movement([0.0, 1e-6], [2e6, 2e6], 2e6, 1e-4))
    codes = plant.Codes(band=16, fine=32, p=16, s=0)
    for loop in (still, moving):
        loop.cycle(codes)
        loop.cycle(codes)
    # 2 MHz faster adds 0.02 DCO cycles in each reference period
    assert moving.phase - still.phase == pytest.approx(0.04, rel=1e-9)


# FIGURES

@pytest.mark.parametrize("values, expected", [([-5.0, 3.0], -5.0), ([3.0, -5.0], -5.0), ([5.0, -3.0], 5.0),
                                              ([-3.0, 5.0], 5.0)])
def test_largest_keeps_the_sign_in_either_order(values, expected):
    assert settling.largest(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_largest_of_nothing_fails(values):
    with pytest.raises(MeasurementError):
        settling.largest(values)


@pytest.mark.parametrize("flags, expected", [
    ([0, 0, 1, 1, 0, 1, 1, 0, 0, 1], (2, 2)),
    ([0, 0, 0, 1, 1, 1], (3, 0)),
    ([1, 1, 1], (0, 0)),
    ([0, 1, 1, 0], (1, 1)),
    ([0, 0, 0], (None, 0)),
])
def test_lock_drops_counts_falls_after_the_first_lock(flags, expected):
    assert settling.lock_drops(np.array(flags)) == expected


@pytest.mark.parametrize("flags", [[], [0, 2, 1], [[0, 1], [1, 1]]])
def test_garbled_lock_flags_fail(flags):
    with pytest.raises(MeasurementError):
        settling.lock_drops(flags)


# BENCH FIGURES

def model_bench():
    import importlib.util

    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("test_bench_model", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def settling_found(gain=-3e8):
    t = np.linspace(0, 59e-6, 591)
    gaps = -0.03 * np.exp(-t / 100e-6)
    movement = plant.Movement(t, gain * gaps, gain * gaps[-1], 100e-6)
    return {"hold": 0.6e-6, "error": 0.03, "tau": 100e-6, "end": gaps[-1], "stop": t[-1],
            "gains": {31: gain, 32: gain}, "movements": {31: movement, 32: movement}}


def moving_result(flags):
    flags = np.array(flags, dtype=int)
    return {"locked": flags, "bands": np.full(flags.size, 14), "fine": np.full(flags.size, 30),
            "cal_fail": np.zeros(flags.size, dtype=int), "cpu_s": 1.0}


def test_gate_figures_sum_the_drops_of_both_ratios():
    bench = model_bench()
    figures, problems, notes = [], [], []
    results = {31: moving_result([0, 1, 1, 0, 1]), 32: moving_result([0, 0, 1, 0, 1, 0, 1])}
    assert bench.gate_figures(settling_found(), results, figures, problems, notes)
    found = dict(figures)
    assert found["gate_lock_drops"] == 3
    assert found["gate_lock_drops_n31"] == 1 and found["gate_lock_drops_n32"] == 2
    assert found["gate_lock_us_n32"] == pytest.approx(0.02)
    assert found["gate_shift_mhz"] == pytest.approx(9.0, rel=1e-6)  # 30 mV at -300 kHz/mV, faster


def test_gate_figures_without_a_lock_give_no_drop_count():
    bench = model_bench()
    figures, problems, notes = [], [], []
    results = {31: moving_result([0, 1, 1, 1]), 32: moving_result([0, 0, 0, 0])}
    assert not bench.gate_figures(settling_found(), results, figures, problems, notes)
    assert "gate_lock_drops" not in dict(figures)
    assert problems


def test_gate_figures_with_a_failed_or_missing_run_give_no_drop_count():
    bench = model_bench()
    for results in ({31: moving_result([0, 1])}, {31: moving_result([0, 1]), 32: {"failed": "no lock"}}):
        figures, problems, notes = [], [], []
        assert not bench.gate_figures(settling_found(), results, figures, problems, notes)
        assert "gate_lock_drops" not in dict(figures)

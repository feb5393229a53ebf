import dataclasses
import pathlib
import re

import numpy as np
import pytest

from model import agreement, cosim, measure, plant
from model import loop as model
from model import step


def hand_loop(**changes):
    # K = 500 kHz x 10 ns / (3.2 GHz x 12.5 ps) = 0.125 steps per LSB per cycle
    loop = model.Loop(n=32, f_ref=100e6, kdco=500e3, tdc_step=12.5e-12, kp=0.2, ki=0.002)
    return dataclasses.replace(loop, **changes)


# LINEAR LOOP

def test_normalised_gain_known_answer():
    assert hand_loop().normalised_gain == pytest.approx(0.125)


def test_poles_of_hand_loop():
    # z (z - 1)^2 + 0.25 (0.202 z - 0.2) = 0
    loop = hand_loop()
    expected = np.roots([1.0, -2.0, 1.0 + 0.25 * 0.202, -0.25 * 0.2])
    assert np.sort_complex(model.poles(loop)) == pytest.approx(np.sort_complex(expected))
    assert model.stable(loop)


def test_poles_with_a_later_integral_path():
    # proportional latency 2, integral 3: z^2 (z - 1)^2 + 0.25 (0.2 (z - 1) + 0.002) = 0
    loop = hand_loop(latency=2, integral_latency=3)
    expected = np.roots([1.0, -2.0, 1.0, 0.25 * 0.2, 0.25 * (0.002 - 0.2)])
    assert np.sort_complex(model.poles(loop)) == pytest.approx(np.sort_complex(expected))
    assert np.abs(1.0 + model.open_loop(loop, model.poles(loop))).max() < 1e-9


def test_latencies_are_not_interchangeable():
    late = model.poles(hand_loop(latency=2, integral_latency=3))
    swapped = model.poles(hand_loop(latency=3, integral_latency=2))
    assert late.size == 4 and swapped.size == 5
    assert np.abs(1.0 + model.open_loop(hand_loop(latency=3, integral_latency=2), swapped)).max() < 1e-9


def test_integral_latency_follows_the_proportional_one_unless_given():
    same = hand_loop(latency=2, integral_latency=2)
    assert hand_loop(latency=2).integral_delay == 2
    assert np.sort_complex(model.poles(hand_loop(latency=2))) == pytest.approx(np.sort_complex(model.poles(same)))
    with pytest.raises(ValueError):
        hand_loop(integral_latency=-1)


def test_third_integral_cycle_costs_little():
    early = model.design(32, 100e6, 500e3, 11e-12, latency=2)
    late = model.design(32, 100e6, 500e3, 11e-12, latency=2, integral_latency=3)
    assert model.bandwidth(late) == pytest.approx(1.1e6, rel=1e-4)
    assert 1.0 < late.kp / early.kp < 1.03
    assert 1.0 < late.ki / early.ki < 1.05
    moved = dataclasses.replace(early, integral_latency=3)
    assert 0.98 < model.bandwidth(moved) / 1.1e6 < 1.0
    assert 0.0 < model.peaking_db(moved) - model.peaking_db(early) < 0.1


def test_excess_gain_is_unstable():
    assert not model.stable(hand_loop(kp=20.0))


def test_dc_gain_is_one_and_high_frequencies_fall():
    loop = hand_loop()
    assert abs(model.closed_loop(loop, 1e3)) == pytest.approx(1.0, abs=1e-3)
    assert abs(model.closed_loop(loop, 20e6)) < 0.2


def test_bandwidth_against_continuous_loop():
    # alpha = 2 K Kp = 0.05 and beta = 2 K Ki = 5e-4 give wn = 2.236 Mrad/s, zeta = 1.118,
    # so the continuous -3 dB point is 0.951 MHz. Each cycle of latency adds about 6%.
    loop = hand_loop()
    assert model.bandwidth(hand_loop(latency=0)) == pytest.approx(0.951e6, rel=0.04)
    assert model.bandwidth(loop) == pytest.approx(1.03e6, rel=0.02)
    assert model.bandwidth(hand_loop(latency=2)) > model.bandwidth(loop)
    doubled = model.bandwidth(hand_loop(gain=2.0))
    assert 1.7 < doubled / model.bandwidth(loop) < 2.3


def test_peaking_rises_as_damping_falls():
    assert model.peaking_db(hand_loop(ki=0.01)) > model.peaking_db(hand_loop()) + 0.5


def test_design_meets_bandwidth():
    loop = model.design(32, 100e6, 480e3, 11e-12)
    assert model.bandwidth(loop) == pytest.approx(1.1e6, rel=1e-4)
    assert 0.6 < model.peaking_db(loop) < 1.0
    alpha, beta = 2 * loop.normalised_gain * loop.kp, 2 * loop.normalised_gain * loop.ki
    assert alpha / (2 * np.sqrt(beta)) == pytest.approx(1.3)


def test_design_scales_with_oscillator_gain():
    slow = model.design(32, 100e6, 400e3, 11e-12)
    fast = model.design(32, 100e6, 800e3, 11e-12)
    assert slow.kp / fast.kp == pytest.approx(2.0, rel=1e-3)
    assert slow.ki / fast.ki == pytest.approx(2.0, rel=1e-3)


def test_quantised_gains():
    loop = model.quantise(hand_loop(kp=0.17, ki=0.002))
    assert loop.kp * 65536 == 11141 and loop.ki * 65536 == 131


# STEP RESPONSE

def linear_dco(centre, kdco, f0=3.2e9):
    return lambda code: f0 + kdco * (centre - code)


def test_tdc_reading_is_mid_riser():
    thresholds = step.ideal_thresholds(10e-12)
    assert step.read_tdc(1e-12, thresholds) == 1
    assert step.read_tdc(-1e-12, thresholds) == -1
    assert step.read_tdc(25e-12, thresholds) == 5
    assert step.read_tdc(-1e-9, thresholds) == -17
    assert step.read_tdc(1e-9, thresholds) == 17


def test_step_settles_and_corrects_the_right_way():
    loop = model.quantise(model.design(32, 100e6, 500e3, 11e-12))
    trace = step.run(loop, linear_dco(32.25, 500e3), 32.25, 5.5e-12 * 11, 300)
    assert trace.error[0] == 11
    assert trace.code[5] > 32
    assert np.all(np.abs(trace.error[-100:]) <= 1)
    assert abs(trace.offset[-100:].mean()) < 11e-12


def test_step_first_cycles_by_hand():
    # a zero-width step puts every threshold at 0, so e is +-17 and y moves by G (Ki + Kp) 17
    loop = hand_loop(kp=0.125, ki=0.0625, tdc_step=1e-12)
    trace = step.run(loop, linear_dco(32.0, 0.0), 32.0, 5e-12, 3, thresholds=np.zeros(17))
    assert list(trace.error) == [17, 17, 17]
    assert trace.filtered[0] == pytest.approx(32.0 + 17 * 0.1875)
    assert trace.filtered[1] == pytest.approx(32.0 + 17 * (0.125 + 2 * 0.0625))
    assert list(trace.code) == [32, 35, 36]


def test_step_integral_path_one_cycle_later():
    # KP = 0, so y is the accumulator, which reaches it one step late
    loop = hand_loop(kp=0.0, ki=0.0625, tdc_step=1e-12, latency=1, integral_latency=2)
    trace = step.run(loop, linear_dco(32.0, 0.0), 32.0, 5e-12, 3, thresholds=np.zeros(17))
    assert trace.filtered[0] == pytest.approx(32.0)
    assert trace.filtered[1] == pytest.approx(32.0 + 17 * 0.0625)
    assert trace.filtered[2] == pytest.approx(32.0 + 34 * 0.0625)
    with pytest.raises(ValueError):
        step.run(hand_loop(latency=2, integral_latency=1), linear_dco(32.0, 0.0), 32.0, 5e-12, 3)


def test_slow_dco_pulls_the_code_down():
    loop = model.quantise(model.design(32, 100e6, 500e3, 11e-12))
    trace = step.run(loop, linear_dco(28.0, 500e3), 32.0, -4e-12 * 11, 400)
    assert trace.error[0] < 0
    assert abs(trace.filtered[-64:].mean() - 28.0) < 0.5


# AGREEMENT ON A PHASE STEP

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_identical_step_responses_agree_exactly():
    e = [13, 9, 5, 3, 1, -1, 1, -1]
    assert agreement.model_error_pct(e, e) == 0.0


def test_response_scaled_by_two_known_answer():
    # the scaled record settles a cycle later, so the window is 4 cycles:
    # rms of (8, 4, 2, 1) over the initial 8
    transistor = np.array([8, 4, 2, 1, 0, 0, 0, 0])
    figure = agreement.model_error_pct(2 * transistor, transistor)
    assert figure == pytest.approx(100 * np.sqrt(85 / 4) / 8)


def test_response_of_the_wrong_sign_is_far_off():
    transistor = np.array([8, 4, 2, 1, 0, 0, 0, 0])
    assert agreement.model_error_pct(-transistor, transistor) == pytest.approx(100 * np.sqrt(336 / 3) / 8)


def test_window_ends_at_the_later_settling_in_either_order():
    early = [9, 5, 3, 1, -1, 1, -1, 1]
    late = [9, 9, 5, 3, 1, -1, 1, -1]
    expected = 100 * np.sqrt(24 / 4) / 9
    assert agreement.model_error_pct(late, early) == pytest.approx(expected)
    assert agreement.model_error_pct(early, late) == pytest.approx(expected)


def test_garbled_records_fail():
    good = [9, 5, 3, 1, -1, 1]
    for model, transistor in [
        ([9, 5, np.nan, 1, -1, 1], good),
        (good, [9]),
        ([[9, 5], [3, 1]], good),
        (good, [1, 5, 3, 1, -1, 1]),    # no step
        (good, [9, 5, 3, 1, -1, 3]),    # never settles
        ([9, 5], good),                 # model ends before the transistor run settles
    ]:
        with pytest.raises(agreement.AgreementError):
            agreement.model_error_pct(model, transistor)


def test_trace_file_gives_its_errors():
    e = agreement.read_errors(CASES / "model_trace_settled.txt")
    assert list(e[:4]) == [13, 11, 9, 7]
    assert agreement.model_error_pct(e, e) == 0.0
    assert agreement.model_error_pct(np.r_[e[:1], e[:-1]], e) > 5.0


def test_missing_or_garbled_trace_fails(tmp_path):
    for path in [tmp_path / "none.txt", CASES / "model_trace_garbled.txt", CASES / "model_trace_text.txt"]:
        with pytest.raises(agreement.AgreementError):
            agreement.read_errors(path)


def test_step_job_enables_the_filter_after_the_presets():
    centres = 1 / np.sqrt(np.linspace(1 / 3.42e9 ** 2, 1 / 2.82e9 ** 2, 32))
    table = plant.BandTable(centres, 460e3, 0.0, 16)
    tdc = plant.Tdc((np.arange(17) - 8) * 10e-12, 0.0)
    job = agreement.step_job(table, tdc, 0.45e-9, 16, 30.6, 0.125, 0.00128, 65e-12, 200)
    writes = dict(job["writes"])
    assert writes[cosim.PRESET_FINE] == round(30.6 * 65536) and job["code"] == 30
    assert writes[cosim.CTRL] & (cosim.ENABLE | cosim.TRACK) == 0
    assert writes[cosim.CTRL] & cosim.DITHER_OFF
    assert job["start"] == [(cosim.CTRL, cosim.control(32, track=True, dither=False))]


def square(edges, time, rise=20e-12, vdd=1.8):
    # a 1 ns pulse from each edge, with linear rise and fall
    level = np.zeros_like(time)
    for edge in edges:
        level = np.maximum(level, np.clip((time - edge) / rise + 0.5, 0, 1) * np.clip((edge + 1e-9 - time) / rise + 0.5, 0, 1))
    return level * vdd


def test_port_error_reads_the_compare_two_edges_before_the_first_line():
    time = np.arange(0, 60e-9, 2e-12)
    refs = 1e-9 + 10e-9 * np.arange(5)
    offsets = np.array([70e-12, 63e-12, 56e-12, 49e-12, 42e-12])   # t_ref - t_div
    ref, div = square(refs, time), square(refs - offsets, time)
    # the first line is logged 0.5 ns after the port edge 3, so it reads compare 1
    assert agreement.port_error(time, ref, div, 1.8, refs[3] + 0.5e-9) == pytest.approx(63e-12, abs=0.1e-12)
    assert agreement.port_error(time, ref, div, 1.8, refs[4] + 0.5e-9) == pytest.approx(56e-12, abs=0.1e-12)
    late = square(refs + offsets, time)
    assert agreement.port_error(time, ref, late, 1.8, refs[3] + 0.5e-9) == pytest.approx(-63e-12, abs=0.1e-12)


def test_port_error_fails_without_the_edges_it_needs():
    time = np.arange(0, 60e-9, 2e-12)
    refs = 1e-9 + 10e-9 * np.arange(5)
    ref = square(refs, time)
    with pytest.raises(agreement.AgreementError):
        agreement.port_error(time, ref, square(refs[2:] - 50e-12, time), 1.8, refs[3] + 0.5e-9)
    with pytest.raises(agreement.AgreementError):
        agreement.port_error(time, ref, square(refs - 50e-12, time), 1.8, refs[1] + 0.5e-9)
    with pytest.raises(agreement.AgreementError):
        agreement.port_error(time[:1], ref[:1], ref[:1], 1.8, refs[3])


def test_recorded_settling_trace_reads_whole():
    # settling run of the loop bench at tt: 261 logged cycles from e = 11, settled from cycle 197
    e = agreement.read_errors(CASES / "model_settle_trace_tt.txt")
    assert e.size == 261 and e[0] == 11
    assert agreement.settled_from(e) == 197
    assert agreement.model_error_pct(e, e) == 0.0


# DIVIDER RESTART FROM A MEASURED TABLE
def restart_plant(restart, delay=0.45e-9):
    centres = 1 / np.sqrt(np.linspace(1 / 3.4227e9 ** 2, 1 / 2.8244e9 ** 2, plant.BANDS))
    table = plant.BandTable(centres, 458.46e3, 0.0, 16)
    tdc = plant.Tdc((np.arange(plant.THRESHOLDS) - 8) * 9.6e-12, 1.2e-12)
    return plant.Plant(table, tdc, delay, restart=restart), table.frequency(16, plant.MID_CODE)


def released_edges(loop, n, cycles=4):
    p, s = divmod(n, 2)
    found = []
    for bit in [0, 0, 1] + [1] * cycles:
        _, new = loop.cycle(plant.Codes(band=16, fine=plant.MID_CODE, p=p, s=s, div_rst_n=bit))
        found += new
    return found


def test_plant_places_the_first_edge_the_measured_cycles_after_the_release():
    loop, frequency = restart_plant({31: 36.0, 32: 34.5})
    found = released_edges(loop, 32)
    release = 2 * plant.PERIOD
    assert found[0] == pytest.approx(release + 34.5 / frequency, abs=1e-15)
    assert found[1] - found[0] == pytest.approx(32 / frequency, rel=1e-9)


def test_plant_takes_the_restart_of_its_own_ratio():
    loop, frequency = restart_plant({31: 36.0, 32: 34.5})
    first = released_edges(loop, 31)[0]
    assert first == pytest.approx(2 * plant.PERIOD + 36.0 / frequency, abs=1e-15)
    swapped, _ = restart_plant({31: 34.5, 32: 36.0})
    assert released_edges(swapped, 31)[0] - first == pytest.approx(-1.5 / frequency, abs=1e-15)


def test_plant_restart_table_from_json_keys():
    loop, frequency = restart_plant({"32": "34.5"})
    assert released_edges(loop, 32)[0] == pytest.approx(2 * plant.PERIOD + 34.5 / frequency, abs=1e-15)


def test_plant_without_a_restart_for_its_ratio_fails():
    loop, _ = restart_plant({31: 36.0})
    with pytest.raises(plant.PlantError):
        released_edges(loop, 32)


@pytest.mark.parametrize("restart", [{}, {32: float("nan")}, {32: -3.0}, {32: "x"}, {"n": 35.0}, [35.0]])
def test_garbled_restart_table_fails(restart):
    with pytest.raises(plant.PlantError):
        restart_plant(restart)


# GAIN IN LOCK

def test_logic_error_takes_the_dither_out():
    words = [(1 << 9) - 1, (1 << 8) - 1, 0, (1 << 17) - 1]
    dithers = [0, 7, 3, 4]
    assert list(measure.logic_error(words, dithers)) == pytest.approx([1 + 7 / 8, -1 - 7 / 8, -17 + 1 / 8, 17 - 1 / 8])
    assert list(measure.logic_error(words, dithers, dithered=False)) == [1, -1, -17, 17]


def test_logic_error_refuses_garbled_words():
    with pytest.raises(measure.MeasurementError):
        measure.logic_error([0b101], [0])
    with pytest.raises(measure.MeasurementError):
        measure.logic_error([1, 3], [0])
    with pytest.raises(measure.MeasurementError):
        measure.logic_error([1], [8])
    with pytest.raises(measure.MeasurementError):
        measure.logic_error([], [])


def dithered_readings(ratio, count=40000, sigma=1e-12, step=10e-12, seed=5):
    """e and offsets of an ideal mid-riser TDC whose dither step is ratio / 8 of its step."""
    rng = np.random.default_rng(seed)
    tdc = plant.Tdc((np.arange(17) - 8) * step, ratio * step / 8)
    dithers = rng.integers(0, 8, count)
    # the lock sits where the mean e is zero, half the dither span below the middle threshold
    offsets = -3.5 * tdc.dither_step + sigma * rng.standard_normal(count)
    words = [tdc.read(x + d * tdc.dither_step) for x, d in zip(offsets, dithers)]
    return measure.logic_error(words, dithers), offsets, step


def test_error_slope_is_the_linear_gain_with_an_exact_dither():
    error, offsets, step = dithered_readings(1.0)
    assert abs(error.mean()) < 0.05
    assert measure.error_slope(error, offsets) * step / 2 == pytest.approx(1.0, abs=0.05)


def test_error_slope_follows_a_short_dither_step():
    # the eight copies of the middle threshold lie 0.8 of an eighth apart, so the gain is 1.25
    error, offsets, step = dithered_readings(0.8)
    assert measure.error_slope(error, offsets) * step / 2 == pytest.approx(1.25, abs=0.06)


def test_error_slope_known_line_and_sign():
    offsets = np.linspace(-2e-12, 2e-12, 101)
    assert measure.error_slope(3.0 - 2 * offsets / 10e-12, offsets) == pytest.approx(-2 / 10e-12)
    assert measure.error_slope(4 * offsets / 10e-12, offsets) == pytest.approx(4 / 10e-12)


def test_error_slope_refuses_missing_edges_and_flat_offsets():
    offsets = list(np.linspace(-2e-12, 2e-12, 20))
    with pytest.raises(measure.MeasurementError):
        measure.error_slope(np.ones(20), offsets[:-1] + [None])
    with pytest.raises(measure.MeasurementError):
        measure.error_slope(np.ones(20), [1e-12] * 20)
    with pytest.raises(measure.MeasurementError):
        measure.error_slope(np.ones(19), offsets)


# NOISE AFTER A LOCK

def noisy_plant(seed=4):
    table = plant.BandTable(np.linspace(3.5e9, 2.8e9, 32), 500e3, 0.0, 16)
    tdc = plant.Tdc((np.arange(17) - 8) * 10e-12, 1.25e-12)
    return plant.Plant(table, tdc, 0.45e-9, plant.Noise(), seed=seed, cycles=400)


def test_reseed_keeps_the_noise_before_and_changes_it_after():
    first, second = noisy_plant(), noisy_plant()
    codes = plant.Codes(band=16, fine=32, p=16, s=0)
    for _ in range(100):
        first.cycle(codes)
        second.cycle(codes)
    second.reseed(9)
    assert second.increments[:100] == first.increments[:100]
    assert second.conversion[:100] == first.conversion[:100]
    assert len(second.increments) == len(first.increments)
    assert second.increments[100:] != first.increments[100:]
    again = noisy_plant()
    for _ in range(100):
        again.cycle(codes)
    again.reseed(9)
    assert again.reference[100:] == second.reference[100:]


def test_reseed_needs_noise_and_cycles_left():
    quiet = plant.Plant(plant.BandTable(np.linspace(3.5e9, 2.8e9, 32), 500e3, 0.0, 16),
                        plant.Tdc((np.arange(17) - 8) * 10e-12, 1.25e-12), 0.45e-9)
    with pytest.raises(plant.PlantError):
        quiet.reseed(1)
    loud = noisy_plant()
    loud.k = 400
    with pytest.raises(plant.PlantError):
        loud.reseed(1)


def test_plant_records_the_offset_and_dither_of_each_compare():
    loop = plant.Plant(plant.BandTable(np.linspace(3.5e9, 2.8e9, 32), 500e3, 0.0, 16),
                       plant.Tdc((np.arange(17) - 8) * 10e-12, 1.25e-12), 0.45e-9)
    loop.cycle(plant.Codes(band=16, fine=32, p=16, s=0, dither=3))
    loop.cycle(plant.Codes(band=16, fine=32, p=16, s=0, dither=5, div_rst_n=0))
    assert loop.dithers == [3, 5]
    # the first divider edge leaves at reference edge 0 and arrives a divider delay later
    assert loop.offsets[0] == pytest.approx(-0.45e-9)
    assert loop.offsets[1] is None


def test_normalised_gain_in_lock_known_answer():
    # K = 500 kHz x 10 ns / (3.2 GHz x 12.5 ps) = 0.125, and G = 1.6 brings it to 0.2
    assert measure.normalised_in_lock(2 / 12.5e-12, 1.6, 500e3, 32) == pytest.approx(0.2)
    assert measure.normalised_in_lock(2 / 12.5e-12, 1.6, 500e3, 16) == pytest.approx(0.4)
    with pytest.raises(measure.MeasurementError):
        measure.normalised_in_lock(-2 / 12.5e-12, 1.6, 500e3, 32)


def two_pole_gains(frequencies, corner):
    s = 1j * np.asarray(frequencies) / corner
    return 1.0 / (1.0 + np.sqrt(2.0) * s + s * s)


def test_seed_spread_in_either_order():
    frequencies = np.array([0.25e6, 0.5e6, 0.8e6, 1.0e6, 1.25e6, 1.6e6, 2.0e6])
    slow, fast = two_pole_gains(frequencies, 1.0e6), 1.1 * two_pole_gains(frequencies, 1.1e6)
    spread, spread_db = measure.seed_spread(frequencies, [slow, fast])
    assert spread == pytest.approx(measure.seed_spread(frequencies, [fast, slow])[0])
    # Butterworth corners: 1.0 MHz, and 1.1 x 1.0917 MHz where 1.1 / sqrt(1 + x^4) is -3 dB
    assert spread == pytest.approx(0.201 / 1.100, abs=0.015)
    assert spread_db == pytest.approx(20 * np.log10(1.1), abs=0.05)
    assert measure.seed_spread(frequencies, [slow, slow]) == (0.0, 0.0)


def test_seed_spread_needs_two_readings_that_fall_3_db():
    frequencies = np.array([0.25e6, 0.5e6, 1.0e6])
    with pytest.raises(measure.MeasurementError):
        measure.seed_spread(frequencies, [two_pole_gains(frequencies, 1e6)])
    with pytest.raises(measure.MeasurementError):
        measure.seed_spread(frequencies, [two_pole_gains(frequencies, 1e6), two_pole_gains(frequencies, 5e6)])


def rtl_reset(name):
    text = (pathlib.Path(__file__).resolve().parent.parent / "rtl" / "pll_regs.sv").read_text()
    found = re.findall(r"localparam logic \[15:0\] %s\s*=\s*16'd(\d+);" % name, text)
    assert len(found) == 1, "no single %s in rtl/pll_regs.sv" % name
    return int(found[0])


def test_register_resets_are_the_loop_design():
    # G K = 0.2 (K_DESIGN) with the logic's latencies of 2 and 3 cycles, as the loop design note gives
    kdco = 0.2 * 32 * 100e6 * 10e-12 * 100e6
    loop = model.quantise(model.design(32, 100e6, kdco, 10e-12, latency=2, integral_latency=3))
    assert loop.normalised_gain == pytest.approx(0.2)
    assert (rtl_reset("KP_RESET"), rtl_reset("KI_RESET")) == (round(loop.kp * 65536), round(loop.ki * 65536))

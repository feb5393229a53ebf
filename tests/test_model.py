import dataclasses

import numpy as np
import pytest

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
    assert 0.9 < model.peaking_db(loop) < 1.5
    alpha, beta = 2 * loop.normalised_gain * loop.kp, 2 * loop.normalised_gain * loop.ki
    assert alpha / (2 * np.sqrt(beta)) == pytest.approx(1.1)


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


def test_slow_dco_pulls_the_code_down():
    loop = model.quantise(model.design(32, 100e6, 500e3, 11e-12))
    trace = step.run(loop, linear_dco(28.0, 500e3), 32.0, -4e-12 * 11, 400)
    assert trace.error[0] < 0
    assert abs(trace.filtered[-64:].mean() - 28.0) < 0.5

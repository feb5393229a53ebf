import pathlib

import numpy as np
import pytest

from yelka import tdc

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 10e-9


def ideal_levels(step=10e-12, offset=0.0):
    return (np.arange(tdc.BITS) - tdc.MIDDLE) * step + offset


def read(errors, levels):
    """Bits of an ideal converter with the given thresholds."""
    errors = np.asarray(errors, dtype=float)
    bits = (errors[:, None] > levels[None, :]).astype(int)
    bits[np.isnan(errors)] = 0
    return bits


def sweep(span=120e-12, pitch=1e-12):
    return np.arange(-span, span + pitch / 2, pitch)


def waveform(errors, levels, edge=30e-12):
    """Port waveforms of a converter that answers each ref edge after the falling edge."""
    start = 1e-9
    time = np.arange(0, start + len(errors) * PERIOD, 1e-12)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    q = np.zeros((tdc.BITS, time.size))
    bits = read(errors, levels)
    for i, error in enumerate(errors):
        t_ref = start + i * PERIOD
        ref += np.clip((time - t_ref) / edge + 0.5, 0, 1) - np.clip((time - t_ref - PERIOD / 2) / edge + 0.5, 0, 1)
        if not np.isnan(error):
            t_div = t_ref - error
            div += np.clip((time - t_div) / edge + 0.5, 0, 1) - np.clip((time - t_div - 1e-9) / edge + 0.5, 0, 1)
        window = (time >= t_ref + PERIOD / 2 + 0.3e-9) & (time < t_ref + PERIOD + PERIOD / 2 + 0.3e-9)
        q[:, window] = bits[i][:, None]
    data = {"time": time, "v(ref)": VDD * ref, "v(div)": VDD * div}
    data.update({"v(q%d)" % k: VDD * q[k] for k in range(tdc.BITS)})
    return data


# CONVERSIONS
def test_conversions_recover_error_and_code():
    levels = ideal_levels()
    errors = np.array([-35e-12, 2e-12, np.nan, 81e-12, 3e-9, -4e-9])
    found, bits = tdc.conversions(waveform(errors, levels), VDD, PERIOD)
    assert np.isnan(found[2]) and np.isnan(errors[2])
    keep = ~np.isnan(errors)
    assert found[keep] == pytest.approx(errors[keep], abs=0.2e-12)
    assert bits.sum(axis=1).tolist() == [5, 9, 0, 17, 17, 0]


def test_conversions_keep_the_sign_of_the_error():
    levels = ideal_levels()
    found, _ = tdc.conversions(waveform(np.array([50e-12, -50e-12]), levels), VDD, PERIOD)
    assert found[0] > 0 > found[1]


def test_conversions_reject_missing_bit():
    data = waveform(np.array([0.0, 10e-12]), ideal_levels())
    del data["v(q5)"]
    with pytest.raises(tdc.MeasurementError):
        tdc.conversions(data, VDD, PERIOD)


def test_conversions_reject_undecided_bit():
    data = waveform(np.array([0.0, 10e-12]), ideal_levels())
    data["v(q3)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(tdc.MeasurementError):
        tdc.conversions(data, VDD, PERIOD)


def test_conversions_reject_flat_ref():
    data = waveform(np.array([0.0, 10e-12]), ideal_levels())
    data["v(ref)"] = np.zeros_like(data["time"])
    with pytest.raises(tdc.MeasurementError):
        tdc.conversions(data, VDD, PERIOD)


# THRESHOLDS
def test_thresholds_known_answer():
    levels = ideal_levels(11e-12, 2.5e-12) + np.linspace(-1e-12, 1e-12, tdc.BITS) ** 2 * 1e12
    errors = sweep()
    found = tdc.thresholds(errors, read(errors, levels))
    assert found == pytest.approx(levels, abs=0.51e-12)


def test_thresholds_ignore_order_and_missing_edges():
    levels = ideal_levels()
    errors = sweep()
    errors = np.concatenate([errors[::-1], [np.nan]])
    found = tdc.thresholds(errors, read(errors, levels))
    assert found == pytest.approx(levels, abs=0.51e-12)


def test_thresholds_split_a_noisy_transition():
    levels = ideal_levels()
    errors = sweep()
    bits = read(errors, levels)
    flip = np.argmin(np.abs(errors - (levels[4] - 2e-12)))
    bits[flip, 4] = 1
    found = tdc.thresholds(errors, bits)
    assert found[4] == pytest.approx(levels[4], abs=2.6e-12)


def test_thresholds_outside_sweep_fail():
    levels = ideal_levels(20e-12)
    errors = sweep(100e-12)
    with pytest.raises(tdc.MeasurementError):
        tdc.thresholds(errors, read(errors, levels))


def test_thresholds_of_inverted_bits_fail():
    levels = ideal_levels()
    errors = sweep()
    with pytest.raises(tdc.MeasurementError):
        tdc.thresholds(errors, 1 - read(errors, levels))


# STEP AND OFFSET
def test_step_known_answer():
    mean, largest = tdc.step(ideal_levels(11e-12))
    assert mean == pytest.approx(11e-12)
    assert largest == pytest.approx(11e-12)


@pytest.mark.parametrize("wide", [2, 13])
def test_step_max_finds_the_wide_gap_anywhere(wide):
    levels = ideal_levels(10e-12)
    levels[wide:] += 7e-12
    _, largest = tdc.step(levels)
    assert largest == pytest.approx(17e-12)


def test_offset_sign():
    assert tdc.offset(ideal_levels(offset=3e-12)) == pytest.approx(3e-12)
    assert tdc.offset(ideal_levels(offset=-3e-12)) == pytest.approx(-3e-12)


def test_step_rejects_short_list():
    with pytest.raises(tdc.MeasurementError):
        tdc.step(ideal_levels()[:16])


# MISSING CODES
def test_no_missing_code_on_ideal_sweep():
    errors = sweep()
    assert tdc.missing_codes(errors, read(errors, ideal_levels())) == 0


def test_swapped_thresholds_count():
    levels = ideal_levels()
    levels[5], levels[6] = levels[6], levels[5]
    errors = sweep()
    assert tdc.missing_codes(errors, read(errors, levels)) > 0


def test_code_lost_between_coincident_thresholds():
    levels = ideal_levels()
    levels[10] = levels[11]
    errors = sweep()
    assert tdc.missing_codes(errors, read(errors, levels)) == 1


def test_missing_codes_need_both_ends():
    errors = sweep(60e-12)
    with pytest.raises(tdc.MeasurementError):
        tdc.missing_codes(errors, read(errors, ideal_levels()))


# SATURATION
def saturation_case():
    errors = np.array([-4.5e-9, -1e-9, -0.3e-9, 0.3e-9, 1e-9, 4.5e-9, np.nan])
    return errors, read(errors, ideal_levels())


def test_saturation_clean():
    errors, bits = saturation_case()
    assert tdc.saturation_errors(errors, bits, 0.25e-9) == 0


@pytest.mark.parametrize("row, code", [(0, 17), (5, 0), (6, 17), (3, 16)])
def test_saturation_wrong_end_code(row, code):
    errors, bits = saturation_case()
    bits[row] = (np.arange(tdc.BITS) < code).astype(int)
    assert tdc.saturation_errors(errors, bits, 0.25e-9) == 1


def test_saturation_swapped_sign():
    errors, bits = saturation_case()
    assert tdc.saturation_errors(-errors, bits, 0.25e-9) == 6


def test_saturation_needs_a_missing_edge():
    errors, bits = saturation_case()
    with pytest.raises(tdc.MeasurementError):
        tdc.saturation_errors(errors[:-1], bits[:-1], 0.25e-9)


# THRESHOLD FILES
def test_threshold_file_round_trip(tmp_path):
    levels = ideal_levels(10.5e-12, -1.25e-12)
    path = tmp_path / "thresholds.csv"
    tdc.write_thresholds(path, levels)
    assert tdc.read_thresholds(path) == pytest.approx(levels, abs=1e-15)


def test_threshold_file_known_case():
    levels = tdc.read_thresholds(CASES / "tdc_thresholds.csv")
    assert levels[0] == pytest.approx(-84.0e-12)
    assert levels[16] == pytest.approx(86.4e-12)
    assert tdc.step(levels)[0] == pytest.approx(10.65e-12)


@pytest.mark.parametrize("name", ["tdc_thresholds_short.csv", "tdc_thresholds_text.csv"])
def test_threshold_file_garbled(name):
    with pytest.raises(tdc.MeasurementError):
        tdc.read_thresholds(CASES / name)


# FROM A RUN
def test_thresholds_from_a_written_run(tmp_path):
    from yelka import spice

    levels = ideal_levels(12e-12, 1e-12)
    errors = np.arange(-110e-12, 111e-12, 5e-12)
    data = waveform(errors, levels)
    names = list(data)
    keep = slice(None, None, 5)
    rows = np.column_stack([data[name][keep] for name in names])
    np.savetxt(tmp_path / "wave.txt", rows, header=" ".join(names), comments="")
    run = spice.Run("tdc", "", 0.0, tmp_path)
    found = tdc.thresholds_from_run(run, VDD, PERIOD)
    assert found == pytest.approx(levels, abs=2.6e-12)
    assert tdc.step(found)[0] == pytest.approx(12e-12, abs=0.4e-12)


def test_thresholds_from_a_run_without_file(tmp_path):
    from yelka import spice

    run = spice.Run("tdc", "", 0.0, tmp_path)
    with pytest.raises(spice.SimulationError):
        tdc.thresholds_from_run(run, VDD, PERIOD)

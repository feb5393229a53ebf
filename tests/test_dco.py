import numpy as np
import pytest

from yelka import dco, spice, wave


# CODES

def test_band_and_fine_levels():
    levels = dco.code_levels(5, 3)
    assert [levels["c%d" % k] for k in range(5)] == [True, False, True, False, False]
    assert [levels["f%d" % i] for i in range(5)] == [True, True, True, False, False]
    assert sum(levels["f%d" % i] for i in range(64)) == 3


def test_every_line_on_is_fine_64():
    levels = dco.code_levels(31, 64)
    assert all(levels.values())
    assert not any(dco.code_levels(0, 0).values())


@pytest.mark.parametrize("band, fine", [(32, 0), (-1, 0), (0, 65), (0, -1), (1.5, 0), (0, True)])
def test_codes_out_of_range_fail(band, fine):
    with pytest.raises(dco.CodeError):
        dco.code_levels(band, fine)


def test_lines_that_move_together_share_a_driver():
    groups = dco.line_groups([(0, 0), (1, 63)])
    by_line = {line: (net, levels) for net, lines, levels in groups for line in lines}
    assert by_line["c0"][1] == [False, True]
    assert by_line["c1"][1] == [False, False]
    assert by_line["f0"][0] == by_line["f62"][0]
    assert by_line["f63"][0] == by_line["c1"][0]
    assert by_line["f0"][0] == by_line["c0"][0]
    assert len(groups) == 2


def test_pwl_edges_follow_the_code_times():
    text = dco.pwl([False, True, True, False], [0, 10e-9, 20e-9, 30e-9], 1.8)
    values = [float(word) for word in text[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    expected = [(0, 0), (10e-9, 0), (10e-9 + dco.CODE_EDGE, 1.8), (30e-9, 1.8), (30e-9 + dco.CODE_EDGE, 0)]
    assert np.allclose(points, expected, rtol=1e-6, atol=0)


# FREQUENCIES

def two_tones(first=3.2e9, second=3.1e9, switch=10e-9, stop=20e-9, step=2e-12):
    t = np.arange(0, stop, step)
    phase = np.where(t < switch, 2 * np.pi * first * t,
                     2 * np.pi * (first * switch + second * (t - switch)))
    return {"time": t, "v(outp)": 1.8 + 0.4 * np.sin(phase), "v(outn)": 1.8 - 0.4 * np.sin(phase)}


def test_frequencies_in_each_window():
    data = two_tones()
    result = dco.frequencies(data, [(2e-9, 10e-9), (12e-9, 20e-9)])
    assert result[0] == pytest.approx(3.2e9, rel=1e-5)
    assert result[1] == pytest.approx(3.1e9, rel=1e-5)


def test_frequencies_keep_the_window_order():
    data = two_tones(first=3.0e9, second=3.4e9)
    result = dco.frequencies(data, [(12e-9, 20e-9), (2e-9, 10e-9)])
    assert result[0] == pytest.approx(3.4e9, rel=1e-5)
    assert result[1] == pytest.approx(3.0e9, rel=1e-5)


def test_window_without_edges_fails():
    data = two_tones()
    with pytest.raises(wave.MeasurementError):
        dco.frequencies(data, [(2e-9, 2.5e-9)])


def test_missing_vector_fails():
    data = two_tones()
    del data["v(outn)"]
    with pytest.raises(KeyError):
        dco.frequencies(data, [(2e-9, 10e-9)])


def test_windows_need_settling_below_dwell():
    spans = dco.windows(2, 6e-9, lead=20e-9, settle=4e-9)
    assert np.allclose(spans, [(24e-9, 26e-9), (30e-9, 32e-9)], rtol=1e-9, atol=0)
    with pytest.raises(dco.CodeError):
        dco.windows(2, 4e-9, settle=4e-9)


# START-UP

def growing_tone(tau=30e-9, ramp_end=1e-6, stop=1.15e-6, step=97e-12, amplitude=0.9, before=0.0):
    """A 3.1 GHz tone sampled about three times a cycle, growing from ramp_end with time constant tau."""
    t = np.arange(0.9e-6, stop, step)
    rise = 1 - (1 - before / amplitude) * np.exp(-np.clip(t - ramp_end, 0, None) / tau)
    envelope = np.where(t < ramp_end, before, amplitude * rise)
    return t, envelope * np.sin(2 * np.pi * 3.1e9 * t)


def test_envelope_reads_the_peak_swing():
    t, v = growing_tone(tau=1e-10)
    centres, envelope = dco.swing_envelope(t, v, 1.02e-6, 1.15e-6)
    assert envelope == pytest.approx(0.9, rel=0.03)


def test_start_time_known_answer():
    # The swing of a first-order rise reaches 90% after tau ln 10
    t, v = growing_tone(tau=30e-9, stop=1.3e-6)
    centres, envelope = dco.swing_envelope(t, v, 0.95e-6, 1.3e-6)
    assert dco.start_time(centres, envelope, 1e-6) == pytest.approx(30e-9 * np.log(10), abs=2e-9)


def test_start_time_is_zero_when_running_at_ramp_end():
    t, v = growing_tone(tau=30e-9, before=0.88)
    centres, envelope = dco.swing_envelope(t, v, 0.95e-6, 1.15e-6)
    assert dco.start_time(centres, envelope, 1e-6) == 0.0


def test_unsettled_swing_fails():
    t, v = growing_tone(tau=100e-9)
    centres, envelope = dco.swing_envelope(t, v, 0.95e-6, 1.15e-6)
    with pytest.raises(wave.MeasurementError):
        dco.start_time(centres, envelope, 1e-6)


def test_dead_oscillator_fails():
    t, v = growing_tone(amplitude=1e-6)
    centres, envelope = dco.swing_envelope(t, v, 0.95e-6, 1.15e-6)
    with pytest.raises(wave.MeasurementError):
        dco.start_time(centres, envelope, 1e-6)


def test_sparse_run_fails():
    t, v = growing_tone(step=1e-9)
    with pytest.raises(wave.MeasurementError):
        dco.swing_envelope(t, v, 0.95e-6, 1.15e-6)


# DEVICE VOLTAGES

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_cell_devices_reads_terminals():
    ports, devices = dco.cell_devices(CASES / "dco_core_small.spice")
    assert ports[:4] == ["outp", "outn", "src", "vbias"] and ports[-1] == "vss" and len(ports) == 75
    by_name = {name: (kind, nets) for name, kind, nets in devices}
    assert by_name["Xpair_p"] == ("mos", {"d": "outp", "g": "outn", "s": "tail", "b": "vss"})
    assert by_name["Xcp0"] == ("cap", {"c0": "outp", "c1": "xp0"})
    assert by_name["Xr0"] == ("res", {"r0": "xp0", "r1": "vmid", "b": "vss"})


@pytest.mark.parametrize("name", ["dco_core_missing_terminal.spice", "dco_core_unknown_device.spice",
                                  "no_such_cell.spice"])
def test_garbled_cells_fail(name):
    with pytest.raises(dco.spice.SimulationError):
        dco.cell_devices(CASES / name)


def test_peak_script_names_every_terminal_pair():
    codes = [(0, 0), (1, 64)]
    script, pairs = dco.peak_script(codes, [(1e-9, 2e-9), (3e-9, 4e-9)], CASES / "dco_core_small.spice")
    found = {(a, b): users for number, a, b, users, _ in pairs}
    classes = {(a, b): groups for number, a, b, _, groups in pairs}
    assert "Xpair_p d-b" in found[("0", "v(outp)")]
    assert "Xpair_p g-d" in found[("v(outn)", "v(outp)")]
    assert "Xpair_p s-b" in found[("0", "v(xdco.xcore.tail)")]
    # f0 and c0 move together in these codes, so both gates sit on one driver net
    net = {line: n for n, lines, _ in dco.line_groups(codes) for line in lines}["f0"]
    assert "Xfsw0 g-b" in found[("0", "v(%s)" % net)]
    # 6 pairs of each MOSFET, 1 of the MIM and 3 of the resistor, none of them on one net twice
    assert sum(len(users) for users in found.values()) == 3 * 6 + 1 + 3
    assert script.count("\nprint pk") + script.startswith("print pk") == 2 * len(pairs)
    assert "let win1 = (time ge 3e-09) and (time le 4e-09)" in script
    assert classes[("v(outn)", "v(outp)")] == {"device"}
    assert classes[("0", "v(outp)")] == {"junction"}
    assert "passive" in classes[("v(xdco.xcore.vmid)", "v(xdco.xcore.xp0)")]


def test_channel_and_junction_peaks_kept_apart():
    peaks = [(2.4, ["Xpair_p d-b"], {"junction"}), (1.2, ["Xpair_p g-d"], {"device"}),
             (1.9, ["Xsw0 d-s", "Xsw1 d-b"], {"device", "junction"}), (2.9, ["Xc0 c0-c1"], {"passive"})]
    assert dco.class_peaks(peaks, "device") == (1.9, ["Xsw0 d-s", "Xsw1 d-b"])
    assert dco.class_peaks(peaks, "junction") == (2.4, ["Xpair_p d-b"])
    assert dco.class_peaks(peaks[::-1], "device") == (1.9, ["Xsw0 d-s", "Xsw1 d-b"])
    assert dco.class_peaks(peaks[::-1], "junction") == (2.4, ["Xpair_p d-b"])


def test_peaks_without_the_class_or_with_nan_fail():
    with pytest.raises(dco.spice.SimulationError):
        dco.class_peaks([(2.4, ["Xpair_p d-b"], {"junction"})], "device")
    with pytest.raises(dco.spice.SimulationError):
        dco.class_peaks([(float("nan"), ["Xpair_p g-d"], {"device"}), (1.0, ["Xsw0 d-s"], {"device"})], "device")


# BIAS START

def bias_current(start=0.0, final=100e-6, tau=5e-9, stop=200e-9, step=0.1e-9, begin=0.2):
    """A current that rises from begin times its final value with time constant tau from start."""
    t = np.arange(0, stop, step)
    rise = 1 - (1 - begin) * np.exp(-np.clip(t - start, 0, None) / tau)
    return t, np.where(t < start, begin * final, final * rise)


def test_bias_start_known_answer():
    # 1% of the final value is reached after tau ln(80) from a fifth of it
    t, current = bias_current(start=30e-9)
    assert dco.bias_start(t, current) == pytest.approx(30e-9 + 5e-9 * np.log(80), abs=0.2e-9)


def test_bias_start_holds_for_a_falling_current():
    t, current = bias_current(begin=2.0)
    assert dco.bias_start(t, current) == pytest.approx(5e-9 * np.log(100), abs=0.2e-9)


def test_bias_at_its_operating_point_starts_at_once():
    t, current = bias_current(begin=1.0)
    ripple = 1 + 0.004 * np.sin(2 * np.pi * 5e8 * t)
    assert dco.bias_start(t, current * ripple) == 0.0


@pytest.mark.parametrize("change", ["late", "dead", "nan", "short", "order"])
def test_bias_start_garbled_or_unsettled_fails(change):
    t, current = bias_current()
    if change == "late":
        t, current = bias_current(start=150e-9)
    elif change == "dead":
        current = current * 1e-3
    elif change == "nan":
        current[50] = np.nan
    elif change == "short":
        t, current = t[:5], current[:5]
    else:
        t = t[::-1]
    with pytest.raises(wave.MeasurementError):
        dco.bias_start(t, current)


# KICK

def test_kick_is_a_current_pulse_into_the_tank():
    line = dco.kick_source()
    words = line.split()
    assert words[:3] == ["Ikick", "outn", "outp"] and ".ic" not in line
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    charge = values[1] * (values[3] + values[5])  # one edge and the top
    assert charge == pytest.approx(0.5e-12, rel=0.05)


# RID NULL

def test_null_inside_the_sweep_is_kept():
    assert dco.sweep_null(6.3e9, 3e9, 10e9, 701) == 6.3e9
    assert dco.sweep_null(3.01e9, 3e9, 10e9, 701) == 3.01e9


@pytest.mark.parametrize("frequency", [3e9, 10e9, 2e9, 11e9, float("nan")])
def test_null_on_the_edge_or_unread_fails(frequency):
    with pytest.raises(spice.SimulationError):
        dco.sweep_null(frequency, 3e9, 10e9, 701)


# TRIM

@pytest.mark.parametrize("trim, levels", [(0, (False, False)), (1, (True, False)), (2, (False, True)), (3, (True, True))])
def test_trim_code_to_lines(trim, levels):
    assert tuple(dco.trim_levels(trim).values()) == levels
    assert dco.trim_levels(trim) == {"trim0": levels[0], "trim1": levels[1]}


def test_bias_line_follows_the_trim():
    assert dco.bias_line(2) == "Xbias vdda 0 bias_high bias_low bias_high vbias ib_buf bias"
    assert dco.bias_line(1) == "Xbias vdda 0 bias_high bias_high bias_low vbias ib_buf bias"
    assert dco.bias_line() == dco.bias_line(dco.DEFAULT_TRIM)


@pytest.mark.parametrize("trim", [4, -1, 1.5, None])
def test_trim_out_of_range_fails(trim):
    with pytest.raises(dco.CodeError):
        dco.trim_levels(trim)


# DEVICES OF AN EXTRACTED CORE

def test_channel_devices_finds_fingers_either_way_round():
    path = CASES / "corner_netlist_extracted.spice"
    assert dco.channel_devices(path, "vtg", ("tail", "tail_src")) == [
        ("X3", "sky130_fd_pr__nfet_01v8_lvt"), ("X4", "sky130_fd_pr__nfet_01v8_lvt")]
    assert [name for name, _ in dco.channel_devices(path, "outn", ("outp", "tail"))] == ["X0", "X1"]
    assert [name for name, _ in dco.channel_devices(path, "outp", ("outn", "tail"))] == ["X2"]
    assert dco.device_vectors(dco.channel_devices(path, "outp", ("outn", "tail")), "gm") == [
        "@m.xcore.x2.msky130_fd_pr__nfet_01v8[gm]"]


def test_cell_devices_reads_one_subcircuit_of_a_netlist():
    ports, devices = dco.cell_devices(CASES / "corner_netlist_extracted.spice")
    assert len(ports) == 75 and len(devices) == 8
    assert ("X5", "res", {"r0": "tail_src", "r1": "src", "b": "vss"}) in devices
    # an unlabelled net named after the device cell that holds it
    assert ("X7", "res", {"r0": "sky130_fd_pr__res_high_po_0p35_AB12CD_0/a_38_399#", "r1": "vtg", "b": "vss"}) in devices


def test_channel_devices_missing_fails():
    with pytest.raises(dco.spice.SimulationError):
        dco.channel_devices(CASES / "corner_netlist_extracted.spice", "vtg", ("tail", "src"))
    with pytest.raises(dco.spice.SimulationError):
        dco.channel_devices(CASES / "corner_netlist_extracted.spice", "vtg", ("tail", "tail_src"), cell="bias")


def test_sum_lines_adds_every_vector_once():
    text = dco.sum_lines("tail_gm", ["@m.a[gm]", "@m.b[gm]", "@m.c[gm]"])
    assert text.splitlines() == ["let tail_gm = @m.a[gm]", "let tail_gm = tail_gm + @m.b[gm]",
                                 "let tail_gm = tail_gm + @m.c[gm]", "print tail_gm"]
    with pytest.raises(dco.spice.SimulationError):
        dco.sum_lines("tail_gm", [])


def test_band_for_known_answer():
    # 1/f^2 straight in the band: band 0 at 3.5 GHz, band 31 at 2.8 GHz
    first, last = 3.5e9, 2.8e9
    for band in (0, 7, 20, 31):
        f = (first ** -2 + band / 31 * (last ** -2 - first ** -2)) ** -0.5
        assert dco.band_for(first, last, f) == band
    assert dco.band_for(first, last, 3.2e9) == 11  # 3.22 and 3.195 GHz at bands 10 and 11


@pytest.mark.parametrize("first,last,target", [(2.8e9, 3.5e9, 3.2e9), (3.5e9, 2.8e9, 3.6e9),
                                               (3.5e9, float("nan"), 3.2e9), (3.5e9, 2.8e9, 2.7e9)])
def test_band_for_garbled_or_outside_fails(first, last, target):
    with pytest.raises(dco.spice.SimulationError):
        dco.band_for(first, last, target)


def test_mirror_lines_copy_the_core():
    lines = dco.mirror_lines()
    assert lines[0].startswith("Xtail_ref vbias vbias tail_ref 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3")
    assert lines[1].startswith("Xtail_r_ref tail_ref 0 0 sky130_fd_pr__res_high_po_0p69 l=")
    core = (CASES.parent.parent / "cells" / "dco_core.spice").read_text()
    length = lines[1].split("l=")[1].split()[0]
    assert "Xr_ref ref_src vss vss sky130_fd_pr__res_high_po_0p69 l=%s " % length in core


def test_mirror_lines_missing_fail():
    with pytest.raises(spice.SimulationError):
        dco.mirror_lines(CASES / "dco_core_small.spice")

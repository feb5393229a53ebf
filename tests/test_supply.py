import pathlib

import numpy as np
import pytest

from yelka import supply

CASES = pathlib.Path(__file__).parent / "cases"
NETS = ["a", "y", "vdda", "vddd", "0"]


def blocks():
    library = supply.read_library([CASES / "power_level.spice"])
    return supply.block_terms(library, "two_blocks", NETS, ["vdda", "vddd"])


# TERMS FROM THE NETLIST

def test_pmos_source_on_supply_counts_its_current():
    assert blocks()["first"] == [("vddd", "@m.xtwo_blocks.xfirst.xp.msky130_fd_pr__pfet_01v8[id]", 1.0)]


def test_nmos_drain_and_resistor_head_on_supply():
    assert blocks()["second"] == [
        ("vdda", "@m.xtwo_blocks.xsecond.xn.msky130_fd_pr__nfet_01v8[id]", 1.0),
        ("vdda", "@r.xtwo_blocks.xsecond.xr_top.rhead[i]", 1.0),
    ]


def test_centre_tap_takes_both_resistor_directions():
    assert sorted(blocks()["coil"]) == [
        ("vdda", "@r.xtwo_blocks.xcoil.r_a[i]", -1.0),
        ("vdda", "@r.xtwo_blocks.xcoil.r_b[i]", 1.0),
    ]


def test_fixed_width_resistor_reads_its_inner_instance_either_way_round():
    assert blocks()["third"] == [
        ("vddd", "@r.xtwo_blocks.xthird.xr_hi.x0.rhead[i]", 1.0),
        ("vddd", "@r.xtwo_blocks.xthird.xr_lo.x0.rbody[i]", -1.0),
    ]


def test_decoupling_is_not_a_block():
    assert sorted(blocks()) == ["coil", "first", "second", "third"]


def test_device_on_supply_that_is_not_handled_fails():
    library = supply.read_library([CASES / "power_unknown_device.spice"])
    with pytest.raises(supply.SupplyError):
        supply.block_terms(library, "level", ["a", "y", "vdd", "0"], ["vdd"])


def test_missing_ends_fails():
    with pytest.raises(supply.SupplyError):
        supply.read_library([CASES / "power_unterminated.spice"])


def test_missing_file_fails():
    with pytest.raises(supply.SupplyError):
        supply.read_library([CASES / "power_nothing_here.spice"])


def test_wrong_port_count_fails():
    library = supply.read_library([CASES / "power_level.spice"])
    with pytest.raises(supply.SupplyError):
        supply.block_terms(library, "two_blocks", NETS[:-1], ["vdda"])


# MEAN POWER

def square_current(time, high, low):
    return np.where((time % 10e-9) < 5e-9, high, low)


def test_mean_power_known_answer():
    time = np.linspace(0, 40e-9, 40001)
    data = {"i1": square_current(time, 3e-3, 1e-3), "i2": np.full_like(time, -0.5e-3)}
    terms = [("vdda", "i1", 1.0), ("vddd", "i2", -1.0)]
    voltages = {"vdda": np.full_like(time, 1.8), "vddd": np.full_like(time, 1.7)}
    power = supply.mean_power(time, data, terms, voltages, 10e-9, 30e-9)
    assert power == pytest.approx(2e-3 * 1.8 + 0.5e-3 * 1.7, rel=1e-3)


def test_sign_of_a_term_matters():
    time = np.linspace(0, 20e-9, 2001)
    data = {"i": np.full_like(time, 1e-3)}
    voltages = {"vdd": np.full_like(time, 1.8)}
    up = supply.mean_power(time, data, [("vdd", "i", 1.0)], voltages, 0, 20e-9)
    down = supply.mean_power(time, data, [("vdd", "i", -1.0)], voltages, 0, 20e-9)
    assert up == pytest.approx(1.8e-3)
    assert down == pytest.approx(-1.8e-3)


def test_missing_vector_fails():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(supply.SupplyError):
        supply.mean_power(time, {}, [("vdd", "i", 1.0)], {"vdd": np.ones_like(time)}, 0, 20e-9)


def test_window_past_the_data_fails():
    time = np.linspace(0, 20e-9, 201)
    data = {"i": np.ones_like(time)}
    with pytest.raises(supply.SupplyError):
        supply.mean_power(time, data, [("vdd", "i", 1.0)], {"vdd": np.ones_like(time)}, 0, 30e-9)


def test_nan_current_fails():
    time = np.linspace(0, 20e-9, 201)
    current = np.ones_like(time)
    current[50] = np.nan
    with pytest.raises(supply.SupplyError):
        supply.mean_power(time, {"i": current}, [("vdd", "i", 1.0)], {"vdd": np.ones_like(time)}, 0, 20e-9)

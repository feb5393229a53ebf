import re

import numpy as np
import pytest

from yelka import divider

CLK = 1 / 3.2e9


def edges(count, period=CLK, start=1e-9):
    return start + period * np.arange(count)


def div_edges(clk_edges, counts, first=3, delay=0.3e-9):
    """div edges that follow the clk edges after the given counts of cycles."""
    index = np.cumsum([first] + list(counts))
    return clk_edges[index] + delay


def pwl_level(text, source, time):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times, levels = values[0::2], values[1::2]
    return np.interp(time, times, levels)


# CODES
@pytest.mark.parametrize("n, p, s", [(8, 4, 0), (31, 15, 1), (32, 16, 0), (63, 31, 1)])
def test_split_known(n, p, s):
    assert divider.split(n) == (p, s)
    assert 2 * p + s == n


@pytest.mark.parametrize("n", [7, 64, 31.5, True, -1])
def test_split_rejects(n):
    with pytest.raises(divider.MeasurementError):
        divider.split(n)


def test_code_lines_follow_the_schedule():
    text = divider.code_lines([(0.0, 31), (10e-9, 32)], 1.8)
    before = [pwl_level(text, "Vp%d" % k, 5e-9) for k in range(5)]
    after = [pwl_level(text, "Vp%d" % k, 15e-9) for k in range(5)]
    assert before == [1.8, 1.8, 1.8, 1.8, 0.0]
    assert after == [0.0, 0.0, 0.0, 0.0, 1.8]
    assert pwl_level(text, "Vs0", 5e-9) == 1.8
    assert pwl_level(text, "Vs0", 15e-9) == 0.0
    assert text.count("sky130_fd_sc_hd__buf_2") == 8


@pytest.mark.parametrize("plan", [[], [(1e-9, 31)], [(0.0, 31), (0.0, 32)], [(0.0, 31), (5e-9, 99)]])
def test_code_lines_reject_bad_schedules(plan):
    with pytest.raises(divider.MeasurementError):
        divider.code_lines(plan, 1.8)


# COUNTS
def judge(clk, rises, plan, after=0.0):
    starts, loads, counts = divider.periods(clk, rises, rises + 2 * CLK)
    return divider.count_errors(starts, loads, counts, plan, CLK, after)


def test_counts_known_answer():
    clk = edges(400)
    div = div_edges(clk, [31] * 6)
    starts, loads, counts = divider.periods(clk, div, div + 2 * CLK)
    assert counts.tolist() == [31] * 6
    assert loads == pytest.approx(starts + 2 * CLK)
    errors, table = divider.count_errors(starts, loads, counts, [(0.0, 31)], CLK)
    assert errors == 0
    assert table[31] == [6, 0]


def test_wrong_count_is_caught():
    clk = edges(400)
    errors, table = judge(clk, div_edges(clk, [31, 31, 30, 31, 31, 31]), [(0.0, 31)])
    assert errors == 1
    assert table[31] == [6, 1]


def test_halved_or_doubled_division_is_caught():
    clk = edges(800)
    for counts in ([16] * 10, [62] * 5):
        errors, _ = judge(clk, div_edges(clk, counts), [(0.0, 31)])
        assert errors >= 4


def test_missing_periods_add_to_the_errors():
    clk = edges(400)
    errors, table = judge(clk, div_edges(clk, [31, 31]), [(0.0, 31)])
    assert table[31] == [2, 0]
    assert errors == divider.MIN_PERIODS - 2


def test_no_div_edge_is_not_a_pass():
    starts, loads, counts = divider.periods(edges(400), np.array([]), np.array([]))
    errors, _ = divider.count_errors(starts, loads, counts, [(0.0, 8), (50e-9, 31)], CLK)
    assert errors == 2 * divider.MIN_PERIODS


def test_periods_before_after_are_not_judged():
    clk = edges(400)
    errors, table = judge(clk, div_edges(clk, [20, 31, 31, 31, 31]), [(0.0, 31)], after=8e-9)
    assert table[31] == [4, 0]
    assert errors == 0


def test_change_takes_effect_at_terminal_count():
    clk = edges(1000)
    div = div_edges(clk, [31] * 5 + [32] * 6)
    change = div[4] + 15 * CLK  # in the middle of the last period of 31
    errors, table = judge(clk, div, [(0.0, 31), (change, 32)])
    assert errors == 0
    assert table == {31: [5, 0], 32: [6, 0]}


def test_counts_that_follow_the_change_too_early_are_caught():
    clk = edges(1000)
    div = div_edges(clk, [31] * 4 + [32] * 7)
    change = div[4] + 15 * CLK
    errors, _ = judge(clk, div, [(0.0, 31), (change, 32)])
    assert errors == 1


def test_change_near_the_load_edge_is_not_judged():
    loads = np.array([10e-9, 20e-9, 30e-9])
    near = divider.expected(loads, [(0.0, 31), (20e-9 - 1 * CLK, 32)], CLK)
    assert near == [31, None, 32]
    just_after = divider.expected(loads, [(0.0, 31), (20e-9 + 0.2 * CLK, 32)], CLK)
    assert just_after == [31, None, 32]
    after = divider.expected(loads, [(0.0, 31), (20e-9 + 1 * CLK, 32)], CLK)
    assert after == [31, 31, 32]
    before = divider.expected(loads, [(0.0, 31), (20e-9 - 3 * CLK, 32)], CLK)
    assert before == [31, 32, 32]


@pytest.mark.parametrize("clk, div", [
    (edges(100)[::-1], edges(3, 31 * CLK, 2e-9)),
    (edges(100), np.array([2e-9, 1.9e-9, 3e-9])),
    (edges(100), np.array([2e-9, np.nan, 3e-9])),
    (edges(10), edges(3, 31 * CLK, 2e-9)),
])
def test_garbled_edges_fail(clk, div):
    with pytest.raises(divider.MeasurementError):
        divider.periods(clk, div, div + CLK)


def test_period_without_a_fall_fails():
    clk = edges(400)
    div = div_edges(clk, [31] * 3)
    with pytest.raises(divider.MeasurementError):
        divider.periods(clk, div, div[:2] + 2 * CLK)


def test_missing_column_fails():
    data = {"time": np.linspace(0, 1e-9, 11), "v(clk)": np.zeros(11)}
    with pytest.raises(divider.MeasurementError):
        divider.rises(data, "v(div)", 1.8)
    with pytest.raises(divider.MeasurementError):
        divider.falls(data, "v(div)", 1.8)


# DELAY
def test_delay_longer_than_a_clk_cycle():
    clk = edges(200)
    z1 = clk[::2] + 30e-12
    pclk = z1 + 120e-12
    div = pclk[[20, 51, 82]] + 250e-12
    values = divider.delays(clk, z1, pclk, div)
    assert values == pytest.approx([400e-12] * 3, abs=1e-15)
    assert values[0] > CLK


def test_delay_is_not_taken_from_the_wrong_edge():
    clk = edges(200)
    z1 = clk[1::2] + 30e-12
    pclk = z1 + 120e-12
    div = pclk[[20, 51]] + 250e-12
    values = divider.delays(clk, z1, pclk, div)
    last_clk = np.array([clk[clk < edge][-1] for edge in div])
    assert values == pytest.approx([400e-12] * 2, abs=1e-15)
    assert np.all(np.abs(values - (div - last_clk)) > 50e-12)


def test_delay_without_cause_fails():
    with pytest.raises(divider.MeasurementError):
        divider.delays(edges(10, start=5e-9), edges(5, 2 * CLK, 5e-9), edges(5, 2 * CLK, 5e-9),
                       np.array([1e-9]))

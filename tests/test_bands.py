import pathlib

import pytest

from yelka import bands

CASES = pathlib.Path(__file__).parent / "cases"


def uniform(top=3.46e9, step=20e6, span=40e6):
    """Band k runs from top - k step down to top - k step - span: overlap 50%."""
    return {k: (top - k * step, top - k * step - span) for k in range(bands.BANDS)}


# KNOWN ANSWERS

def test_uniform_table():
    table = uniform()
    assert bands.overlap_pct(table) == pytest.approx(50.0)
    assert bands.fine_lsb_hz(table) == pytest.approx(40e6 / 63)
    assert bands.fmax_hz(table) == pytest.approx(3.46e9)


def test_overlap_is_a_share_of_the_lower_band_span():
    table = uniform()
    # Band 5 gets a wider span, so the pair (5, 6) overlaps by 60 of 80 MHz
    table[5] = (table[5][0], table[5][0] - 80e6)
    values = bands.overlaps(table)
    assert values[5] == pytest.approx(75.0)
    assert values[4] == pytest.approx(50.0)


def test_non_overlapping_pair_is_negative():
    table = uniform()
    # Bands 13 and up move 30 MHz down, leaving a 10 MHz gap under band 12
    table = {k: (f0 - (30e6 if k > 12 else 0), f63 - (30e6 if k > 12 else 0))
             for k, (f0, f63) in table.items()}
    assert bands.overlaps(table)[12] == pytest.approx(-25.0)
    assert bands.overlap_pct(table) == pytest.approx(-25.0)
    assert bands.worst_pair(table) == 12


@pytest.mark.parametrize("worst", [0, 30])
def test_worst_pair_first_and_last(worst):
    table = uniform()
    # Narrow the fine span of one band to 25 MHz: overlap 5 of 25 MHz
    table[worst] = (table[worst][0], table[worst][0] - 25e6)
    assert bands.worst_pair(table) == worst
    assert bands.overlap_pct(table) == pytest.approx(20.0)


@pytest.mark.parametrize("widest", [0, 31])
def test_fine_lsb_takes_the_widest_band(widest):
    table = uniform()
    table[widest] = (table[widest][0], table[widest][0] - 63e6)
    assert bands.fine_lsb_hz(table) == pytest.approx(1e6)


def test_csv_round_trip(tmp_path):
    table = uniform()
    bands.write_csv(tmp_path / "band_table.csv", table)
    again = bands.read_csv(tmp_path / "band_table.csv")
    assert bands.overlap_pct(again) == pytest.approx(50.0, abs=1e-6)


def test_known_table_from_cases():
    table = bands.read_csv(CASES / "band_table_known.csv")
    assert bands.overlap_pct(table) == pytest.approx(37.5)
    assert bands.worst_pair(table) == 17


# GARBLED TABLES

def test_fine_direction_swapped_fails():
    table = {k: (f63, f0) for k, (f0, f63) in uniform().items()}
    with pytest.raises(bands.BandTableError):
        bands.overlap_pct(table)


def test_band_order_reversed_fails():
    table = uniform()
    table = {k: table[bands.BANDS - 1 - k] for k in range(bands.BANDS)}
    with pytest.raises(bands.BandTableError):
        bands.overlap_pct(table)


def test_missing_band_fails():
    table = uniform()
    del table[17]
    with pytest.raises(bands.BandTableError):
        bands.fine_lsb_hz(table)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -3e9, float("inf")])
def test_bad_frequency_fails(value):
    table = uniform()
    table[3] = (value, table[3][1])
    with pytest.raises(bands.BandTableError):
        bands.fmax_hz(table)


@pytest.mark.parametrize("name", ["band_table_short.csv", "band_table_text.csv",
                                  "band_table_repeated.csv", "band_table_header.csv"])
def test_garbled_files_fail(name):
    with pytest.raises(bands.BandTableError):
        bands.read_csv(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(bands.BandTableError):
        bands.read_csv(tmp_path / "none.csv")

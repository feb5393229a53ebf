import numpy as np
import pytest

from yelka import bands, plots

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_tuning_plot_written(tmp_path):
    out = tmp_path / "tuning.png"
    plots.tuning(out, [("tt", CASES / "band_table_known.csv")], "known table")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_tuning_panels_group_by_corner():
    tables = [("tt/extracted", "a"), ("ss/extracted", "b"), ("tt/schematic", "c"), ("ss/schematic", "d")]
    assert plots.panels(tables) == [("tt", [("extracted", "a"), ("schematic", "c")]),
                                    ("ss", [("extracted", "b"), ("schematic", "d")])]
    assert plots.panels([("tt", "a"), ("ff", "b")]) == [("", [("tt", "a"), ("ff", "b")])]


def test_tuning_plot_with_panels_written(tmp_path):
    out = tmp_path / "tuning.png"
    plots.tuning(out, [("tt/extracted", CASES / "band_table_known.csv"),
                       ("tt/schematic", CASES / "band_table_known.csv"),
                       ("ss/extracted", CASES / "band_table_known.csv")], "known tables")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_band_arrays_known_answer():
    band, high, low = plots.band_arrays(CASES / "band_table_known.csv")
    assert band.tolist() == list(range(32))
    assert np.all(high > low)


def test_tuning_plot_refuses_garbled_table(tmp_path):
    with pytest.raises(bands.BandTableError):
        plots.tuning(tmp_path / "x.png", [("tt", CASES / "band_table_text.csv")], "garbled")


def test_lock_plot_written(tmp_path):
    out = tmp_path / "lock.png"
    plots.lock(out, CASES / "loop" / "trace_settled.txt", "known trace")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_lock_plot_refuses_garbled_trace(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("0 1\n1e-8 -1\n")
    with pytest.raises(ValueError):
        plots.lock(tmp_path / "lock.png", trace, "short")
    with pytest.raises(ValueError):
        plots.lock(tmp_path / "lock.png", CASES / "loop" / "trace_bad_error.txt", "bad")

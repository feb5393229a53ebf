import numpy as np
import pytest

from model import cosim, jobs, measure, plant

F_REF = 100e6


def nominal_table():
    centres = 1 / np.sqrt(np.linspace(1 / 3.4227e9 ** 2, 1 / 2.8244e9 ** 2, 32))
    return plant.BandTable(centres, 458.46e3, 0.0, 16)


def ideal_tdc():
    return plant.Tdc((np.arange(17) - 8) * 9.6e-12, 1.2e-12)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    table = nominal_table()
    band = jobs.nearest_band(table, 32)
    base = {"table": table.to_dict(), "tdc": ideal_tdc().to_dict(), "delay": 0.45e-9, "noise": None}
    latency = dict(base, kind="latency", flip=8, cycles=20, reads=[cosim.K_DESIGN],
                   writes=cosim.track_writes(band, jobs.preset_code(table, band, 32), 32))
    cold = dict(base, kind="cold", writes=cosim.cold_writes(31), limit=3000, hold=64, cycles_max=3100)
    results, cpu = cosim.simulate("model.cosim_top", [latency, cold], tmp_path_factory.mktemp("cosim"))
    return table, results


def test_logic_answers_two_edges_after_the_compare(runs):
    _, (latency, _) = runs
    assert measure.latency(latency["fine"], latency["flip"]) == 2
    assert latency["registers"][cosim.K_DESIGN] > 0


def test_cold_start_locks_in_a_band_that_holds_the_target(runs):
    table, (_, cold) = runs
    assert cold["lock_cycle"] is not None and cold["lock_cycle"] < 2000
    band = cold["bands"][-1]
    assert table.frequency(band, 64) <= 31 * F_REF <= table.frequency(band, 0)
    code = jobs.preset_code(table, band, 31)
    assert cold["fine"][-64:].mean() == pytest.approx(code, abs=1.0)


def test_unknown_job_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.simulate("model.cosim_top", [{"kind": "nothing", "table": nominal_table().to_dict(),
                                            "tdc": ideal_tdc().to_dict(), "delay": 0.45e-9, "writes": []}],
                       tmp_path)

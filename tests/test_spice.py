import pytest

from yelka import spice


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) \n 0.0 1.0\n 1e-9 1.5\n")
    data = spice.read_wrdata(path)
    assert data["v(a)"].tolist() == [1.0, 1.5]
    assert data["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1 2\n 1 2 3\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(path)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt")


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_run_fails_on_ngspice_error(tmp_path):
    deck = "* broken\nr1 a 0 1k\nxq a b nosuchcell\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "broken", tmp_path)


def test_run_reads_measure(tmp_path):
    deck = "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\nquit\n.endc\n.end\n"
    result = spice.run(deck, "divider", tmp_path)
    assert result.measure("v(b)") == pytest.approx(1.0)
    assert result.cpu_s >= 0


REVERSAL_LOG = """Note: something
Error: time reversal (3.1746e-08->3.171904028e-08) in Icarus Shim VPI!
Error: time reversal (1.351733e-06->1.351709331e-06) in Icarus Shim VPI!
"""


def test_reversals_counted_within_slack():
    found, errors = spice.reversals(REVERSAL_LOG, 100e-12)
    assert errors == []
    assert found == pytest.approx([26.95972e-12, 23.669e-12], rel=1e-4)


def test_reversals_are_errors_without_slack():
    found, errors = spice.reversals(REVERSAL_LOG, None)
    assert found == [] and len(errors) == 2


def test_reversal_beyond_slack_is_an_error():
    found, errors = spice.reversals(REVERSAL_LOG, 25e-12)
    assert found == pytest.approx([23.669e-12], rel=1e-4)
    assert len(errors) == 1 and "3.1746e-08" in errors[0]


def test_forward_or_garbled_reversal_is_an_error():
    log = ("Error: time reversal (1.0e-08->1.1e-08) in Icarus Shim VPI!\n"
           "Error: time reversal (1.0e-08->abc) in Icarus Shim VPI!\n"
           "Error: singular matrix\n")
    found, errors = spice.reversals(log, 100e-12)
    assert found == [] and len(errors) == 3


NETLIST = """* two cells
.subckt inner a b
R1 a b 1k $ a comment
.ends inner
.subckt top in out vdd
X1 in mid inner
+ $ continued
C1 mid out 1f
.ends top
"""


def test_subckt_lines_reads_ports_and_lines(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    ports, body = spice.subckt_lines(path, "top")
    assert ports == ["in", "out", "vdd"]
    assert body == [["X1", "in", "mid", "inner"], ["C1", "mid", "out", "1f"]]
    assert spice.subckt_lines(path, "inner") == (["a", "b"], [["R1", "a", "b", "1k"]])


@pytest.mark.parametrize("text", [NETLIST + NETLIST, "* nothing\n"])
def test_subckt_lines_twice_or_missing_fails(tmp_path, text):
    path = tmp_path / "n.spice"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.subckt_lines(path, "top")


def test_subckt_lines_no_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.subckt_lines(tmp_path / "none.spice", "top")

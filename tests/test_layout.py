import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)

NFET = "sky130_fd_pr__nfet_01v8"


def test_parallel_fingers_become_one_instance():
    text = "\n".join([
        ".subckt core a b g vss",
        "X0 a g b vss %s ad=1.5 pd=10 as=0.8 ps=5 w=5 l=0.15" % NFET,
        "X1 b g a vss %s ad=0.9 pd=6 as=0.7 ps=4.6 w=5 l=0.15" % NFET,
        "X2 a g b vss %s ad=0.8 pd=5 as=0.6 ps=4 w=5 l=0.15" % NFET,
        "X3 a g b vss %s ad=0.8 pd=5 as=0.8 ps=5 w=4 l=0.15" % NFET,
        "C0 a vss 1f",
        ".ends core",
    ])
    lines = merge.merge(text).splitlines()
    assert lines[0] == ".subckt core a b g vss" and lines[-1] == ".ends core"
    assert "C0 a vss 1f" in lines
    merged = [line for line in lines if line.startswith("X0 ")]
    # X1 is drawn the other way round, so its source area joins the drains
    assert merged == ["X0 a g b vss %s w=5 l=0.15 ad=1 as=0.766667 pd=6.53333 ps=5 m=3" % NFET]
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["X0", "X3"]


def test_continuation_lines_are_joined():
    text = "X0 a g b vss %s ad=1 pd=4\n+ as=1 ps=4 w=1 l=0.15\n" % NFET
    assert merge.merge(text) == "X0 a g b vss %s w=1 l=0.15 ad=1 as=1 pd=4 ps=4 m=1\n" % NFET


@pytest.mark.parametrize("line", [
    "X0 a g b %s ad=1 pd=4 as=1 ps=4 w=1 l=0.15" % NFET,
    "X0 a g b vss %s ad=1 pd=4 as=1 ps=4 w=1 l=0.15 nf=2" % NFET,
    "X0 a g b vss %s ad=1 pd=4 as=1 ps=4 w=1" % NFET,
    "X0 a g b vss %s ad=1 pd=4 as=1 ps=4 w=1 l=0.15 m=2" % NFET,
    "X0 a g b vss %s ad=one pd=4 as=1 ps=4 w=1 l=0.15" % NFET,
])
def test_garbled_transistor_lines_fail(line):
    with pytest.raises(merge.MergeError):
        merge.merge(line + "\n")


def test_op_deck_copies_coil_rid_resistance():
    """The tank-capacitance deck stands a resistor for coil_rid; it must hold the coil's own winding resistance."""
    coil = [line.split() for line in (ROOT / "cells" / "coil_rid.spice").read_text().splitlines()
            if line.startswith("R_s ")]
    deck = [line.split() for line in (ROOT / "layout" / "dco_core_op.sp").read_text().splitlines()
            if line.startswith("Rrid ")]
    assert len(coil) == 1 and len(deck) == 1
    assert float(deck[0][3]) == float(coil[0][3])

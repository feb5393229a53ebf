#!/usr/bin/env python3
import importlib
import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim, plant  # noqa: E402

# NOMINAL BLOCKS
# The logic bench has no corner, so it runs on a band table fitted to the tt figures
# of the dco bench (3.443 GHz at band 0 fine 0, 2.813 GHz at band 31 with every line
# on, 35.9% least overlap), with centres linear in 1/f^2, a 9.6 ps TDC step, a 446 ps
# divider delay and the design's noise.
CENTRES = 1 / np.sqrt(np.linspace(1 / 3.42270e9 ** 2, 1 / 2.82441e9 ** 2, plant.BANDS))
FINE_LSB = 458.46e3  # at band 16
TDC_STEP = 9.6e-12
DIV_DELAY = 446e-12


def setup():
    table = plant.BandTable(CENTRES, FINE_LSB, 0.0, 16)
    tdc = plant.Tdc((np.arange(plant.THRESHOLDS) - 8) * TDC_STEP, TDC_STEP / 8)
    return {"table": table.to_dict(), "tdc": tdc.to_dict(), "delay": DIV_DELAY, "noise": plant.Noise().to_dict()}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    cpu = 0.0
    try:
        results, cpu = cosim.simulate("logic_cases", [setup()], folder / "cases", test_path=ROOT / "tests" / "logic")
        cases = results[0]
        failed = [case for case in cases if case["problem"]]
        for case in cases:
            print("case %s: %s" % (case["name"], case["problem"] or "passed"))
        print("failures = %d" % len(failed))
    except cosim.CosimError as error:
        print("logic bench: %s" % error, file=sys.stderr)
        status = 1

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        logic = importlib.import_module("yelka.logic")
        print("reset_unknowns = %d" % logic.reset_unknowns(folder / "reset"))
    except (ImportError, AttributeError) as error:
        print("logic bench: the reset test is not available: %s" % error, file=sys.stderr)
        status = 1
    except RuntimeError as error:
        print("logic bench: the reset test failed to run: %s" % error, file=sys.stderr)
        status = 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    print("cpu_s = %.1f" % cpu)
    return status


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yelka import spice, tdc  # noqa: E402

PERIOD = 10e-9
SOURCE_EDGE = 80e-12  # 0 to 100 % at the ideal source, ahead of two kit buffers
FIRST_EDGE = 1e-9
SETTLE = 1  # conversions before the first counted one
MAX_STEP = 200e-12

# At the default tolerances the arbiter decisions move by 2 to 5 ps from cycle to
# cycle and the thresholds show false bubbles, so both are held tighter.
OPTIONS = "method=trap reltol=1e-4 trtol=1"

# FINE SWEEP
# Expected step at each corner. The sweep covers 9.5 of them either side of zero
# error at a quarter step, and an unknown corner takes the slow value. div falls
# together with ref in these cycles, which saves the time steps of a separate edge.
EXPECTED_STEP = {"ff": 8e-12, "tt": 10e-12, "ss": 15e-12}
SPAN_STEPS = 9.5
POINTS_PER_STEP = 4

# Mismatch samples sweep at half a step, which still puts two readings in every
# code wider than half a step. Their span is wider because mismatch in the kit
# buffers moves the port error by up to 10 ps from the source offset.
SPAN_STEPS_SAMPLE = 12
POINTS_PER_STEP_SAMPLE = 2

# SATURATION
# Error t_ref - t_div and div high time. None is a reference cycle with no div edge,
# and the long pulse before the last one holds div high through it.
COARSE = [(-4.5e-9, 0.4e-9), (-2.5e-9, 6e-9), (-0.3e-9, 0.4e-9), (0.3e-9, 6e-9),
          (2.5e-9, 0.4e-9), (4.5e-9, 1.5e-9), (None, 0), (2.5e-9, 14e-9), (None, 0)]
SATURATION_LIMIT = 0.25e-9


def plan(corner_name, sample=False):
    """Error and div high time of every reference cycle, in order."""
    step = EXPECTED_STEP.get(corner_name, EXPECTED_STEP["ss"])
    span, points = (SPAN_STEPS_SAMPLE, POINTS_PER_STEP_SAMPLE) if sample else (SPAN_STEPS, POINTS_PER_STEP)
    count = 2 * int(round(span * points)) + 1
    fine = np.linspace(-span * step, span * step, count)
    cycles = [(None, 0)] * SETTLE + [(error, PERIOD / 2 + error - SOURCE_EDGE) for error in fine]
    return cycles if sample else cycles + COARSE


def is_mismatch_sample(header):
    """True when the corner's header loads the statistical models."""
    text = pathlib.Path(header).read_text(errors="replace")
    return bool(re.search(r"(?im)^\s*\.param\s+mc_mm_switch\s*=\s*1\b|^\s*\.lib\s.*_mm\s*$", text))


def div_source(cycles, vdd):
    points = [(0.0, 0.0)]
    for i, (error, high) in enumerate(cycles):
        if error is None:
            continue
        rise = FIRST_EDGE + i * PERIOD - error
        fall = rise + SOURCE_EDGE + high
        if rise <= points[-1][0] + 10e-12:
            raise SystemExit("div edges of cycles %d and %d overlap" % (i - 1, i))
        points += [(rise, 0.0), (rise + SOURCE_EDGE, vdd), (fall, vdd), (fall + SOURCE_EDGE, 0.0)]
    return " ".join("%.6e %.4f" % point for point in points)


def deck(cycles, corner):
    vdd = corner["vdd"]
    bits = " ".join("q%d" % k for k in range(tdc.BITS))
    loads = "\n".join("xload%d q%d 0 0 vddd vddd qb%d sky130_fd_sc_hd__inv_1" % (k, k, k)
                      for k in range(tdc.BITS))
    stop = FIRST_EDGE + len(cycles) * PERIOD
    return """* vernier TDC bench
%s%s
.option %s

* SUPPLY
vsupply supply 0 %g
rsupply supply supply_l 0.3
lsupply supply_l vddd 1n
xdecap1 vddd 0 sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdecap2 vddd 0 sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdecap3 vddd 0 sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdecap4 vddd 0 sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* SOURCES
vref_src ref_src 0 pulse(0 %g %g %g %g %g %g)
vdiv_src div_src 0 pwl(%s)
xref_buf ref_src 0 0 vddd vddd ref_a sky130_fd_sc_hd__buf_2
xref_phy ref_a 0 0 vddd vddd ref sky130_fd_sc_hd__clkbuf_4
xdiv_buf div_src 0 0 vddd vddd div_a sky130_fd_sc_hd__buf_2
xdiv_out div_a 0 0 vddd vddd div sky130_fd_sc_hd__clkbuf_4

* TDC AND LOGIC INPUTS
xdut ref div %s vddd 0 tdc
%s

%s.end
""" % (spice.includes(), spice.kit_cells(), OPTIONS, vdd,
       vdd, FIRST_EDGE, SOURCE_EDGE, SOURCE_EDGE, PERIOD / 2 - SOURCE_EDGE, PERIOD,
       div_source(cycles, vdd), bits, loads,
       spice.control("save ref div %s\ntran 1p %g 0 %g" % (bits, stop, MAX_STEP),
                     ["v(ref)", "v(div)"] + ["v(q%d)" % k for k in range(tdc.BITS)]))


def main():
    corner = spice.corner()

    # Mismatch samples judge the thresholds only, so they skip the saturation cycles.
    sample = is_mismatch_sample(corner["header"])
    cycles = plan(corner["name"], sample)
    try:
        run = spice.run(deck(cycles, corner), "tdc")
    except spice.SimulationError as error:
        print("tdc bench: %s" % error, file=sys.stderr)
        return 1

    try:
        return report(run, cycles, corner, not sample)
    except (tdc.MeasurementError, spice.SimulationError) as error:
        print("tdc bench: %s" % error, file=sys.stderr)
        print("cpu_s = %.1f" % run.cpu_s)
        return 1


def report(run, cycles, corner, saturation):
    errors, bits = tdc.conversions(run.data(), corner["vdd"], PERIOD)
    if errors.size != len(cycles):
        raise tdc.MeasurementError("%d conversions for %d cycles" % (errors.size, len(cycles)))
    planned_missing = np.array([error is None for error, _ in cycles])
    if np.any(np.isnan(errors) != planned_missing):
        raise tdc.MeasurementError("div edges at the ports do not follow the plan")

    fine = slice(SETTLE, len(cycles) - len(COARSE) * saturation)
    coarse = slice(len(cycles) - len(COARSE), len(cycles))
    levels = tdc.thresholds(errors[fine], bits[fine])
    tdc.write_thresholds(corner["dir"] / "thresholds.csv", levels)
    mean_step, largest = tdc.step(levels)

    print("step_ps = %.3f" % (mean_step * 1e12))
    print("step_max_ps = %.3f" % (largest * 1e12))
    print("offset_ps = %.3f" % (tdc.offset(levels) * 1e12))
    print("missing_codes = %d" % tdc.missing_codes(errors[fine], bits[fine]))
    if saturation:
        print("saturation_errors = %d" % tdc.saturation_errors(errors[coarse], bits[coarse], SATURATION_LIMIT))
    print("cpu_s = %.1f" % run.cpu_s)
    return 0


if __name__ == "__main__":
    sys.exit(main())

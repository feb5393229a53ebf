"""The tail gate's start-up: dco_core's vtg against vbias from the bias enable."""

import numpy as np

from yelka import dco, spice, wave

ENABLE = 1e-6  # bias enable after the DC operating point with en low
EDGE = 50e-12
STEP = 20e-9  # largest time step, nothing oscillates
TANK_HOLD = 10.0  # Ohm from each tank node to vdda, so that the core does not start
SKIP = 2e-6  # the bias's own start, before the sag is read
OPENED = 12e-6  # run past the bypass opening, long enough for the sag's peak
CODE = (16, 32)  # a mid band at mid fine code; the lines are static
VECTORS = ["v(vbias)", "v(xcore.vtg)", "v(xcore.shut)", "v(en)"]


def deck(vdd, stop, name="gate"):
    """dco_core with coil_rid and the bias cell at trim code 0, the tank held at vdda.

    The supplies are up at the operating point, en rises at ENABLE through a kit buffer, and
    every code line has its own buf_1 as at the top level."""
    levels = dco.code_levels(*CODE)
    lines = [dco.supply("vdda", vdd), dco.supply("vddd", vdd)]

    # CODE LINES
    for line in dco.LINES:
        source = "vddd" if levels[line] else "0"
        lines.append("Xbuf_%s %s 0 0 vddd vddd %s sky130_fd_sc_hd__buf_1" % (line, source, line))

    # BIAS ENABLE AND TRIM
    lines.append("Ven en_in 0 pwl(0 0 %g 0 %g %g)" % (ENABLE, ENABLE + EDGE, vdd))
    lines.append("Xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_1")
    lines.append("Xbuf_trim 0 0 0 vddd vddd trim_low sky130_fd_sc_hd__buf_2")
    lines.append("Xbias vdda 0 en trim_low trim_low vbias ib_buf bias")

    # CORE, HELD
    ports = " ".join(dco.LINES)
    lines.append("Xcore outp outn src vbias %s vdda 0 dco_core" % ports)
    lines.append("Xrid src 0 coil_rid")
    lines.append("Rhold_p outp vdda %g" % TANK_HOLD)
    lines.append("Rhold_n outn vdda %g" % TANK_HOLD)
    # clkbuf's bias input as a diode, since its duty-cycle loop relaxes at about 18 MHz with the tank held
    lines.append("Xib_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58")

    analysis = "tran %g %g 0 %g" % (STEP / 10, stop, STEP)
    return "\n".join([
        "* Tail gate start-up from the bias enable",
        spice.includes().rstrip(),
        spice.kit_cells().rstrip(),
        ".options method=gear",
        "\n".join(lines),
        spice.control(analysis, VECTORS, name),
        ".end",
    ]) + "\n"


def opening(t, shut, vdd, after):
    """First time after `after` at which the bypass's n gate falls through mid-supply."""
    times = wave.crossings(t, shut, vdd / 2, "fall")
    times = times[times > after]
    if not times.size:
        raise wave.MeasurementError("the start-up bypass did not open by %.3g s" % t[-1])
    return float(times[0])


def departure(t, vbias, vtg, begin, end):
    """Largest |vtg - vbias| (V) from begin to end, and its time."""
    t = np.asarray(t, dtype=float)
    inside = (t >= begin) & (t <= end)
    if inside.sum() < 10:
        raise wave.MeasurementError("too few points between %.3g and %.3g s" % (begin, end))
    gap = np.abs(np.asarray(vtg, dtype=float)[inside] - np.asarray(vbias, dtype=float)[inside])
    worst = int(np.argmax(gap))
    return float(gap[worst]), float(t[inside][worst])


def measure(data, vdd, stop):
    """Hold after the enable, and the tail gate's largest departure from vbias after the bias's own start.

    The run must reach OPENED past the opening, so that the sag has had time to form."""
    missing = [name for name in ["time"] + VECTORS if name not in data]
    if missing:
        raise wave.MeasurementError("gate run lacks %s" % ", ".join(missing))
    t = data["time"]
    opened = opening(t, data["v(xcore.shut)"], vdd, ENABLE)
    if opened + OPENED > stop * (1 + 1e-9):
        raise wave.MeasurementError("the bypass opened %.3g s after the enable, too late for a run to %.3g s"
                                    % (opened - ENABLE, stop))
    worst, when = departure(t, data["v(vbias)"], data["v(xcore.vtg)"], ENABLE + SKIP, stop)
    return opened - ENABLE, worst, when - ENABLE


def run(c, stop, name="gate"):
    result = spice.run(deck(c["vdd"], stop, name), name)
    hold, worst, when = measure(result.data(name), c["vdd"], stop)
    return hold, worst, when, result.cpu_s

#!/usr/bin/env python3
import concurrent.futures
import importlib.util
import multiprocessing
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import agreement, cosim  # noqa: E402
from model import loop as model  # noqa: E402
from model import step as model_step  # noqa: E402
from yelka import dco, divider, spice, tdc, wave  # noqa: E402
from yelka import loop as measure  # noqa: E402

HERE = ROOT / "benches" / "loop"
F_REF = 100e6
N = 32
CTRL = 0b1111  # bias_en, n_sel = 32, track, enable; the wrapper adds dither_off
LOGIC_LATENCY = 2  # edges from a TDC compare to the code it causes, in rtl/ as run in Icarus
LOGIC_INTEGRAL_LATENCY = 3  # the same for the integral step, which takes one edge more
STEP = 1 / (50 * N * F_REF)  # 50 steps a DCO cycle
FIRST_REF = 1e-9  # first reference edge at the source
SOURCE_EDGE = 50e-12

# DCO FIT
SEARCH_BANDS = (0, 6, 12, 18, 24, 31)
FIT_SPAN = 12  # fine codes either side of mid code
DWELL = 8e-9
SETTLE = 3e-9

# SETTLING RUN
# The run starts far enough off that both filter paths act: the divider early by
# more than 6 TDC steps and the preset 2 fine LSB below the lock code, so the DCO
# starts fast and the integral path must carry the code up by 2 LSB.
START_STEPS = 7.0  # divider early in the transistor run, in TDC steps, for a code step of about 1.5 LSB
SETTLE_START_STEPS = 6.5
SETTLE_PRESET_OFFSET = -2.0  # fine LSB from the fitted lock code
MIN_SETTLE_CYCLES = 110
LOCK_HOLD = 64  # cycles with abs(e) <= 1 at the end of a settled run
SETTLE_HOLD = 1
START_EDGES = SETTLE_HOLD + 2  # reference edges before the filter runs, as loop_ctrl.sv writes CTRL
# A fixed 75 ps for the reference path less the divider path, from tt, started the
# ff run 2.5 steps off. A short run of the same deck with the divider edge on the
# source's edge now measures t_ref - t_div on the edge whose conversion the filter
# reads first, so the start holds the supply's settling and the drift at the preset too.
# The filter first runs on edge START_EDGES and reads the compare of edge
# START_EDGES - LOGIC_LATENCY: q is retimed on that compare's falling edge, taken
# into the ones count's flop on the next rising edge, and read by the filter on the
# one after, as the logged e and model/agreement.py's port error pair them.
FIRST_READ = START_EDGES - LOGIC_LATENCY
SKEW_RUN = 1.5e-9  # past that edge's conversion
SETTLE_MAX_STEP = 50e-12  # the TDC misreads its edges at 200 ps and default tolerances
# At trtol 7 the TDC's thresholds move from cycle to cycle and its codes reverse
# at ff, and trtol 1 alone reads the dither step 11% high, so the threshold sweep
# uses the TDC bench's converged tolerances. The settling run stays at trtol 1,
# because reltol 1e-4 doubled its CPU in a cut copy (about 70 CPU minutes over
# the three corners of CI). KLU cuts the factor time of these decks by about 40%.
SWEEP_OPTIONS = "method=trap reltol=1e-4 trtol=1 bypass=1 klu"
SETTLE_OPTIONS = "method=trap trtol=1 bypass=1 klu"
STOP_MET = "condition met: stop"  # ngspice's words when the settled line ends the run
INTERRUPTED = "tran simulation interrupted"

FINE_LINES = ["f%d" % i for i in range(64)]
COARSE_LINES = ["c%d" % k for k in range(5)]
Q_LINES = ["q%d" % k for k in range(17)]
DITHER_LINES = ["d0", "d1", "d2"]


class BenchError(RuntimeError):
    pass


def load_bench(name):
    """Another bench's deck writer, imported from its file."""
    path = ROOT / "benches" / ("%s.py" % name)
    if not path.is_file():
        raise BenchError("benches/%s.py is missing" % name)
    spec = importlib.util.spec_from_file_location("bench_%s" % name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# BLOCK FITS

def fit_dco(corner, runs):
    """Locking band, tuning fit and preset code from transistor DCO runs at the loop's time step."""
    target = N * F_REF
    search = [(band, 32) for band in SEARCH_BANDS]
    found, run = dco.measure_codes(search, DWELL, STEP, settle=SETTLE, name="dco_search")
    runs.append(run)

    bands = np.arange(32)
    mid = np.interp(bands, SEARCH_BANDS, found)
    band = int(bands[np.argmin(np.abs(mid - target))])
    if not found[-1] < target < found[0]:
        raise BenchError("%.4f GHz lies outside the DCO range %.4f..%.4f GHz"
                         % (target / 1e9, found[-1] / 1e9, found[0] / 1e9))

    codes = [(band, 32 - FIT_SPAN), (band, 32), (band, 32 + FIT_SPAN)]
    codes += [(b, 32) for b in (band - 1, band + 1) if 0 <= b < 32]
    fitted, run = dco.measure_codes(codes, DWELL, STEP, settle=SETTLE, name="dco_fit")
    runs.append(run)

    x = np.array([code for _, code in codes[:3]], dtype=float)
    curve, slope, base = np.polyfit(x, fitted[:3], 2)
    roots = np.roots([curve, slope, base - target]).real
    roots = roots[(roots >= 0) & (roots <= 63)]
    if roots.size == 0:
        raise BenchError("band %d does not reach %.4f GHz within its fine codes" % (band, target / 1e9))
    preset = float(roots[np.argmin(np.abs(roots - 32))])
    kdco = -(slope + 2 * curve * preset)
    if kdco <= 0:
        raise BenchError("fine code does not lower the frequency in band %d" % band)

    neighbours = [f for (b, _), f in zip(codes[3:], fitted[3:])]
    if len(neighbours) == 2:
        coarse_step = (neighbours[0] - neighbours[1]) / 2
    else:
        coarse_step = abs(neighbours[0] - fitted[1])
    return {
        "band": band, "preset": preset, "kdco": kdco, "base": base, "slope": slope, "curve": curve,
        "coarse_step": coarse_step, "search": found, "fit": fitted,
    }


def collected(function, corner):
    """function(corner, runs) with a runs list of its own: its value and its runs."""
    runs = []
    return function(corner, runs), runs


def block_fits(corner, runs):
    """The DCO fit and the TDC's thresholds side by side, each in a process of its own."""
    (fit, fit_runs), (thresholds, tdc_runs) = side_by_side([(collected, fit_dco, corner),
                                                            (collected, tdc_thresholds, corner)])
    runs += fit_runs + tdc_runs
    return fit, thresholds


def tdc_thresholds(corner, runs):
    """The 17 thresholds at the corner, from the TDC bench's own sweep and reading.

    The deck runs with the settling run's step and tolerances, so that the model sees
    the TDC as the loop does.
    """
    bench = load_bench("tdc")
    try:
        bench.OPTIONS = SWEEP_OPTIONS
        bench.MAX_STEP = SETTLE_MAX_STEP
        period = bench.PERIOD
        cycles = bench.plan(corner["name"], period=period)
        text = bench.deck(cycles, corner, bench.TAP_NODES, period)
        read = bench.read_sweep
    except AttributeError as error:
        raise BenchError("benches/tdc.py no longer offers %s" % error)
    run = spice.run(text, "tdc_thresholds")
    runs.append(run)
    return read(run.data(), cycles, len(cycles), corner["vdd"], period)["levels"]


# LOGIC

def compile_logic(folder, name, preset_coarse, preset_fine, kp, ki, hold, gain=4096, trim=0, ctrl=CTRL):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL under rtl/")
    image = folder / ("%s.vvp" % name)
    defines = {
        "PRESET_COARSE": preset_coarse, "PRESET_FINE": preset_fine, "KP": kp, "KI": ki,
        "GAIN": gain, "TRIM": trim, "CTRL": ctrl, "HOLD": hold, "QUIET": LOCK_HOLD,
        "TRACE": '"%s_trace.txt"' % name,
    }
    command = ["iverilog", "-g2012", "-o", str(image)]
    command += ["-D%s=%s" % item for item in defines.items()]
    command += [str(HERE / "loop_ctrl.sv")] + sources
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: %s" % result.stdout.strip()[:400])
    return image


def logic_lines(vdd, image, analog_codes, prefix="", initial=None):
    """Bridges and the d_cosim instance between the analog nets and the logic.

    initial gives the level (True is high) of driven lines at the operating point.
    """
    inputs = ["ref"] + list(reversed(Q_LINES)) + ["div"]
    outputs = (["c%d" % k for k in range(4, -1, -1)] + ["f%d" % i for i in range(63, -1, -1)]
               + ["p%d" % k for k in range(4, -1, -1)] + ["s%d" % k for k in range(2, -1, -1)]
               + ["trim1", "trim0", "en", "d2", "d1", "d0", "div_rst_n", "settled"])
    digital_in = " ".join("d_%s" % name for name in inputs)
    digital_out = " ".join("d_%s" % name for name in outputs)
    driven = [name for name in outputs if name in analog_codes]
    targets = [(prefix + name) if initial is None else ("b_" + name) for name in driven]

    # Every bridge and logic event is a breakpoint that drops the integration to first
    # order. The delays keep them out of the TDC's race just after the reference edge.
    lines = [
        ".model to_logic adc_bridge(in_low=%g in_high=%g rise_delay=0.5n fall_delay=0.5n)" % (vdd / 2, vdd / 2),
        ".model from_logic dac_bridge(out_low=0 out_high=%g t_rise=20p t_fall=20p input_load=1e-15)" % vdd,
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=1p" % image.name,
        "alogic_in [%s] [%s] to_logic" % (" ".join(inputs), digital_in),
        "alogic [%s] [%s] logic" % (digital_in, digital_out),
        "alogic_out [%s] [%s] from_logic" % (" ".join("d_%s" % name for name in driven), " ".join(targets)),
    ]
    if initial is not None:
        # The bridges hold 0 at the operating point, before the logic's first event. The
        # lines are set there by .ic through 10 kOhm, which also makes a 20 ps logic edge.
        for name in driven:
            lines.append("rlogic_%s b_%s %s%s 10k" % (name, name, prefix, name))
        lines.append(".ic " + " ".join("v(%s%s)=%g" % (prefix, name, vdd if initial[name] else 0.0)
                                       for name in driven))
    return "\n".join(lines) + "\n"


def register_values(preset, loop):
    preset_fine = int(round(preset * 65536))
    kp = int(round(loop.kp * 65536))
    ki = int(round(loop.ki * 65536))
    if not (0 < kp < 65536 and 0 < ki < 65536):
        raise BenchError("gains %.4f and %.5f do not fit the 0.16 registers" % (loop.kp, loop.ki))
    return preset_fine, kp, ki


# SETTLING RUN

def supply_lines(name, vdd, decap):
    return "\n".join([
        "v%s %s_pin 0 %g" % (name, name, vdd),
        "r%s_pkg %s_pin %s_pkg 0.3" % (name, name, name),
        "l%s_pkg %s_pkg %s 1n" % (name, name, name),
        decap,
    ]) + "\n"


def reference_lines(vdd):
    high = 0.5 / F_REF - SOURCE_EDGE
    return "\n".join([
        "vref_src ref_src 0 pulse(0 %g %g %g %g %g %g)" % (vdd, FIRST_REF, SOURCE_EDGE, SOURCE_EDGE, high, 1 / F_REF),
        "xref_drive ref_src 0 0 vddd vddd ref_in sky130_fd_sc_hd__buf_2",
    ]) + "\n"


def settle_deck(corner, fit, delay, lead, image, stop, name="settle"):
    """The settling deck with the divider's first edge lead ahead of the reference edge at the source."""
    vdd = corner["vdd"]
    fine_ports = " ".join(FINE_LINES)
    phase = N * F_REF * (delay - FIRST_REF + lead)
    params = ("carrier=%.9g fbase=%.9g slope=%.9g curve=%.9g kcoarse=%.9g band=%d vdd=%g"
              % (N * F_REF, fit["base"], fit["slope"], fit["curve"], -fit["coarse_step"], fit["band"], vdd))
    return "\n".join([
        "* loop settling run, behavioural DCO and divider",
        spice.includes().rstrip(),
        spice.kit_cells().rstrip(),
        ".include %s" % (HERE / "dco_model.spice"),
        ".include %s" % (HERE / "divider_model.spice"),
        ".options %s" % SETTLE_OPTIONS,
        "",
        "* SUPPLY",
        supply_lines("vddd", vdd, "xdecap_vddd vddd 0 sky130_fd_pr__cap_mim_m3_1 w=158.0 l=158.0"),
        "* REFERENCE",
        reference_lines(vdd),
        "xrefbuf ref_in 0 0 vddd vddd ref sky130_fd_sc_hd__clkbuf_4",
        "cw_ref ref 0 20f $ 100 um of metal 2 from the reference buffer to the TDC",
        "* Without these the operating point sat with the kit buffers near mid-rail and vddd",
        "* drawing 0.29 A at ff, and the supply then rang up to 2.9 V in the first 2 ns.",
        ".nodeset v(ref_in)=0 v(ref)=0 v(div)=0",
        "",
        "* OSCILLATOR AND DIVIDER",
        "xdco %s %s phase 0 dco_model %s" % (" ".join(COARSE_LINES), fine_ports, params),
        ".ic v(phase)=%.9g" % phase,
        "xdivider phase div vddd 0 divider_model n=%d fref=%g delay=%.6g vdd=%g" % (N, F_REF, delay, vdd),
        "cw_div div 0 20f $ 100 um of metal 2 from the divider to the TDC and the logic",
        "",
        "* TDC",
        "* dither is off in this run, so its inputs sit at code 0",
        "xtdc ref div 0 0 0 %s vddd 0 tdc" % " ".join(Q_LINES),
        "\n".join("cw_%s %s 0 5f $ 25 um of metal 2 to the logic" % (q, q) for q in Q_LINES),
        "",
        "* LOGIC",
        logic_lines(vdd, image, set(COARSE_LINES + FINE_LINES + ["settled"])),
        "rsettled settled 0 1meg",
        "",
        "* The run ends once the wrapper has logged LOCK_HOLD settled cycles in a row, or at stop.",
        spice.control("set xtrtol=1\nstop when v(settled) > %g\ntran %g %g 0 %g" % (vdd / 2, 1e-12, stop, SETTLE_MAX_STEP),
                      ["v(ref)", "v(div)", "v(phase)"], name),
        ".end",
    ]) + "\n"


def start_skew(corner, fit, delay, image, runs):
    """t_ref - t_div at the TDC's ports on the edge the filter reads first, with no lead at the source.

    The divider edge is taken as its ideal time from the phase plus the median delay
    of its output buffer over the run. One edge of the tt run reached the port 10 ps
    early against the others, and the start then fell 1 step short.
    """
    stop = FIRST_REF + FIRST_READ / F_REF + SKEW_RUN
    run = run_deck(settle_deck(corner, fit, delay, 0.0, image, stop, "settle_skew"), "settle_skew")
    runs.append(run)
    data = run.data("settle_skew")
    vdd = corner["vdd"]
    ref = tdc.rises(data["time"], data["v(ref)"], vdd / 2)
    div = tdc.rises(data["time"], data["v(div)"], vdd / 2)
    ideal = measure.phase_edges(data["time"], data["v(phase)"], N, F_REF, delay)
    if ref.size != FIRST_READ + 1 or div.size != ideal.size or div.size == 0:
        raise BenchError("skew run: %d reference edges, %d divider edges for %d in the phase"
                         % (ref.size, div.size, ideal.size))
    buffer = np.median(div - ideal)
    if not 0 < buffer < 0.1 / F_REF:
        raise BenchError("skew run: divider buffer delay of %.3g ps" % (buffer * 1e12))
    nearest = ideal[np.argmin(np.abs(ideal - ref[-1]))] + buffer
    if abs(ref[-1] - nearest) > 0.25 / F_REF:
        raise BenchError("skew run: no divider edge within a quarter period of reference edge %d" % FIRST_READ)
    return ref[-1] - nearest


def settling_plan(corner, fit, loop, thresholds, delay, runs=None):
    """Deck of the behavioural DCO and divider around the transistor TDC and the logic."""
    folder = corner["dir"]
    preset_fine, kp, ki = register_values(fit["preset"] + SETTLE_PRESET_OFFSET, loop)

    # model prediction sets the ceiling of the run length
    def tuning(code):
        return fit["base"] + fit["slope"] * code + fit["curve"] * code * code

    predicted = model_step.run(loop, tuning, preset_fine / 65536.0, SETTLE_START_STEPS * loop.tdc_step, 600,
                               thresholds)
    first = measure.settled_cycle(predicted.error, hold=LOCK_HOLD)
    cycles = max(MIN_SETTLE_CYCLES, int(1.5 * (first or 200)) + LOCK_HOLD)
    stop = FIRST_REF + (cycles + START_EDGES) / F_REF + 0.5 / F_REF + 1e-9  # the trace line of the last edge is written at its falling edge

    image = compile_logic(folder, "settle", fit["band"], preset_fine, kp, ki, hold=SETTLE_HOLD)
    skew = start_skew(corner, fit, delay, image, runs if runs is not None else [])
    return {
        "deck": settle_deck(corner, fit, delay, SETTLE_START_STEPS * loop.tdc_step - skew, image, stop),
        "cycles": cycles,
        "predicted_us": (first / F_REF * 1e6) if first is not None else float("nan"),
        "skew": skew,
        "start": {"fit": fit, "thresholds": thresholds, "delay": delay, "preset": preset_fine / 65536.0,
                  "kp": loop.kp, "ki": loop.ki},
    }


def settling_result(corner, plan, run):
    trace = measure.read_trace(corner["dir"] / "settle_trace.txt")
    settled_at = measure.settle_time(trace["e"], trace["time"], hold=LOCK_HOLD)
    if settled_at is None and trace["e"].size < plan["cycles"]:
        raise BenchError("settling run ended after %d of %d cycles without settling" % (trace["e"].size, plan["cycles"]))

    # MODEL AGREEMENT
    # The edge-by-edge model starts from the error that the TDC ports saw on the
    # compare which the filter read first. A run that did not settle has no step
    # response to compare, so it prints locked = 0 and no model_error_pct.
    edge_model = {}
    if settled_at is not None:
        data = run.data("settle")
        start = plan["start"]
        error = agreement.port_error(data["time"], data["v(ref)"], data["v(div)"], corner["vdd"],
                                     trace["time"][0], LOGIC_LATENCY)
        edge_model = agreement.compare(corner["dir"] / "settle_trace.txt", start["fit"], SEARCH_BANDS,
                                       start["thresholds"], start["delay"], start["preset"], start["kp"],
                                       start["ki"], error, corner["dir"] / "agreement")
        edge_model["start_error_ps"] = error * 1e12
    return {
        "edge_model": edge_model,
        "settle_us": settled_at * 1e6 if settled_at is not None else float("nan"),
        "settled": settled_at is not None,
        "cycles": int(trace["e"].size),
        "initial_e": int(trace["e"][0]),
        "predicted_us": plan["predicted_us"],
        "cpu_s": run.cpu_s,
    }


# TRANSISTOR RUN
#
# The DCO starts from a small imbalance. Its amplitude settles within about 10 ns,
# and its frequency follows the slow bias nodes of the core for longer. A pilot run
# of the same deck with the reference held low after one probe pulse finds when both
# have settled, the DCO frequency at the preset lines after that, and the divider
# edges. The real run starts from the preset corrected by that frequency and places
# reference edge 0 a few TDC steps after the pilot's first divider edge past the
# settling time, moved by the phase that the changed lines add up to by then.

PROBE = 1e-9  # one early reference pulse measures the reference path
PROBE_HIGH = 2e-9
PILOT_STOP = 36e-9
AMPLITUDE_TOLERANCE = 0.003
AMPLITUDE_TAIL = 32  # last DCO cycles of the pilot, whose mean stands for the settled amplitude
FREQUENCY_CYCLES = 16  # tank cycles in each window of the pilot's frequency
FREQUENCY_TOLERANCE = 0.25e6  # about 0.4 fine LSB, or 0.8 ps a reference cycle
TRANSISTOR_CYCLES = 10
FULL_CYCLES = 100  # LOOP_FULL=1: whole transistor settling run, 1 us at about 50 CPU s a cycle
# The Icarus shim of d_cosim reports a time reversal when ngspice rejects an analog
# step that the logic has already passed, and the logic then acts on that edge up to
# the reversal late. The settling run shows one of 25 to 30 ps on each reference
# edge. q holds for half a reference period around the edge and the codes for a
# whole one, so reversals up to 100 ps are counted and printed, and larger ones fail.
COSIM_SLACK = 100e-12
RESPONSE_CYCLES = 3  # last cycles whose drift shows the DCO's answer to the code
TRANSISTOR_HOLD = 2  # the probe edge and edge 0
TRANSISTOR_START_EDGES = 3  # real edges before the filter runs
P_LINES = ["p%d" % k for k in range(5)]
S_LINES = ["s%d" % k for k in range(3)]
LOGIC_OUTPUTS = COARSE_LINES + FINE_LINES + P_LINES + S_LINES + ["trim0", "trim1"] + DITHER_LINES + ["div_rst_n"]
# pll_top's logic ports in order; the bias enable is tied high from the operating point on
TOP_PORTS = (["l" + line for line in COARSE_LINES + FINE_LINES + P_LINES + S_LINES + ["trim0", "trim1"]]
             + ["vddd"] + ["l" + line for line in DITHER_LINES + ["div_rst_n"]])
TANK = ("xtop.xanalog.outp", "xtop.xanalog.outn")
TANK_KICK = 0.05  # V either side of vdd at the start


def reference_pwl(vdd, first=None, cycles=0):
    """The probe pulse, then a reference clock from `first` on, as a PWL at the source."""
    points = [(0.0, 0.0)]

    def pulse(start, high):
        points.extend([(start, 0.0), (start + SOURCE_EDGE, vdd), (start + SOURCE_EDGE + high, vdd),
                       (start + 2 * SOURCE_EDGE + high, 0.0)])

    pulse(PROBE, PROBE_HIGH)
    for k in range(cycles):
        pulse(first + k / F_REF, 0.5 / F_REF - SOURCE_EDGE)
    return "pwl(" + " ".join("%.6e %.4g" % point for point in points) + ")"


def transistor_deck(corner, image, source, stop, name, codes, nodeset="", vectors=()):
    vdd = corner["vdd"]
    vectors = ["v(ref_src)", "v(ref)", "v(div)", "v(xtop.xanalog.clk_div)"] + divider.probes("xtop.xanalog.xdivider") \
        + list(vectors)
    saved = " ".join(vector[2:-1] for vector in vectors)
    return "\n".join([
        "* whole transistor loop, started in lock",
        spice.includes(levels=["dco", "pll_analog", "pll_top"]).rstrip(),
        spice.kit_cells().rstrip(),
        ".options method=trap klu",
        "",
        "* SUPPLIES",
        supply_lines("vdda", vdd, ""),
        supply_lines("vddd", vdd, ""),
        "* REFERENCE",
        "vref_src ref_src 0 %s" % source,
        "xref_drive ref_src 0 0 vddd vddd ref_in sky130_fd_sc_hd__buf_2",
        "",
        "* LOOP",
        "* The bias stays enabled from the operating point on, as it would be in lock. From",
        "* the logic's reset value it needs far longer than this run to start.",
        "xtop ref_in %s ref div %s clk_out vdda vddd 0 pll_top" % (" ".join(TOP_PORTS), " ".join(Q_LINES)),
        "cw_spine clk_out 0 0.5p $ 2.5 mm of clock spine",
        "xspine clk_out 0 0 vddd vddd spine_in sky130_fd_sc_hd__clkbuf_16",
        "* The tank starts from a small imbalance, as no noise starts it in a transient",
        ".ic v(%s)=%g v(%s)=%g" % (TANK[0], vdd + TANK_KICK, TANK[1], vdd - TANK_KICK),
        "",
        "* OPERATING POINT",
        "* With the .ic lines in place, Newton and gmin stepping fail and source stepping takes",
        "* minutes. Node voltages from a plain op run of the same deck, with the logic's lines",
        "* held and the tank balanced, start it near the answer.",
        nodeset.rstrip(),
        "",
        "* LOGIC",
        logic_lines(vdd, image, set(LOGIC_OUTPUTS), prefix="l", initial=codes),
        spice.control("set xtrtol=7\nsave %s\ntran %g %g 0 %g" % (saved, 1e-12, stop, STEP), vectors, name),
        ".end",
    ]) + "\n"


def operating_point(deck, name, runs, free=TANK):
    """Node voltages of a deck's DC operating point, as .nodeset lines.

    op leaves .ic out, so the nodes that it sets are held by sources in this run
    alone, except those in free.
    """
    netlist = deck[:deck.index(".control")]

    # The tank's start imbalance stays out of the plain op. Held there, it drives
    # tens of mA through the coil's DC path, and at ff source stepping then failed.
    held = measure.held_nodes(netlist, free)
    if not held:
        raise BenchError("%s: no .ic line to hold" % name)
    sources = ["vic%d %s 0 %.9g" % (k, node, value) for k, (node, value) in enumerate(held)]
    # With the retuned core, gmin and source stepping both failed at ff, and ngspice's transient
    # op then ran on for over 40 CPU minutes. 10 GOhm from every node lets gmin stepping finish,
    # and should move vtg, which hangs on 19.2 MOhm, by about 2 mV (not measured). Only this op run has it.
    shunt = ".options rshunt=1e10"
    control = [".control", "set num_threads=1", "set filetype=ascii", "op", "write %s.raw" % name, "quit", ".endc"]
    run = spice.run("\n".join([netlist.rstrip()] + sources + [shunt] + control + [".end"]) + "\n", name,
                    cosim_slack=COSIM_SLACK)
    runs.append(run)
    return measure.nodeset_lines(measure.read_operating_point(run.folder / ("%s.raw" % name)))


def start_codes(band, code):
    """Levels of the logic's lines while it holds the presets, N = 32, the default trim and no dither."""
    levels = dco.code_levels(band, code)
    p, s = divider.split(N)
    levels.update({"p%d" % k: bool((p >> k) & 1) for k in range(5)})
    levels.update({"s%d" % k: bool((s >> k) & 1) for k in range(3)})
    levels.update(dco.trim_levels())
    levels["div_rst_n"] = False
    levels.update({line: False for line in DITHER_LINES})
    return levels


def pilot_run(corner, fit, loop, runs):
    """The transistor deck with the reference held low after its probe pulse."""
    vdd = corner["vdd"]
    preset_fine, kp, ki = register_values(fit["preset"], loop)
    code = preset_fine >> 16
    image = compile_logic(corner["dir"], "pilot", fit["band"], preset_fine, kp, ki, hold=TRANSISTOR_HOLD)
    codes = start_codes(fit["band"], code)
    tank = ["v(xtop.xanalog.outp)", "v(xtop.xanalog.outn)"]
    deck = transistor_deck(corner, image, reference_pwl(vdd), PILOT_STOP, "pilot", codes, vectors=tank)
    nodeset = operating_point(deck, "pilot_op", runs)
    run = spice.run(transistor_deck(corner, image, reference_pwl(vdd), PILOT_STOP, "pilot", codes, nodeset, tank),
                    "pilot", cosim_slack=COSIM_SLACK)
    runs.append(run)

    data = run.data("pilot")
    t = data["time"]
    source = wave.crossings(t, data["v(ref_src)"], vdd / 2, "rise")
    port = wave.crossings(t, data["v(ref)"], vdd / 2, "rise")
    if source.size != 1 or port.size != 1:
        raise BenchError("pilot: %d probe edges at the source, %d at the TDC" % (source.size, port.size))

    # AMPLITUDE AND FREQUENCY
    starts, amplitudes = measure.cycle_amplitudes(t, data[tank[0]], data[tank[1]])
    amplitude_at = measure.amplitude_settled(starts, amplitudes, AMPLITUDE_TOLERANCE, AMPLITUDE_TAIL)
    dco_edges = wave.crossings(t, data["v(xtop.xanalog.clk_div)"], vdd / 2, "rise")
    # The frequency is read at the tank's own zero crossings. The divider's input buffer
    # moves the clk_div edges with its 32-cycle pattern, and at ff windows of 16 clk_div
    # cycles alternated by 0.13 to 0.44 MHz where the tank had settled to 5 kHz.
    frequency_at = measure.frequency_settled(starts, FREQUENCY_CYCLES, FREQUENCY_TOLERANCE)
    if amplitude_at is None or frequency_at is None:
        raise BenchError("pilot: the tank has not settled by %.3g ns (amplitude within %.3g%%: %s, frequency "
                         "within %.3g MHz: %s)" % (PILOT_STOP * 1e9, AMPLITUDE_TOLERANCE * 100, amplitude_at,
                                                   FREQUENCY_TOLERANCE / 1e6, frequency_at))
    settled = max(amplitude_at, frequency_at)
    frequency = measure.mean_frequency(starts, settled, PILOT_STOP, FREQUENCY_CYCLES)
    preset = code + (frequency - N * F_REF) / fit["kdco"]
    if not 0 <= preset < 64:
        raise BenchError("pilot: %.4f GHz at fine code %d puts the lock code at %.2f" % (frequency / 1e9, code, preset))

    div = wave.crossings(t, data["v(div)"], vdd / 2, "rise")
    div = div[div > settled]
    if div.size == 0:
        raise BenchError("pilot: no divider edge after the amplitude settles at %.3g ns" % (settled * 1e9))
    z1, pclk = (divider.rises(data, name, vdd) for name in divider.probes("xtop.xanalog.xdivider"))
    delay = divider.delays(dco_edges, z1, pclk, div[:1])
    return {"code": code, "preset": preset, "frequency": frequency, "settled": settled, "amplitude_at": amplitude_at,
            "frequency_at": frequency_at,
            "path": port[0] - source[0], "div": div[0], "div_delay": float(delay[0]), "cpu_s": run.cpu_s}


def transistor_plan(corner, fit, loop, pilot, cycles, runs):
    """The real run from the pilot's preset, reference edge 0 START_STEPS after its divider edge."""
    preset_fine, kp, ki = register_values(pilot["preset"], loop)
    code = preset_fine >> 16

    # A changed line code moves the divider edge by the phase it adds from the start.
    shift = pilot["div"] * fit["kdco"] * (code - pilot["code"]) / (N * F_REF)
    first = pilot["div"] + shift + START_STEPS * loop.tdc_step - pilot["path"] - SOURCE_EDGE / 2
    edges = TRANSISTOR_START_EDGES + cycles
    stop = first + (edges - 1) / F_REF + 0.5 / F_REF + 1e-9  # past the falling edge, where the trace line is written
    source = reference_pwl(corner["vdd"], first, edges)

    image = compile_logic(corner["dir"], "transistor", fit["band"], preset_fine, kp, ki, hold=TRANSISTOR_HOLD)
    codes = start_codes(fit["band"], code)
    nodeset = operating_point(transistor_deck(corner, image, source, stop, "transistor", codes), "transistor_op",
                              runs)
    return {"deck": transistor_deck(corner, image, source, stop, "transistor", codes, nodeset),
            "first": first, "cycles": cycles, "code": code}


def transistor_result(corner, plan, run, tdc_step, fit):
    vdd = corner["vdd"]
    data = run.data("transistor")
    t = data["time"]
    ref = wave.crossings(t, data["v(ref)"], vdd / 2, "rise")
    div = wave.crossings(t, data["v(div)"], vdd / 2, "rise")
    dco_edges = wave.crossings(t, data["v(xtop.xanalog.clk_div)"], vdd / 2, "rise")
    ref = ref[ref > plan["first"]]
    trace = measure.read_trace(corner["dir"] / "transistor_trace.txt", cycles=plan["cycles"])
    settled_at = measure.settle_time(trace["e"], trace["time"], hold=LOCK_HOLD)

    # DCO RESPONSE
    # The code leaves its preset on the first running edge. The drift of the
    # time error before that edge is set against the drift over the last cycles,
    # whose mean code is measured from the trace. Edge 0 is left out: the first
    # reference edges load vddd, and the reference path reached the TDC 3 to 4 ps
    # later in that cycle than in the next ones.
    start = trace["time"][0] + 1e-9
    before, after = measure.drift(ref[1:], div, start, tail=RESPONSE_CYCLES)
    window = (trace["time"] >= ref[-RESPONSE_CYCLES - 1] - 1e-9) & (trace["time"] < ref[-1] - 1e-9)
    if np.count_nonzero(window) != RESPONSE_CYCLES:
        raise BenchError("trace holds %d codes for the last %d cycles" % (np.count_nonzero(window), RESPONSE_CYCLES))
    code_step = float(trace["code"][window].mean() - plan["code"])
    e_start = float(trace["e"][0])
    return {
        "counts_ok": measure.counts_ok(dco_edges, div, ref, N, plan["cycles"]),
        "correction_ok": measure.response_ok(e_start, code_step, before, after, fit["kdco"], N * F_REF,
                                             1 / F_REF),
        "error_shrunk": bool(abs(trace["e"][-3:].mean()) < abs(trace["e"][:3].mean())),
        "drift_before_ps": before * 1e12,
        "drift_after_ps": after * 1e12,
        "drift_expected_ps": -code_step * fit["kdco"] / (N * F_REF) / F_REF * 1e12,
        "code_step": code_step,
        "initial_e": int(trace["e"][0]),
        "start_steps": (ref[0] - div[np.argmin(np.abs(div - ref[0]))]) / tdc_step,
        "fine_moved": float(trace["y"][-1] - trace["y"][0]),
        "settle_us": settled_at * 1e6 if settled_at is not None else float("nan"),
        "settled": settled_at is not None,
        "cpu_s": run.cpu_s,
    }


def run_deck(deck, name):
    return spice.run(deck, name, cosim_slack=COSIM_SLACK)


def run_until_settled(deck, name):
    """run_deck for the settling run, whose stop condition ngspice reports as an interrupted run."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return run_deck(deck, name)
    except spice.SimulationError:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        folder = spice.corner()["dir"]
        log = (folder / ("%s.log" % name)).read_text()
        found, bad = spice.reversals(log, COSIM_SLACK)
        if STOP_MET not in log or [line.strip() for line in bad] != [INTERRUPTED]:
            raise
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return spice.Run(name, log, cpu, folder, found)


def side_by_side(calls):
    """Run (function, *arguments) calls two at a time, each in a process of its own so that its CPU time is its own."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=2, mp_context=context) as pool:
        futures = [pool.submit(*call) for call in calls]
        return [future.result() for future in futures]


def count_deck(corner):
    """A deck that holds the whole transistor loop alone, for its MOSFET count."""
    logic_ports = " ".join("l" + line for line in LOGIC_OUTPUTS) + " len"
    path = corner["dir"] / "count.sp"
    path.write_text("\n".join([
        "* whole transistor loop for the MOSFET count",
        spice.includes(levels=["dco", "pll_analog", "pll_top"]).rstrip(),
        spice.kit_cells().rstrip(),
        "xtop ref_in rst_n %s ref div %s clk_out vdda vddd 0 pll_top" % (logic_ports, " ".join(Q_LINES)),
        ".end",
    ]) + "\n")
    return path


# FIGURES

def show(value):
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, float):
        return "%.6g" % value
    return str(value)


def main():
    corner = spice.corner()
    full = os.environ.get("LOOP_FULL") == "1"
    runs = []
    figures = []
    locked = False
    status = 0
    model_cpu = 0.0
    try:
        figures.append(("mosfets", measure.mosfet_count(count_deck(corner))))

        # BLOCKS AT THE CORNER
        fit, thresholds = block_fits(corner, runs)
        tdc_step = (thresholds[-1] - thresholds[0]) / 16
        loop = model.quantise(model.design(N, F_REF, fit["kdco"], tdc_step, latency=LOGIC_LATENCY,
                                           integral_latency=LOGIC_INTEGRAL_LATENCY))
        figures += [
            ("band", fit["band"]), ("preset_fine", fit["preset"]), ("kdco_khz", fit["kdco"] / 1e3),
            ("coarse_step_mhz", fit["coarse_step"] / 1e6), ("tdc_step_ps", tdc_step * 1e12),
            ("kp", loop.kp), ("ki", loop.ki),
            ("bw_mhz_design", model.bandwidth(loop) / 1e6), ("peaking_db_design", model.peaking_db(loop)),
        ]

        # WHOLE TRANSISTOR LOOP
        pilot = pilot_run(corner, fit, loop, runs)
        figures += [
            ("amplitude_settled_ns_pilot", pilot["amplitude_at"] * 1e9),
            ("frequency_settled_ns_pilot", pilot["frequency_at"] * 1e9),
            ("frequency_ghz_pilot", pilot["frequency"] / 1e9), ("preset_fine_pilot", pilot["preset"]),
            ("div_delay_ps", pilot["div_delay"] * 1e12), ("cpu_s_pilot", pilot["cpu_s"]),
        ]
        if full:
            plan = transistor_plan(corner, fit, loop, pilot, FULL_CYCLES, runs)
            run, = side_by_side([(run_deck, plan["deck"], "transistor")])
            runs.append(run)
            whole = transistor_result(corner, plan, run, tdc_step, fit)
            figures += [
                ("settle_us_transistor", whole["settle_us"]), ("settled_transistor", whole["settled"]),
                ("counts_ok_transistor", whole["counts_ok"]),
                ("correction_ok_transistor", whole["correction_ok"]),
                ("initial_e_transistor", whole["initial_e"]),
                ("start_steps_transistor", whole["start_steps"]), ("cpu_s_transistor", whole["cpu_s"]),
            ]
            locked = whole["settled"] and whole["counts_ok"] and whole["correction_ok"]
        else:
            # ten transistor cycles and the behavioural settling run side by side
            plan = transistor_plan(corner, fit, loop, pilot, TRANSISTOR_CYCLES, runs)
            settling = settling_plan(corner, fit, loop, thresholds, pilot["div_delay"], runs)
            ten_run, settle_run = side_by_side([(run_deck, plan["deck"], "transistor"),
                                             (run_until_settled, settling["deck"], "settle")])
            runs += [ten_run, settle_run]
            ten = transistor_result(corner, plan, ten_run, tdc_step, fit)
            settle = settling_result(corner, settling, settle_run)
            figures += [
                ("counts_ok_transistor", ten["counts_ok"]),
                ("correction_ok_transistor", ten["correction_ok"]),
                ("initial_e_transistor", ten["initial_e"]),
                ("start_steps_transistor", ten["start_steps"]),
                ("fine_moved_transistor", ten["fine_moved"]),
                ("code_step_transistor", ten["code_step"]),
                ("drift_before_ps_transistor", ten["drift_before_ps"]),
                ("drift_after_ps_transistor", ten["drift_after_ps"]),
                ("drift_expected_ps_transistor", ten["drift_expected_ps"]),
                ("error_shrunk_transistor", ten["error_shrunk"]),
                ("cpu_s_transistor", ten["cpu_s"]),
                ("start_skew_ps_behavioural", settling["skew"] * 1e12),
                ("settle_us_behavioural", settle["settle_us"]),
                ("settled_behavioural", settle["settled"]),
                ("cycles_behavioural", settle["cycles"]),
                ("initial_e_behavioural", settle["initial_e"]),
                ("settle_us_model", settle["predicted_us"]),
                ("cpu_s_behavioural", settle["cpu_s"]),
                ("time_reversals_behavioural", len(settle_run.reversals)),
                ("time_reversal_max_ps_behavioural", max(settle_run.reversals, default=0.0) * 1e12),
                ("time_reversals_transistor", len(ten_run.reversals)),
            ]
            edge_model = settle["edge_model"]
            if edge_model:
                figures += [
                    ("start_error_ps_behavioural", edge_model["start_error_ps"]),
                    ("settle_us_edge_model", edge_model["settle_us_edge_model"]),
                    ("initial_e_edge_model", edge_model["initial_e_edge_model"]),
                    ("model_error_pct", edge_model["model_error_pct"]),
                    ("cpu_s_edge_model", edge_model["cpu_s_edge_model"]),
                ]
                model_cpu = edge_model["cpu_s_edge_model"]
            locked = settle["settled"] and ten["counts_ok"] and ten["correction_ok"]
    except (BenchError, spice.SimulationError, measure.LoopError, tdc.MeasurementError,
            wave.MeasurementError, dco.CodeError, divider.MeasurementError, cosim.CosimError, ValueError) as error:
        print("loop bench: %s" % error, file=sys.stderr)
        locked = False
        status = 1

    for name, value in figures:
        print("%s = %s" % (name, show(value)))
    print("locked = %d" % int(locked))
    print("cpu_s = %.1f" % (sum(run.cpu_s for run in runs) + model_cpu))
    return status


if __name__ == "__main__":
    sys.exit(main())

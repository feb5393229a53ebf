#!/usr/bin/env python3
import dataclasses
import importlib.util
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim, edge, jobs, measure, plant, settling  # noqa: E402
from model import loop as linear  # noqa: E402
from yelka import dco, divider, gate, spice, tdc, wave  # noqa: E402
from yelka import loop as loop_measure  # noqa: E402

F_REF = plant.F_REF
RATIOS = (31, 32)
DIV_EDGES = 2  # counted after the first edge that follows the restart
DIV_N = 8  # the clock-to-div path does not depend on N, and N = 8 keeps those edges short
RESTART_LEAD = 10  # DCO cycles before the releasing reference edge
RESTART_STEPS = 25  # a DCO cycle; at tt the restart read within 0.01 cycle and the delay within 2 ps of 50
RESTART_SPAN = 10  # DCO cycles past N within which the first div edge must come
LOCK_CHANGE = 24  # DCO cycles after the release, where N steps to DIV_N, far from every load
LATENCY_FLIP = 8
# The integral path's run writes KP = 0 and KI = 0.5, and flips later, so that
# the accumulator sits on its lower rail when e turns to +17.
INTEGRAL_FLIP = 16
INTEGRAL_KI = 0.5
FILTER_REGISTERS = (cosim.KP, cosim.KI, cosim.K_DESIGN)

# COLD START
LOCK_LIMIT = 3000  # cycles, 30 us
LOCK_HOLD = 64
START_PHASES = 16
SCALES = (0.94, 1.06)  # the measurement runs add cold starts on the table as fitted

# TONE RESPONSE
# Each seed runs the tones twice from one lock, with the modulation's sign turned,
# and takes the mean gain of the pair: the noise that the modulation does not move
# then cancels, which more than halves the spread of a tone's gain for twice the
# cycles. The tones' counts hold whole periods.
TONES = [0.25e6, 0.3125e6, 0.4e6, 0.5e6, 0.8e6, 1.0e6, 1.25e6, 1.5625e6]
TONE_COUNTS = [16000, 16000, 16000, 8000, 6000, 12000, 12000, 8000]
TONE_SEEDS = (1, 2)
SEED_SPREAD_DB = 0.2  # peaking, seed against seed
SEED_SPREAD = 0.05  # bandwidth, seed against seed
# The seeds' spread did not shrink with longer tones (0.28 dB with twice the
# cycles and 0.95 ps), so a spread beyond these is a note and a listed miss
# (tones_seed_agreement in signoff/pending), and the rows judge the seeds' mean.
TONES_NODITHER = [0.5e6, 1.0e6, 2.0e6, 4.0e6, 8.0e6, 12.5e6]
TONE_COUNTS_NODITHER = [600] * 6
AMPLITUDE = 0.8e-12  # reference phase modulation, s peak
TONE_SETTLE = 150
MISFIT_LIMIT = 0.5  # beyond it the response is no linear loop, and the fit is not printed
GAIN_IN_LOCK_LIMIT = 0.15  # G K in lock against K_DESIGN
LOCKED_SETTLE = 400  # cycles after the lock flag before a measurement

# JITTER
JITTER_CYCLES = 1 << 15

# GATE SETTLING
# The model's cold start takes its first reference edge as the bias enable, since the
# CTRL write that sets bias_en completes on the edge before it.
GATE_STOP = 60e-6  # gate run from its start, the enable at gate.ENABLE
GATE_GAP = -0.03  # V, vtg - vbias in the held DCO run, about the sag of the first start-up timer
GATE_CYCLES = 30000  # 300 us, about three times r_gate c_gate
GATE_SEED = 30

# Figures that come from noise, each printed as an estimate
NOISE_FIGURES = ("jitter_ps", "wander_ps", "dco_pn_dbc", "dco_flicker_corner_khz")

# DCO NOISE until the pn bench measures it
DESIGN_NOISE = plant.Noise(dco_dbc=-112.0, flicker_corner=1e6)


class BenchError(RuntimeError):
    pass


def load_bench(name):
    """Another bench's module, imported from its file."""
    path = ROOT / "benches" / ("%s.py" % name)
    if not path.is_file():
        raise BenchError("benches/%s.py is missing" % name)
    spec = importlib.util.spec_from_file_location("bench_%s" % name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# BLOCKS AT THE CORNER

def tdc_levels(corner, runs):
    """Thresholds and dither step at the corner, from the tdc bench's own sweep deck and reading."""
    bench = load_bench("tdc")
    try:
        period = bench.SWEEP_PERIOD
        sweep = bench.plan(corner["name"], period=period)
        cycles = sweep + bench.dither_plan(period)
        text = bench.deck(cycles, corner, bench.PROBES, period)
        read = bench.read_sweep
    except AttributeError as error:
        raise BenchError("benches/tdc.py no longer offers %s" % error)
    run = spice.run(text, "tdc_levels")
    runs.append(run)
    found = read(run.data(), cycles, len(sweep), corner["vdd"], period)
    return np.asarray(found["levels"], dtype=float), float(found["dither_step"])


def restart_run(corner, runs, ratio, then=None):
    """The divider on a kit clock at ratio x f_ref, held in reset and released by a kit flop on a
    reference edge, as the logic's div_rst_n does at pull-in.

    Returns the delay from that reference edge to the first div edge (s and DCO cycles), the
    release and the run's data. With then, N steps to it during the first count."""
    period = 1.0 / (ratio * F_REF)
    first_ref = RESTART_LEAD * period
    plan = [(0.0, ratio)]
    stop = first_ref + (ratio + RESTART_SPAN) * period
    if then:
        plan.append((first_ref + LOCK_CHANGE * period, then))
        stop += (DIV_EDGES + 0.5) * then * period
    name = "div_restart%d" % ratio
    text = divider.clock_deck(ratio * F_REF, plan, None, stop, name, step=period / RESTART_STEPS,
                              reference=(F_REF, first_ref))
    run = spice.run(text, name)
    runs.append(run)
    data = run.data(name)
    vdd = corner["vdd"]
    release = divider.rises(data, "v(rst_n)", vdd)
    if release.size != 1:
        raise BenchError("rst_n rose %d times in the restart run at N = %d" % (release.size, ratio))
    references = divider.rises(data, "v(ref)", vdd)
    delay, cycles = divider.reference_restart(references, release[0], divider.rises(data, "v(div)", vdd),
                                              divider.rises(data, "v(clk)", vdd))
    return delay, cycles, release[0], data


def divider_delay(corner, runs):
    """clk-to-div delay in lock, and the restart at each ratio from the releasing reference edge.

    The first count after reset ran 30 to 35 ps slower at ff than the ones after it, so the
    delay in lock comes from the edges at N = 8 that follow the restart at the higher ratio.
    The restart is kept whole, in DCO cycles from the reference edge to the first div edge."""
    restart, restart_s = {}, {}
    lock = None
    for ratio in RATIOS:
        then = DIV_N if ratio == max(RATIOS) else None
        restart_s[ratio], restart[ratio], release, data = restart_run(corner, runs, ratio, then)
        if not then:
            continue
        vdd = corner["vdd"]
        clk, z1, pclk = (divider.rises(data, column, vdd) for column in ["v(clk)"] + divider.probes())
        edges = divider.rises(data, "v(div)", vdd)
        edges = edges[edges > release][:DIV_EDGES + 1]
        if edges.size < DIV_EDGES + 1:
            raise BenchError("%d div edges after the restart where %d are needed" % (edges.size, DIV_EDGES + 1))
        causes = divider.origins(clk, z1, pclk, edges)
        _, _, counts = divider.periods(clk, edges, divider.falls(data, "v(div)", vdd), causes)
        if list(counts) != [DIV_N] * DIV_EDGES:
            raise BenchError("the periods after the restart counted %s where N = %d was set" % (list(counts), DIV_N))
        values = edges[1:] - causes[1:]
        if np.ptp(values) > 0.1 / (ratio * F_REF):
            raise BenchError("clk-to-div delay spreads over %.3g s after the first edge" % np.ptp(values))
        lock = float(np.mean(values))
    return lock, restart, restart_s


def dco_noise(corner, runs, notes):
    pn = load_bench("pn") if (ROOT / "benches" / "pn.py").is_file() else None
    if pn is None or not hasattr(pn, "dco_noise"):
        notes.append("DCO noise is a design estimate (%.0f dBc/Hz at 1 MHz, 1/f^3 corner at %.0f kHz), "
                     "not a pn bench figure" % (DESIGN_NOISE.dco_dbc, DESIGN_NOISE.flicker_corner / 1e3))
        return DESIGN_NOISE
    found = pn.dco_noise(corner, runs)
    notes.append("DCO noise comes from the pn bench's impulse sensitivity and .noise at this corner, "
                 "itself an estimate")
    return plant.Noise(dco_dbc=float(found["pn_1mhz_dbc"]), flicker_corner=float(found["flicker_corner_hz"]))


def gate_frequency(corner, runs, code, gap, name):
    """The fixture's frequency at one code and its mean vtg - vbias, with vtg held gap (V) from vbias
    by a source on the core's internal node, or left as it is when gap is None.

    Each code has a run of its own, because a band step left the tank's amplitude and frequency
    still moving 8 ns later at ss."""
    loop_bench = load_bench("loop")
    vectors = ["v(outp)", "v(outn)", "v(vbias)", "v(xdco.xcore.vtg)"]
    text, _ = dco.deck([code], loop_bench.DWELL, loop_bench.STEP, corner["vdd"], vectors, name)
    if gap is not None:
        if text.count("\n.control\n") != 1:
            raise BenchError("the DCO fixture's deck has no single control block")
        text = text.replace("\n.control\n", "\nVgate_gap xdco.xcore.vtg vbias dc %g\n.control\n" % gap)
    run = spice.run(text, name)
    runs.append(run)
    data = run.data(name)
    spans = dco.windows(1, loop_bench.DWELL, settle=loop_bench.SETTLE)
    inside = (data["time"] >= spans[0][0]) & (data["time"] <= spans[0][1])
    held = data["v(xdco.xcore.vtg)"][inside] - data["v(vbias)"][inside]
    return float(dco.frequencies(data, spans)[0]), float(np.mean(held))


def gate_settling(corner, runs, found):
    """The plant's movement at each ratio after the bias enable.

    Hz per volt of vtg - vbias at the band and code that hold each ratio, times vtg - vbias
    from the gate run, and past its end the exponential decay fitted to its last part."""
    vdd = corner["vdd"]
    run = spice.run(gate.deck(vdd, GATE_STOP, "gate_wave"), "gate_wave")
    runs.append(run)
    data = run.data("gate_wave")
    hold, error, _ = gate.measure(data, vdd, GATE_STOP)
    times, gaps = settling.gate_gap(data, gate.ENABLE)
    end, tau = settling.decay_fit(times, gaps)

    table = found["table"]
    codes = []
    for ratio in RATIOS:
        band = jobs.nearest_band(table, ratio)
        codes.append((band, int(round(jobs.preset_code(table, band, ratio)))))
    gains, movements = {}, {}
    for ratio, code in zip(RATIOS, codes):
        free, free_gap = gate_frequency(corner, runs, code, None, "gate_dco_free_n%d" % ratio)
        held, held_gap = gate_frequency(corner, runs, code, GATE_GAP, "gate_dco_held_n%d" % ratio)
        # The free run's vbias sits about 1 mV off vtg once the tank swings, so the gain takes the
        # difference of the two runs' readings.
        if abs(held_gap - GATE_GAP) > 1e-3 or abs(free_gap) > 0.2 * abs(GATE_GAP):
            raise BenchError("vtg - vbias read %.2f mV free and %.2f mV held at %.0f mV, N = %d"
                             % (free_gap * 1e3, held_gap * 1e3, GATE_GAP * 1e3, ratio))
        gains[ratio] = settling.hz_per_volt(free, held, held_gap - free_gap)
        movements[ratio] = plant.Movement(times, gains[ratio] * gaps, gains[ratio] * end, tau)
    return {"hold": hold, "error": error, "tau": tau, "end": end, "stop": times[-1], "codes": codes,
            "gains": gains, "movements": movements}


def blocks(corner, runs, notes):
    loop_bench = load_bench("loop")
    fit = loop_bench.fit_dco(corner, runs)
    thresholds, dither = tdc_levels(corner, runs)
    table = plant.band_table(loop_bench.SEARCH_BANDS, fit["search"], fit["band"], fit["base"], fit["slope"],
                             fit["curve"])
    delay, restart, restart_s = divider_delay(corner, runs)
    found = {"fit": fit, "table": table, "tdc": plant.Tdc(thresholds, dither), "delay": delay,
             "restart": restart, "restart_s": restart_s, "noise": dco_noise(corner, runs, notes)}
    found["gate"] = gate_settling(corner, runs, found)
    return found


# JOBS

def base_job(found, ratio, noise=True, seed=1, dither=True, scale=1.0, start=0.0):
    return {
        "table": found["table"].scaled(scale).to_dict(), "tdc": found["tdc"].to_dict(), "delay": found["delay"],
        "restart": found["restart"],
        "noise": found["noise"].to_dict() if noise else None, "seed": seed, "start_offset": start,
        "writes": cosim.cold_writes(ratio, dither=dither), "cold": True, "limit": LOCK_LIMIT, "hold": LOCK_HOLD,
    }


def plan(found):
    table = found["table"]
    band = jobs.nearest_band(table, 32)
    latency = dict(base_job(found, 32, noise=False), kind="latency", cold=False, flip=LATENCY_FLIP,
                   cycles=LATENCY_FLIP + 12, reads=list(FILTER_REGISTERS),
                   writes=cosim.track_writes(band, jobs.preset_code(table, band, 32), 32))
    integral = dict(latency, flip=INTEGRAL_FLIP, cycles=INTEGRAL_FLIP + 12, reads=[],
                    writes=cosim.track_writes(band, jobs.preset_code(table, band, 32), 32, kp=0.0, ki=INTEGRAL_KI))
    plans = [("latency", 32, True, latency), ("latency", 32, "integral", integral)]
    for ratio in RATIOS:
        runs = [(seed, sign) for seed in TONE_SEEDS for sign in (1, -1)] + [(None, 1)]
        for seed, sign in runs:
            dither = seed is not None
            tones, counts = (TONES, TONE_COUNTS) if dither else (TONES_NODITHER, TONE_COUNTS_NODITHER)
            tone_cycles = LOCKED_SETTLE + sum(TONE_SETTLE + count for count in counts)
            job = dict(base_job(found, ratio, seed=10 + ratio, dither=dither), kind="tones", frequencies=tones,
                       counts=counts, amplitude=sign * AMPLITUDE, settle=TONE_SETTLE, dither=dither,
                       tone_seed=seed, settle_first=LOCKED_SETTLE, cycles_max=LOCK_LIMIT + tone_cycles + 64,
                       reads=[cosim.GAIN])
            plans.append(("tones", ratio, (seed, sign) if dither else False, job))
        # one noiseless run shows the wander, at the higher ratio
        for noise in (True, False) if ratio == max(RATIOS) else (True,):
            job = dict(base_job(found, ratio, noise=noise, seed=20 + ratio), kind="track",
                       cycles=LOCKED_SETTLE + JITTER_CYCLES, settle_first=LOCKED_SETTLE,
                       cycles_max=LOCK_LIMIT + LOCKED_SETTLE + JITTER_CYCLES + 64)
            plans.append(("jitter" if noise else "wander", ratio, True, job))
    for ratio in RATIOS:
        for scale in SCALES:
            for phase in range(START_PHASES):
                start = (phase / START_PHASES - 0.5) / F_REF
                job = dict(base_job(found, ratio, seed=100 + phase, scale=scale, start=start), kind="cold",
                           cold=False, cycles_max=LOCK_LIMIT + 8)
                plans.append(("lock", ratio, (scale, phase), job))
    for ratio in RATIOS:
        job = dict(base_job(found, ratio, seed=GATE_SEED + ratio), kind="moving", cold=False, cycles=GATE_CYCLES,
                   cycles_max=GATE_CYCLES + 8, movement=found["gate"]["movements"][ratio].to_dict())
        plans.append(("moving", ratio, True, job))
    return plans


# FIGURES

def designed_loop(found, ratio, registers, latency, integral_latency, gain=None):
    """The loop that the logic's registers describe, at the band and code that hold ratio x f_ref."""
    table = found["table"]
    band = jobs.nearest_band(table, ratio)
    lsb = jobs.local_lsb(table, band, jobs.preset_code(table, band, ratio))
    loop = linear.Loop(ratio, F_REF, lsb, found["tdc"].step, registers[cosim.KP] / 65536,
                       registers[cosim.KI] / 65536, latency=latency, integral_latency=integral_latency)
    if gain is None:
        gain = registers[cosim.K_DESIGN] / 65536 / loop.normalised_gain
    return dataclasses.replace(loop, gain=gain)


def response_figures(frequencies, gains, loop, suffix):
    """The tones' own bandwidth and peaking, with the linear loop fitted to them beside.

    The fit scales the proportional and integral paths apart, and it is printed as a
    cross-check only. Returns the figures, the problems with the reading and the notes."""
    figures, problems = [], []
    name = suffix.replace("_", " without ")
    try:
        figures.append(("bw_mhz" + suffix, measure.bandwidth(frequencies, gains) / 1e6))
    except measure.MeasurementError as error:
        problems.append("no bandwidth from the tones%s: %s" % (name, error))
    figures.append(("peaking_db" + suffix, measure.peaking_db(gains)))
    try:
        fitted, misfit = measure.fit_loop(frequencies, gains, loop, integral=True)
    except measure.MeasurementError as error:
        return figures, problems, ["no loop fits the tones%s: %s" % (name, error)]
    if misfit > MISFIT_LIMIT:
        return figures, problems, ["the tones%s miss the fitted loop by %.0f%%" % (name, misfit * 100)]
    figures += [
        ("bw_mhz_fit" + suffix, linear.bandwidth(fitted) / 1e6),
        ("peaking_db_fit" + suffix, linear.peaking_db(fitted)),
        ("kp_scale_fit" + suffix, fitted.kp / loop.kp),
        ("ki_scale_fit" + suffix, fitted.ki / loop.ki),
        ("fit_error_pct" + suffix, misfit * 100),
    ]
    return figures, problems, []


def gain_in_lock(found, results, ratio, registers):
    """G K in lock against K_DESIGN, and the TDC's gain in lock against its mean step.

    Both come from the slope of e on the TDC's input over the tone runs, with the
    DCO's step at the lock's mean code."""
    slope = np.mean([result["error_slope"] for result in results])
    table = found["table"]
    band = results[0]["band"]
    code = np.mean([result["fine_mean"] for result in results])
    lsb = table.frequency(band, code - 0.5) - table.frequency(band, code + 0.5)
    gain = results[0]["registers"][cosim.GAIN] / 4096
    normalised = measure.normalised_in_lock(slope, gain, lsb, ratio)
    return normalised / (registers[cosim.K_DESIGN] / 65536), slope * found["tdc"].step / 2


def gate_figures(settling_found, moving, figures, problems, notes):
    """Figures of the cold starts on the moving plant; False when a run gives no lock-drop count."""
    times = np.arange(GATE_CYCLES) / F_REF
    shifts = [settling.largest([movement(time) for time in times])
              for movement in settling_found["movements"].values()]
    figures += [("gate_hold_us", settling_found["hold"] * 1e6), ("gate_error_mv", settling_found["error"] * 1e3),
                ("gate_tau_us", settling_found["tau"] * 1e6),
                *[("gate_khz_per_mv_n%d" % ratio, gain / 1e6) for ratio, gain in settling_found["gains"].items()],
                ("gate_shift_mhz", settling.largest(shifts) / 1e6)]
    notes.append("the moving plant takes vtg - vbias from the gate run to %.1f us after the enable and a decay "
                 "of %.1f us fitted to its last %.0f us beyond" % (settling_found["stop"] * 1e6,
                                                                   settling_found["tau"] * 1e6, settling.TAIL * 1e6))
    drops, counted, cpu = 0, True, 0.0
    for ratio in RATIOS:
        result = moving.get(ratio)
        if result is None or "failed" in result:
            problems.append("moving-plant cold start at N = %d: %s" % (ratio, (result or {}).get("failed", "no result")))
            counted = False
            continue
        cpu += result["cpu_s"]
        first, fell = settling.lock_drops(result["locked"])
        if first is None:
            problems.append("moving-plant cold start at N = %d never locked in %d cycles (band %d, fine %d, "
                            "cal_fail %d)" % (ratio, GATE_CYCLES, result["bands"][-1], result["fine"][-1],
                                              result["cal_fail"][-1]))
            counted = False
            continue
        held = measure.lock_cycle(result["locked"])
        fine = result["fine"][first:]
        figures += [("gate_lock_us_n%d" % ratio, first / F_REF * 1e6), ("gate_lock_drops_n%d" % ratio, fell),
                    ("gate_band_steps_n%d" % ratio, int(np.count_nonzero(np.diff(result["bands"][first:])))),
                    ("gate_fine_low_n%d" % ratio, int(fine.min())), ("gate_fine_high_n%d" % ratio, int(fine.max()))]
        if held is None:
            problems.append("moving-plant cold start at N = %d ended out of lock" % ratio)
        else:
            figures.append(("gate_relock_us_n%d" % ratio, held / F_REF * 1e6))
        if result["cal_fail"].any():
            problems.append("moving-plant cold start at N = %d raised cal_fail" % ratio)
        drops += fell
    figures.append(("cpu_s_moving", cpu))
    if counted:
        figures.append(("gate_lock_drops", drops))
    return counted


def show(value):
    if isinstance(value, (float, np.floating)):
        return "%.6g" % value
    return str(value)


def main():
    corner = spice.corner()
    runs = []
    notes = []
    figures = []
    problems = []
    status = 0
    cosim_cpu = 0.0
    try:
        found = blocks(corner, runs, notes)
        figures += [
            ("band", found["fit"]["band"]), ("kdco_khz", found["table"].lsb / 1e3),
            ("coarse_step_mhz", found["fit"]["coarse_step"] / 1e6),
            ("tdc_step_ps", found["tdc"].step * 1e12), ("dither_step_ps", found["tdc"].dither_step * 1e12),
            ("dither_ratio", 8 * found["tdc"].dither_step / found["tdc"].step),
            ("tdc_middle_step_ps", (found["tdc"].thresholds[9] - found["tdc"].thresholds[7]) / 2 * 1e12),
            ("tdc_code_narrowest_ps", np.diff(found["tdc"].thresholds).min() * 1e12),
            ("tdc_code_widest_ps", np.diff(found["tdc"].thresholds).max() * 1e12),
            ("div_delay_ps", found["delay"] * 1e12),
            *[("restart_%s_n%d" % (unit, n), value) for n in RATIOS for unit, value in
              (("cycles", found["restart"][n]), ("ns", found["restart_s"][n] * 1e9))],
            ("dco_pn_dbc", found["noise"].dco_dbc),
            ("dco_flicker_corner_khz", found["noise"].flicker_corner / 1e3),
        ]

        plans = plan(found)
        results, cosim_cpu = cosim.simulate("model.cosim_top", [job for *_, job in plans], corner["dir"] / "cosim")
        latency = measure.latency(results[0]["fine"], results[0]["flip"])
        integral_latency = measure.latency(results[1]["fine"], results[1]["flip"])
        registers = results[0]["registers"]
        figures += [("latency_cycles", latency), ("integral_latency_cycles", integral_latency),
                    ("kp", registers[cosim.KP] / 65536),
                    ("ki", registers[cosim.KI] / 65536), ("k_design", registers[cosim.K_DESIGN] / 65536)]

        lock_times = []
        beyond = 0
        measured = {}
        moving = {}
        for (kind, ratio, detail, _), result in zip(plans[1:], results[1:]):
            if kind == "moving":
                moving[ratio] = result
                continue
            if kind != "lock":
                measured[kind, ratio, detail] = result
                # the dithered measurement runs start cold on the table as fitted
                if kind != "latency" and detail in (True, (TONE_SEEDS[0], 1)):
                    lock_times.append(result["lock_cycle"] / F_REF if "lock_cycle" in result else None)
                continue
            # A scaled table that no band of which reaches the target must end in cal_fail.
            scaled = found["table"].scaled(detail[0])
            if not any(edge.holds_target(scaled, band, ratio) for band in range(plant.BANDS)):
                beyond += 1
                if not result["cal_fail"][-1]:
                    lock_times.append(None)
                    problems.append("cold start at N = %d, table x %.2f, start phase %d/16: the target is beyond "
                                    "every band and cal_fail never rose" % (ratio, detail[0], detail[1]))
                continue
            cycle = result["lock_cycle"]
            lock_times.append(None if cycle is None else cycle / F_REF)
            if cycle is None:
                problems.append("cold start at N = %d, table x %.2f, start phase %d/16: no lock, band %d, "
                                "fine %d, cal_fail %d" % (ratio, detail[0], detail[1], result["bands"][-1],
                                                          result["fine"][-1], result["cal_fail"][-1]))

        undecided = []
        for ratio in RATIOS:
            figures.append(("ratio", ratio))
            design = designed_loop(found, ratio, registers, latency, integral_latency)
            figures.append(("bw_mhz_design", linear.bandwidth(design) / 1e6))
            tone_runs = [measured["tones", ratio, (seed, sign)] for seed in TONE_SEEDS for sign in (1, -1)]
            failed = ["%s" % result["failed"] for result in tone_runs if "failed" in result]
            unlocked = [np.count_nonzero(result["locked"] == 0) for result in tone_runs if "failed" not in result]
            if failed or any(unlocked):
                problems.append("tone runs at N = %d: %s" % (ratio, "; ".join(failed) or "the loop left lock in %d "
                                                             "cycles" % sum(unlocked)))
            else:
                frequencies = np.array(TONES)
                pairs = [(np.array(tone_runs[2 * i]["gains"]) + np.array(tone_runs[2 * i + 1]["gains"])) / 2
                         for i in range(len(TONE_SEEDS))]
                gains = np.mean(pairs, axis=0)
                gain = tone_runs[0]["registers"][cosim.GAIN] / 4096
                loop = designed_loop(found, ratio, registers, latency, integral_latency, gain)
                in_lock, tdc_in_lock = gain_in_lock(found, tone_runs, ratio, registers)
                figures += [("gain_error_pct", (gain / design.gain - 1) * 100), ("tdc_gain_in_lock", tdc_in_lock),
                            ("gain_in_lock_ratio", in_lock)]
                if abs(in_lock - 1) > GAIN_IN_LOCK_LIMIT:
                    problems.append("the loop gain in lock at N = %d is %.3f of design" % (ratio, in_lock))
                found_figures, found_problems, remarks = response_figures(frequencies, gains, loop, "")
                notes.extend("tone runs at N = %d: %s" % (ratio, remark) for remark in remarks)
                scales = dict(found_figures)
                if "kp_scale_fit" in scales:
                    found_figures.append(("gain_in_lock_ratio_fit", scales["kp_scale_fit"] * gain / design.gain))
                try:
                    spread, spread_db = measure.seed_spread(frequencies, pairs)
                except measure.MeasurementError as error:
                    found_problems.append("a seed's own tones give no bandwidth: %s" % error)
                else:
                    figures += [("seed_spread_bw_pct", spread * 100), ("seed_spread_peaking_db", spread_db)]
                    if spread > SEED_SPREAD or spread_db > SEED_SPREAD_DB:
                        notes.append("tone runs at N = %d: the seeds' readings differ by %.1f%% in bandwidth and "
                                     "%.2f dB in peaking, beyond %.0f%% and %.1f dB, and bw_mhz and peaking_db are "
                                     "their mean (tones_seed_agreement in signoff/pending)"
                                     % (ratio, spread * 100, spread_db, SEED_SPREAD * 100, SEED_SPREAD_DB))
                if found_problems:
                    # an undecided reading is not judged
                    found_figures = [(name, value) for name, value in found_figures
                                     if name not in ("bw_mhz", "peaking_db")]
                figures += found_figures
                problems += ["tone runs at N = %d: %s" % (ratio, problem) for problem in found_problems]
            if not {"bw_mhz", "peaking_db"} <= {name for name, _ in figures[figures.index(("ratio", ratio)):]}:
                # a row judged on the other ratio alone would pass unseen
                undecided.append(ratio)

            result = measured["tones", ratio, False]
            if "failed" in result:
                problems.append("tone run at N = %d, nodither: %s" % (ratio, result["failed"]))
            elif not np.all(result["locked"]):
                problems.append("tone run at N = %d, nodither: the loop left lock during the tones in %d cycles"
                                % (ratio, np.count_nonzero(result["locked"] == 0)))
            else:
                gain = result["registers"][cosim.GAIN] / 4096
                loop = designed_loop(found, ratio, registers, latency, integral_latency, gain)
                figures.append(("gain_error_pct_nodither", (gain / design.gain - 1) * 100))
                try:
                    found_figures, remarks, more = response_figures(np.array(TONES_NODITHER), result["gains"], loop,
                                                                    "_nodither")
                except measure.MeasurementError as error:
                    found_figures, remarks, more = [], [str(error)], []
                figures += found_figures
                notes.extend("tone run at N = %d: %s" % (ratio, remark) for remark in remarks + more)
            for kind in ("jitter", "wander"):
                if (kind, ratio, True) not in measured:
                    continue
                result = measured[kind, ratio, True]
                if "failed" in result:
                    problems.append("%s run at N = %d: %s" % (kind, ratio, result["failed"]))
                    continue
                if not np.all(result["locked"]):
                    problems.append("%s run at N = %d: the loop left lock in %d cycles"
                                    % (kind, ratio, np.count_nonzero(result["locked"] == 0)))
                    continue
                figures.append(("%s_ps" % kind, measure.integrated_jitter(result["error"]) * 1e12))

        settled = gate_figures(found["gate"], moving, figures, problems, notes)

        if undecided:
            raise BenchError("no bandwidth and peaking from the tones at N = %s"
                             % " and ".join("%d" % ratio for ratio in undecided))

        slowest = measure.slowest(lock_times)
        failed = sum(time is None for time in lock_times)
        figures += [("lock_starts", len(lock_times)), ("lock_beyond_range", beyond), ("lock_missed", failed),
                    ("lock_us", min(slowest, LOCK_LIMIT / F_REF) * 1e6)]
        if beyond:
            notes.append("%d cold starts had a scaled band table that reaches the target in no band; they count "
                         "only when they fail to end in cal_fail" % beyond)
        if failed:
            notes.append("%d of %d cold starts did not lock within %.0f us, and lock_us stands at that limit"
                         % (failed, len(lock_times), LOCK_LIMIT / F_REF * 1e6))
        if not settled:
            status = 1
    except (BenchError, spice.SimulationError, cosim.CosimError, measure.MeasurementError, plant.PlantError,
            tdc.MeasurementError, wave.MeasurementError, dco.CodeError, divider.MeasurementError,
            loop_measure.LoopError, ValueError, KeyError) as error:
        print("model bench: %s" % error, file=sys.stderr)
        status = 1

    for problem in problems:
        print("model bench: %s" % problem, file=sys.stderr)
    for name, value in figures:
        print("%s = %s" % (name, show(value)))
    printed = {name for name, _ in figures}
    estimates = [name for name in NOISE_FIGURES if name in printed]
    if estimates:
        notes.append("%s are estimates, because ngspice's devices are silent in transient and the model draws "
                     "DCO, reference and TDC noise of its own" % ", ".join(estimates))
    if "wander_ps" in printed:
        notes.append("wander_ps is jitter_ps's band in a noiseless run and is not random jitter")
    for note in notes:
        print("note: %s" % note)
    groups = {}
    for run in runs:
        group = run.name.split("_")[0]
        groups[group] = groups.get(group, 0.0) + run.cpu_s
    for group, cpu in groups.items():
        print("cpu_s_%s = %.1f" % (group, cpu))
    print("cpu_s_model = %.1f" % cosim_cpu)
    print("cpu_s = %.1f" % (sum(run.cpu_s for run in runs) + cosim_cpu))
    return status


if __name__ == "__main__":
    sys.exit(main())

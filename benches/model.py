#!/usr/bin/env python3
import dataclasses
import importlib.util
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim, jobs, measure, plant  # noqa: E402
from model import loop as linear  # noqa: E402
from yelka import dco, divider, spice, tdc, wave  # noqa: E402
from yelka import loop as loop_measure  # noqa: E402

RATIOS = (31, 32)
LOGIC_LATENCY = 2  # reference edges from a TDC compare to the fine lines
DIV_EDGES = 2
LATENCY_FLIP = 8

# TONE RESPONSE
TONES = [0.2e6, 0.4e6, 0.6e6, 0.8e6, 1.0e6, 1.25e6, 1.6e6, 2.0e6, 3.0e6, 5.0e6, 8.0e6]
AMPLITUDE = 0.8e-12  # reference phase modulation, s peak
TONE_SETTLE = 150
TONE_PERIODS = 6
TONE_LEAST = 1500

# JITTER
JITTER_CYCLES = 1 << 15
JITTER_SETTLE = 600

# DCO NOISE, design values until the pn bench measures them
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

def blocks(corner, runs, notes):
    loop_bench = load_bench("loop")
    fit = loop_bench.fit_dco(corner, runs)
    thresholds = np.asarray(loop_bench.tdc_thresholds(corner, runs), dtype=float)
    table = plant.band_table(loop_bench.SEARCH_BANDS, fit["search"], fit["band"], fit["base"], fit["slope"],
                             fit["curve"])
    step = (thresholds[-1] - thresholds[0]) / (plant.THRESHOLDS - 1)

    delay, run = divider.measure_delay(32 * plant.F_REF, n=32, edges=DIV_EDGES, name="div_delay")
    runs.append(run)

    # The TDC has no dither ports yet, so its dither step is the design value.
    dither_step = step / 8
    notes.append("the TDC dither step is the design value, an eighth of the measured mean step")

    pn = ROOT / "benches" / "pn.py"
    noise = DESIGN_NOISE
    if pn.is_file() and hasattr(load_bench("pn"), "dco_noise"):
        measured = load_bench("pn").dco_noise(corner, runs)
        noise = plant.Noise(dco_dbc=measured["pn_1mhz_dbc"], flicker_corner=measured["flicker_corner_hz"])
        notes.append("DCO noise is a schematic estimate from the pn bench's impulse sensitivity and .noise")
    else:
        notes.append("DCO noise is a design estimate (L(1 MHz) of %.0f dBc/Hz, 1/f^3 corner %.0f kHz), "
                     "not yet measured by the pn bench" % (noise.dco_dbc, noise.flicker_corner / 1e3))
    return {"fit": fit, "table": table, "tdc": plant.Tdc(thresholds, dither_step), "delay": delay,
            "noise": noise}


# JOBS

def gains(found, ratio):
    """Tracking gains of the linear design at the band and code that hold ratio x f_ref."""
    table = found["table"]
    band = jobs.nearest_band(table, ratio)
    lsb = jobs.local_lsb(table, band, jobs.preset_code(table, band, ratio))
    return linear.quantise(linear.design(ratio, plant.F_REF, lsb, found["tdc"].step, latency=LOGIC_LATENCY))


def base_job(found, ratio, noise=True, seed=1, dither=True):
    table = found["table"]
    band = jobs.nearest_band(table, ratio)
    preset = jobs.preset_code(table, band, ratio)
    loop = gains(found, ratio)
    writes = cosim.track_writes(band, preset, ratio, kp=loop.kp, ki=loop.ki, dither=dither)
    return {
        "table": table.to_dict(), "tdc": found["tdc"].to_dict(), "delay": found["delay"],
        "noise": found["noise"].to_dict() if noise else None, "seed": seed, "band": band, "preset": preset,
        "start_offset": -2 * found["tdc"].step, "writes": writes,
    }


def plan(found):
    latency = dict(base_job(found, 32, noise=False), kind="latency", flip=LATENCY_FLIP, cycles=LATENCY_FLIP + 12)
    plans = [("latency", 32, True, latency)]
    for ratio in RATIOS:
        for dither in (True, False):
            job = dict(base_job(found, ratio, seed=10 + ratio, dither=dither), kind="tones", frequencies=TONES,
                       amplitude=AMPLITUDE, settle=TONE_SETTLE, periods=TONE_PERIODS, least=TONE_LEAST,
                       settle_first=400)
            job["cycles_max"] = 400 + sum(TONE_SETTLE + tone_count(f) for f in TONES) + 8
            plans.append(("tones", ratio, dither, job))
        for noise in (True, False):
            job = dict(base_job(found, ratio, noise=noise, seed=20 + ratio), kind="track",
                       cycles=JITTER_SETTLE + JITTER_CYCLES, settle_first=JITTER_SETTLE,
                       cycles_max=JITTER_SETTLE + JITTER_CYCLES + 8)
            plans.append(("jitter" if noise else "wander", ratio, True, job))
    return plans


def tone_count(frequency):
    cycle = plant.F_REF / frequency
    return int(np.ceil(max(TONE_PERIODS * cycle, TONE_LEAST) / cycle) * cycle)


# FIGURES

def show(value):
    if isinstance(value, float):
        return "%.6g" % value
    return str(value)


def main():
    corner = spice.corner()
    runs = []
    notes = []
    figures = []
    status = 0
    cosim_cpu = 0.0
    try:
        found = blocks(corner, runs, notes)
        fit = found["fit"]
        figures += [
            ("band", fit["band"]), ("kdco_khz", found["table"].lsb / 1e3),
            ("tdc_step_ps", found["tdc"].step * 1e12), ("dither_step_ps", found["tdc"].dither_step * 1e12),
            ("div_delay_ps", found["delay"] * 1e12), ("dco_pn_dbc", found["noise"].dco_dbc),
            ("latency_design", LOGIC_LATENCY),
        ]

        plans = plan(found)
        results, cosim_cpu = cosim.simulate("model.cosim_top", [job for *_, job in plans],
                                            corner["dir"] / "cosim")
        latency = measure.latency(results[0]["fine"], results[0]["flip"])
        figures.append(("latency_measured", latency))
        by_ratio = {ratio: [] for ratio in RATIOS}
        for (kind, ratio, dither, _), result in zip(plans[1:], results[1:]):
            by_ratio[ratio].append((kind, dither, result))

        for ratio in RATIOS:
            loop = gains(found, ratio)
            written = dataclasses.replace(loop, latency=latency)
            figures += [("ratio", ratio), ("kp", loop.kp), ("ki", loop.ki),
                        ("bw_mhz_design", linear.bandwidth(loop) / 1e6),
                        ("peaking_db_design", linear.peaking_db(loop))]
            for kind, dither, result in by_ratio[ratio]:
                if kind == "tones":
                    suffix = "" if dither else "_nodither"
                    figures += response_figures(result, written, suffix)
                elif kind == "jitter":
                    figures.append(("jitter_ps", measure.integrated_jitter(result["error"]) * 1e12))
                else:
                    figures.append(("wander_ps", measure.integrated_jitter(result["error"]) * 1e12))
        notes.append("jitter_ps is a model estimate with DCO, reference and TDC noise; wander_ps is the same "
                     "band of a noiseless run, which is not random jitter")
    except (BenchError, spice.SimulationError, cosim.CosimError, measure.MeasurementError, plant.PlantError,
            tdc.MeasurementError, wave.MeasurementError, dco.CodeError, divider.MeasurementError,
            loop_measure.LoopError, ValueError) as error:
        print("model bench: %s" % error, file=sys.stderr)
        status = 1

    for name, value in figures:
        print("%s = %s" % (name, show(value)))
    for note in notes:
        print("note: %s" % note)
    print("cpu_s = %.1f" % (sum(run.cpu_s for run in runs) + cosim_cpu))
    return status


def response_figures(result, loop, suffix):
    """Bandwidth and peaking of the linear loop fitted to the tones, and the tones' own reading."""
    frequencies = np.array(result["frequencies"])
    gains = np.array(result["gains"])
    fitted, misfit = measure.fit_loop(frequencies, gains, loop)
    figures = [
        ("bw_mhz" + suffix, linear.bandwidth(fitted) / 1e6),
        ("peaking_db" + suffix, linear.peaking_db(fitted)),
        ("gain_scale" + suffix, fitted.kp / loop.kp),
        ("fit_error_pct" + suffix, misfit * 100),
    ]
    try:
        figures.append(("bw_mhz_tones" + suffix, measure.bandwidth(frequencies, gains) / 1e6))
    except measure.MeasurementError:
        figures.append(("bw_above_mhz_tones" + suffix, frequencies[-1] / 1e6))
    figures.append(("peaking_db_tones" + suffix, measure.peaking_db(gains)))
    return figures


if __name__ == "__main__":
    sys.exit(main())

import numpy as np

from model import cosim, plant
from yelka import loop as loop_measure
from yelka import wave

BOUND = 1  # half steps, the settled band of e
HOLD = 64  # settled cycles that close a run, as in the loop bench
EXTRA_CYCLES = 64  # the model runs this much past the transistor record


class AgreementError(ValueError):
    pass


def _errors(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise AgreementError("%s needs at least two cycles" % name)
    if not np.all(np.isfinite(values)):
        raise AgreementError("%s holds a value that is not finite" % name)
    return values


def settled_from(e, bound=BOUND):
    """First cycle from which abs(e) <= bound to the end of the record (the length if the last is outside)."""
    outside = np.nonzero(np.abs(e) > bound)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


# FIGURE

def model_error_pct(model, transistor, bound=BOUND):
    """Model error on a phase step (%).

    model and transistor hold the phase error e of each reference cycle, in half TDC
    steps, from the first cycle on which the filter runs. The figure is

        100 sqrt(mean over k < K of (e_model[k] - e_transistor[k])^2) / abs(e_transistor[0])

    that is, the rms difference of the two phase-error trajectories over the step
    response, in percent of the initial step. K is the later of the two cycles from
    which abs(e) <= bound holds to the end of each record, and at most the shorter
    record. The transistor run must start outside the bound and settle within its
    record, and the model record must reach its settling cycle.
    """
    model = _errors(model, "the model record")
    transistor = _errors(transistor, "the transistor record")
    if abs(transistor[0]) <= bound:
        raise AgreementError("the transistor run starts at e = %g, inside the settled band" % transistor[0])
    settled = settled_from(transistor, bound)
    if settled >= transistor.size:
        raise AgreementError("the transistor run never settles within its %d cycles" % transistor.size)
    if model.size < settled:
        raise AgreementError("the model record of %d cycles ends before the transistor run settles at cycle %d"
                             % (model.size, settled))
    window = min(max(settled, settled_from(model, bound)), model.size, transistor.size)
    miss = model[:window] - transistor[:window]
    return float(100.0 * np.sqrt(np.mean(miss ** 2)) / abs(transistor[0]))


def read_errors(path):
    """e of each cycle in a loop bench trace, which must exist and parse."""
    try:
        return loop_measure.read_trace(path)["e"].astype(float)
    except loop_measure.LoopError as error:
        raise AgreementError(str(error))


# EDGE-BY-EDGE MODEL OF THE SETTLING RUN

def step_job(table, tdc, delay, band, preset, kp, ki, error, cycles, ratio=32, gain=1.0):
    """The settling run's start as a model job, dither and noise off.

    preset is the fractional fine code that the logic starts from and error is
    t_ref - t_div (s) at the first compare that the filter reads.
    """
    writes = cosim.track_writes(band, preset, ratio, gain=gain, kp=kp, ki=ki, dither=False)
    enable = writes.pop()
    idle = enable[1] & ~(cosim.ENABLE | cosim.TRACK)
    return {"kind": "step", "table": table.to_dict(), "tdc": tdc.to_dict(), "delay": float(delay),
            "band": int(band), "code": int(np.floor(preset)), "ratio": int(ratio), "error": float(error),
            "cycles": int(cycles), "writes": writes + [(cosim.CTRL, idle)], "start": [enable]}


def port_error(time, ref, div, vdd, first_logged, latency=2):
    """t_ref - t_div (s) at the TDC ports for the compare that the filter reads first.

    The logic logs its first line on the first reference edge after which the filter
    runs, at first_logged (s, the logic's time of that edge, which lags the port by
    its input bridge), and that line carries the compare of `latency` edges before.
    """
    try:
        refs = wave.crossings(time, ref, vdd / 2, "rise")
        divs = wave.crossings(time, div, vdd / 2, "rise")
    except wave.MeasurementError as error:
        raise AgreementError("settling run waveform: %s" % error)
    index = np.count_nonzero(refs < first_logged) - 1 - latency
    if index < 0:
        raise AgreementError("%d reference edges reach the TDC before the first logged edge"
                             % np.count_nonzero(refs < first_logged))
    edge = refs[index]
    near = divs[np.abs(divs - edge) < 0.5 * plant.PERIOD]
    if near.size != 1:
        raise AgreementError("%d divider edges within half a period of reference edge %d" % (near.size, index))
    return float(edge - near[0])


def compare(trace_path, fit, search_bands, thresholds, delay, preset, kp, ki, error, folder, ratio=32):
    """The edge-by-edge model of the settling run against its transistor-TDC trace.

    fit is the loop bench's DCO fit (band, base, slope, curve and the searched
    frequencies), thresholds the 17 TDC thresholds (s) of the settling run and error
    its port_error.
    """
    transistor = read_errors(trace_path)
    band = int(fit["band"])
    table = plant.band_table(search_bands, fit["search"], band, fit["base"], fit["slope"], fit["curve"])
    tdc = plant.Tdc(np.asarray(thresholds, dtype=float), 0.0)
    job = step_job(table, tdc, delay, band, preset, kp, ki, error, transistor.size + EXTRA_CYCLES, ratio)
    results, cpu = cosim.simulate("model.cosim_top", [job], folder)
    model = results[0]["e"].astype(float)
    settled = settled_from(model)
    return {
        "model_error_pct": model_error_pct(model, transistor),
        "settle_us_edge_model": settled / plant.F_REF * 1e6 if model.size - settled >= HOLD else float("nan"),
        "initial_e_edge_model": int(model[0]),
        "cpu_s_edge_model": cpu,
    }

import time

import numpy as np

from model import cosim, edge, measure, plant

TRACK_SETTLE = 400  # cycles from the presets before a measurement in track
PROBE_CYCLES = 16  # cycles in which the filter of a step run must start


def make_plant(job, cycles):
    table = plant.BandTable.from_dict(job["table"])
    tdc = plant.Tdc.from_dict(job["tdc"])
    noise = plant.Noise(**job["noise"]) if job.get("noise") else None
    delay = job["delay"]
    loop = plant.Plant(table, tdc, delay, noise, seed=job.get("seed", 1), cycles=cycles,
                       restart_extra=job.get("restart_extra", plant.RESTART_EXTRA), restart=job.get("restart"))
    if job.get("movement"):
        loop.movement = plant.Movement.from_dict(job["movement"])

    # The first divider edge reaches the TDC start_offset after reference edge 0.
    frequency = table.frequency(job.get("band", table.band), job.get("preset", plant.MID_CODE))
    loop.next_launch = (job.get("start_offset", 0.0) - delay) * frequency
    return loop


def preset_code(table, band, ratio):
    """Fractional fine code at which a band runs at ratio x f_ref."""
    target = ratio * plant.F_REF
    codes = np.arange(plant.FINE_CODES)
    freqs = np.array([table.frequency(band, c) for c in codes])
    if not freqs[-1] <= target <= freqs[0]:
        raise plant.PlantError("band %d does not reach %.4f GHz" % (band, target / 1e9))
    return float(np.interp(target, freqs[::-1], codes[::-1]))


def local_lsb(table, band, code):
    """Frequency step of one fine code at a fractional code (Hz, positive)."""
    low = int(np.clip(np.floor(code), 0, plant.FINE_CODES - 2))
    return float(table.frequency(band, low) - table.frequency(band, low + 1))


def nearest_band(table, ratio):
    """Band whose fine range holds ratio x f_ref closest to mid code."""
    target = ratio * plant.F_REF
    return int(np.argmin(np.abs(table.centres * table.scale - target)))


def lock_sequence(table, tdc, delay, ratio, folder, noise=None, period=8, cycles=400, seed=1):
    """Fine codes of `period` cycles of the loop in lock, from a cold start of the RTL in cocotb.

    table, tdc and noise are plant.BandTable, plant.Tdc and plant.Noise (None runs
    noiseless), delay is the divider's in seconds. Returns the codes and the CPU
    seconds that the run took."""
    job = {"kind": "track", "table": table.to_dict(), "tdc": tdc.to_dict(), "delay": delay,
           "noise": noise.to_dict() if noise else None, "seed": seed, "writes": cosim.cold_writes(ratio),
           "cold": True, "limit": 3000, "hold": 64, "cycles": cycles, "settle_first": 0,
           "cycles_max": 3000 + cycles + 64}
    results, cpu = cosim.simulate("model.cosim_top", [job], folder)
    if not results[0]["locked"][-period:].all():
        raise cosim.CosimError("the loop left lock before its last %d cycles" % period)
    return edge.last_period(results[0]["fine"], period), cpu


async def read_registers(loop, logic, codes, addresses):
    """Register values read over the bus while the loop keeps running."""
    for address in addresses:
        logic.read(address, address)
    while logic.bus.busy:
        codes = await edge.run(loop, logic, codes, 1)
    return codes, {address: logic.bus.replies[address] for address in addresses}


async def lock(loop, logic, codes, job):
    """Cold start until the lock flag has held; fails if it never does."""
    cycle, record = await edge.cold_start(loop, logic, codes, job["limit"], job["hold"])
    if cycle is None:
        raise cosim.CosimError("no lock within %d cycles (band %d, fine %d, cal_fail %d)"
                               % (job["limit"], record.bands[-1], record.fine[-1], record.cal_fail[-1]))
    return record.codes[-1], cycle


# PHASE STEP

def step_plant(job, start_offset):
    """Noiseless plant at the step run's preset code, first divider edge start_offset after edge 0."""
    table = plant.BandTable.from_dict(job["table"])
    loop = plant.Plant(table, plant.Tdc.from_dict(job["tdc"]), job["delay"])
    frequency = table.frequency(job["band"], job["code"])
    loop.next_launch = (start_offset - job["delay"]) * frequency
    return loop, frequency


async def step_pass(job, logic, start_offset, cycles):
    loop, _ = step_plant(job, start_offset)
    codes = await logic.reset([tuple(write) for write in job["writes"]])
    for address, value in job["start"]:
        logic.write(address, value)
    states, fine = [], []
    for _ in range(cycles):
        word, edges = loop.cycle(codes)
        codes = await logic.step(word, edges)
        states.append(logic.filter_state())
        fine.append(codes.fine)
    return loop, states, fine


async def step_response(job, logic):
    """Noiseless response from preset codes to a time error at the first compare that the filter reads.

    The start writes enable the filter over the bus while the plant runs, as the loop bench's
    wrapper does. A first pass finds that compare, and the second places the divider so that it
    sees job["error"] (t_ref - t_div, s). Each line of the result holds what the wrapper logs on
    an edge on which the filter runs: e as it stood before the edge and the fine code that the
    edge applies.
    """
    _, states, _ = await step_pass(job, logic, 0.0, PROBE_CYCLES)
    running = [run for run, _ in states]
    if 1 not in running:
        raise cosim.CosimError("the filter did not start within %d cycles" % PROBE_CYCLES)
    first = running.index(1)

    # The code holds its preset up to that compare, so the error grows by drift a cycle.
    _, frequency = step_plant(job, 0.0)
    drift = plant.PERIOD - job["ratio"] / frequency
    start_offset = first * drift - job["error"]
    loop, states, fine = await step_pass(job, logic, start_offset, first + job["cycles"] + 1)
    if first and states[first - 1][0]:
        raise cosim.CosimError("the filter started earlier in the second pass of the step run")

    # The state after edge k + 1 holds e of compare k, which the wrapper logs on edge k + 2.
    errors, codes = [], []
    for k in range(first, len(states) - 1):
        run, e = states[k]
        if not run:
            raise cosim.CosimError("the filter stopped at cycle %d of the step run" % k)
        if e != 2 * bin(loop.words[k]).count("1") - plant.THRESHOLDS:
            raise cosim.CosimError("e at cycle %d is not the compare of the edge before" % k)
        errors.append(e)
        codes.append(fine[k + 1])
    return {"e": np.array(errors), "code": np.array(codes), "first": first, "start_offset": start_offset}


async def execute(job, logic):
    kind = job["kind"]
    if kind == "step":
        return await step_response(job, logic)
    cycles = job.get("cycles_max", 1 << 17)
    loop = make_plant(job, cycles)
    codes = await logic.reset([tuple(write) for write in job["writes"]])
    result = {}
    if job.get("cold") and kind not in ("cold", "moving"):
        try:
            codes, result["lock_cycle"] = await lock(loop, logic, codes, job)
        except cosim.CosimError as error:
            codes, status = await read_registers(loop, logic, codes, [cosim.STATUS])
            status = status[cosim.STATUS]
            return {"failed": "%s, state %d, cause %d" % (error, (status >> 4) & 0xF, (status >> 8) & 0x7)}
        codes, result["registers"] = await read_registers(loop, logic, codes, job.get("reads", []))

    if kind == "tones":
        codes = await edge.run(loop, logic, codes, job.get("settle_first", TRACK_SETTLE))
        if job.get("tone_seed") is not None:
            loop.reseed(job["tone_seed"])
        first = loop.k
        codes, gains, record = await edge.tone_response(loop, logic, codes, job["frequencies"], job["amplitude"],
                                                        job["settle"], job["counts"])
        error = measure.logic_error(loop.words[first:], loop.dithers[first:], job.get("dither", True))
        result.update(gains=gains, frequencies=job["frequencies"], ratio=edge.ratio_of(codes),
                      locked=record.locked, error_slope=measure.error_slope(error, loop.offsets[first:]),
                      fine_mean=float(np.mean(loop.fine[first:])), band=int(codes.band),
                      bands_held=edge.held(loop.bands[first:]))
        return result

    if kind == "track":
        record = edge.Record()
        first = loop.k + job.get("settle_first", TRACK_SETTLE)
        codes = await edge.run(loop, logic, codes, job["cycles"], record)
        result.update(error=loop.time_error(edge.ratio_of(codes), first), fine=record.fine, bands=record.bands,
                      words=np.array(loop.words), locked=record.locked)
        return result

    if kind == "cold":
        cycle, record = await edge.cold_start(loop, logic, codes, job["limit"], job["hold"])
        result.update(lock_cycle=cycle, bands=record.bands, fine=record.fine, cal_fail=record.cal_fail,
                      locked=record.locked)
        return result

    if kind == "moving":
        # a cold start on a moving plant, never stopped at the lock
        began = time.process_time()
        record = edge.Record()
        await edge.run(loop, logic, codes, job["cycles"], record)
        result.update(locked=record.locked, bands=record.bands, fine=record.fine, cal_fail=record.cal_fail,
                      cpu_s=time.process_time() - began)
        return result

    if kind == "latency":
        # e at -17 until edge `flip`, then +17: the first cycle in which the code rises
        flip = job["flip"]
        for address in job.get("reads", []):
            logic.read(address, address)
        fine = []
        for k in range(job["cycles"]):
            word = 0 if k < flip else (1 << plant.THRESHOLDS) - 1
            codes = await logic.step(word, [])
            fine.append(codes.fine)
        if logic.bus.busy:
            raise cosim.CosimError("register reads still pending after %d cycles" % job["cycles"])
        result.update(fine=np.array(fine), flip=flip, registers=dict(logic.bus.replies))
        return result

    raise cosim.CosimError("unknown job kind %r" % kind)

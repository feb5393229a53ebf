"""Cycle counts, settling and correction sign of a closed-loop run."""

import pathlib
import re

import numpy as np

from yelka import wave


class LoopError(ValueError):
    pass


def _edges(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise LoopError("%s edges must be a finite 1-D array" % name)
    if np.any(np.diff(times) <= 0):
        raise LoopError("%s edges do not increase" % name)
    return times


def errors(values, width=17):
    """Check a sequence of TDC errors e = 2q - width and return it as integers."""
    e = np.asarray(values, dtype=float)
    if e.ndim != 1 or e.size == 0 or not np.all(np.isfinite(e)):
        raise LoopError("error sequence must be a finite 1-D array")
    if np.any(e != np.round(e)):
        raise LoopError("error sequence holds fractions")
    e = e.astype(int)
    if np.any(np.abs(e) > width) or np.any(e % 2 == 0):
        raise LoopError("error outside the odd values -%d..%d" % (width, width))
    return e


# CYCLE COUNTS

def cycles_per_reference(dco, div, ref):
    """DCO cycles between successive divider edges, one entry per reference cycle.

    Every reference interval must hold exactly one divider edge, otherwise a
    count of N between divider edges would hide a slipped cycle.
    """
    dco = _edges(dco, "dco")
    div = _edges(div, "div")
    ref = _edges(ref, "ref")
    if ref.size < 2 or div.size < 2:
        raise LoopError("fewer than two reference or divider edges")
    per_interval = wave.counts_between(div, ref)
    inside = div[(div >= ref[0]) & (div < ref[-1])]
    if inside.size < 2:
        raise LoopError("fewer than two divider edges inside the reference window")
    counts = wave.counts_between(dco, inside)
    return counts, per_interval


def counts_ok(dco, div, ref, n, cycles):
    """True when each of at least `cycles` reference cycles holds one divider edge after exactly n DCO cycles."""
    counts, per_interval = cycles_per_reference(dco, div, ref)
    if per_interval.size < cycles or counts.size < cycles - 1:
        raise LoopError("only %d reference cycles, %d asked" % (per_interval.size, cycles))
    return bool(np.all(per_interval == 1) and np.all(counts == n))


# SETTLING

def settled_cycle(e, bound=1, hold=64):
    """First cycle from which abs(e) <= bound to the end, or None if that tail is shorter than hold."""
    e = errors(e)
    outside = np.nonzero(np.abs(e) > bound)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if e.size - first < hold:
        return None
    return first


def settle_time(e, times, bound=1, hold=64):
    """Time of the reference edge from which the loop stays settled, relative to times[0]."""
    e = errors(e)
    times = _edges(times, "reference")
    if times.size != e.size:
        raise LoopError("%d errors against %d reference edges" % (e.size, times.size))
    first = settled_cycle(e, bound, hold)
    if first is None:
        return None
    return float(times[first] - times[0])


# CORRECTION SIGN

def correction_ok(e, fine, head=3):
    """True when the fine code moves the way that cuts the starting error and the error shrinks.

    e > 0 (divider early, DCO fast) must raise the fine code, which slows the DCO.
    """
    e = errors(e)
    fine = np.asarray(fine, dtype=float)
    if fine.shape != e.shape or not np.all(np.isfinite(fine)):
        raise LoopError("fine codes must match the error sequence")
    if e.size < 2 * head + 1:
        raise LoopError("too few cycles to judge a correction")
    start = e[:head].mean()
    if abs(start) < 3:
        raise LoopError("starting error %.1f is too small to show a correction" % start)
    moved = fine[-head:].mean() - fine[:head].mean()
    shrunk = abs(e[-head:].mean()) < abs(start)
    return bool(np.sign(moved) == np.sign(start) and shrunk)


def time_errors(ref, div):
    """t_ref - t_div for every reference edge against its nearest divider edge, so div early is positive."""
    ref = _edges(ref, "ref")
    div = _edges(div, "div")
    if div.size < 2:
        raise LoopError("fewer than two divider edges")
    index = np.clip(np.searchsorted(div, ref), 1, div.size - 1)
    nearest = np.where(ref - div[index - 1] < div[index] - ref, div[index - 1], div[index])
    return ref - nearest


def drift(ref, div, start, tail=3):
    """Mean change of the time error a reference cycle, before start and over the last tail cycles."""
    ref = _edges(ref, "ref")
    step = np.diff(time_errors(ref, div))
    before = step[ref[1:] <= start]
    if before.size < 1:
        raise LoopError("no whole reference cycle before the code first moves")
    if np.count_nonzero(ref[:-1] >= start) < tail:
        raise LoopError("fewer than %d reference cycles after the code first moves" % tail)
    return float(before.mean()), float(step[-tail:].mean())


def response_ok(e_start, code_step, before, after, kdco, f0, t_ref):
    """True when the code moved against the starting error and the DCO answered it.

    e > 0 (divider early, DCO fast) must raise the fine code. A code step of c LSB
    then changes the drift of the time error by -t_ref kdco c / f0 a cycle, and the
    measured change must have that sign and at least half that size.
    """
    if not all(np.isfinite([e_start, code_step, before, after, kdco, f0, t_ref])):
        raise LoopError("non-finite input to the response check")
    if kdco <= 0 or f0 <= 0 or t_ref <= 0:
        raise LoopError("gain, frequency and period must be positive")
    if abs(e_start) < 3:
        raise LoopError("starting error %.1f is too small to show a correction" % e_start)
    expected = -t_ref * kdco * code_step / f0
    change = after - before
    return bool(code_step != 0 and np.sign(code_step) == np.sign(e_start)
                and np.sign(change) == np.sign(expected) and abs(change) >= 0.5 * abs(expected))


def phase_edges(t, phase, n, f_ref, delay):
    """Times at which f_ref (t - delay) + phase / n rises through a whole number.

    These are the behavioural divider's ideal edges, with phase the DCO's phase
    ahead of its carrier in cycles, interpolated linearly between points.
    """
    t, phase = (np.asarray(values, dtype=float) for values in (t, phase))
    if t.ndim != 1 or t.shape != phase.shape or t.size < 2:
        raise LoopError("phase and time must be 1-D arrays of the same length")
    if not np.all(np.isfinite(phase)) or np.any(np.diff(t) <= 0):
        raise LoopError("phase must be finite on an increasing time axis")
    if n <= 0 or f_ref <= 0:
        raise LoopError("divide ratio and reference frequency must be positive")
    count = f_ref * (t - delay) + phase / n
    whole = np.floor(count)
    found = np.flatnonzero(np.diff(whole) > 0)
    if np.any(np.diff(whole)[found] > 1):
        raise LoopError("the phase passes more than one edge between two points")
    target = whole[found + 1]
    return t[found] + (target - count[found]) / (count[found + 1] - count[found]) * (t[found + 1] - t[found])


# START OF THE TRANSISTOR RUN

def cycle_amplitudes(t, outp, outn):
    """Start time and half the peak-to-peak differential swing of every whole tank cycle."""
    t, outp, outn = (np.asarray(values, dtype=float) for values in (t, outp, outn))
    if t.ndim != 1 or not t.shape == outp.shape == outn.shape:
        raise LoopError("tank waveforms must share the time axis")
    swing = outp - outn
    if not np.all(np.isfinite(swing)):
        raise LoopError("tank waveforms must be finite")
    try:
        starts = wave.crossings(t, swing, 0.0, "rise")
    except wave.MeasurementError as error:
        raise LoopError(str(error))
    if starts.size < 2:
        raise LoopError("the tank does not oscillate")
    index = np.searchsorted(t, starts)
    amplitudes = np.array([np.ptp(swing[a:b]) / 2 for a, b in zip(index[:-1], index[1:])])
    return starts[:-1], amplitudes


def amplitude_settled(starts, amplitudes, tolerance, tail=32):
    """Start of the cycle from which every amplitude stays within tolerance of the last tail cycles' mean.

    Returns None when even the cycles just before the tail fall outside."""
    starts = _edges(starts, "cycle")
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.shape != starts.shape or not np.all(np.isfinite(amplitudes)):
        raise LoopError("one finite amplitude per cycle expected")
    if starts.size < 2 * tail or tolerance <= 0:
        raise LoopError("%d cycles are too few to judge settling over a tail of %d" % (starts.size, tail))
    final = amplitudes[-tail:].mean()
    if final <= 0:
        raise LoopError("no swing at the end of the run")
    outside = np.nonzero(np.abs(amplitudes / final - 1) > tolerance)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first >= starts.size - tail:
        return None
    return float(starts[first])


def frequency_settled(edges, window, tolerance, tail=2):
    """Start of the window of `window` cycles from which every window's frequency stays
    within tolerance (Hz) of the mean over the last `tail` windows.

    Returns None when even the window before the tail falls outside."""
    edges = _edges(edges, "oscillator")
    count = (edges.size - 1) // window
    if window < 1 or count < tail + 2 or tolerance <= 0:
        raise LoopError("%d edges are too few for windows of %d cycles" % (edges.size, window))
    marks = edges[::window][:count + 1]
    frequencies = window / np.diff(marks)
    final = frequencies[-tail:].mean()
    outside = np.nonzero(np.abs(frequencies - final) > tolerance)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first >= count - tail:
        return None
    return float(marks[first])


def mean_frequency(edges, start, stop, least=16):
    """Frequency from the rising edges between start and stop, over whole cycles."""
    edges = _edges(edges, "oscillator")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least + 1:
        raise LoopError("%d edges between %.4g and %.4g s, %d needed" % (inside.size, start, stop, least + 1))
    return (inside.size - 1) / (inside[-1] - inside[0])


# OPERATING POINT

def read_operating_point(path):
    """Node voltages of a one-point ASCII rawfile, as written by ngspice after op."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError("no operating point: %s" % error)
    try:
        names_at = lines.index("Variables:")
        values_at = lines.index("Values:")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    except (ValueError, StopIteration):
        raise LoopError("%s is not an ASCII rawfile" % path)
    if points != 1:
        raise LoopError("%s holds %d points, one expected" % (path, points))
    names = [line.split()[1] for line in lines[names_at + 1:values_at] if len(line.split()) >= 2]
    rows = lines[values_at + 1:values_at + 1 + count]
    if len(names) != count or len(rows) != count:
        raise LoopError("%s: %d names and %d values for %d variables" % (path, len(names), len(rows), count))
    voltages = {}
    for name, row in zip(names, rows):
        try:
            value = float(row.split()[-1])
        except (ValueError, IndexError):
            raise LoopError("%s: unreadable value for %s" % (path, name))
        if not np.isfinite(value):
            raise LoopError("%s: %s is not finite" % (path, name))
        # kit cells name inner nodes with '#', which a netlist line can't carry
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            voltages[name[2:-1]] = value
    if not voltages:
        raise LoopError("%s holds no node voltage" % path)
    return voltages


IC_VALUE = re.compile(r"^v\(([^()\s]+)\)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def held_nodes(netlist, free=()):
    """(node, volts) of every .ic line of a netlist, leaving out the nodes in free."""
    held = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".ic":
            continue
        if len(words) < 2:
            raise LoopError("empty .ic line")
        for word in words[1:]:
            match = IC_VALUE.match(word.lower())
            if not match:
                raise LoopError("unreadable .ic term %r" % word)
            if match.group(1) not in free:
                held.append((match.group(1), float(match.group(2))))
    return held


def nodeset_lines(voltages):
    return "\n".join(".nodeset v(%s)=%.9g" % item for item in sorted(voltages.items())) + "\n"


# LOGIC TRACE

def read_trace(path, cycles=None):
    """Columns of the loop bench's logic trace: time (s), ones in q, e, y (fine LSB) and fine code."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                parts = line.split()
                if len(parts) != 5:
                    raise LoopError("%s:%d: expected 5 fields" % (path, number))
                try:
                    rows.append([int(part) for part in parts])
                except ValueError:
                    raise LoopError("%s:%d: not an integer" % (path, number))
    except OSError as error:
        raise LoopError("no trace: %s" % error)
    if not rows:
        raise LoopError("%s is empty" % path)
    table = np.array(rows)
    ones, e = table[:, 1], table[:, 2]
    if np.any((ones < 0) | (ones > 17)) or np.any(e != 2 * ones - 17):
        raise LoopError("%s: e does not match the ones in q" % path)
    if np.any((table[:, 4] < 0) | (table[:, 4] > 64)):
        raise LoopError("%s: fine code outside 0..64" % path)
    if cycles is not None and len(rows) < cycles:
        raise LoopError("%s holds %d cycles, %d expected" % (path, len(rows), cycles))
    return {
        "time": table[:, 0] * 1e-12,
        "ones": ones,
        "e": errors(e),
        "y": table[:, 3] / 65536.0,
        "code": table[:, 4],
    }


# TRANSISTOR COUNT

DEVICE = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)


def _logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
            if not line.strip():
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    return lines


def _read(path, skip, top, subckts, seen):
    path = pathlib.Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    current = None
    for line in _logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            name = words[1].strip("'\"")
            target = (path.parent / name) if not name.startswith("/") else pathlib.Path(name)
            if not any(part in str(target) for part in skip):
                if not target.is_file():
                    raise LoopError("%s includes missing %s" % (path, target))
                _read(target, skip, top, subckts, seen)
        elif keyword == ".subckt":
            current = subckts.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif keyword[0] in "xm":
            cells = [word for word in words[1:] if "=" not in word]
            if keyword[0] == "m":
                model = "sky130_fd_pr__nfet_"  # a bare MOSFET counts as one device
            elif not cells:
                raise LoopError("%s: instance without a cell: %s" % (path, line))
            else:
                model = cells[-1].lower()
            (top if current is None else current).append(model)


def mosfet_count(deck, skip=("libs.tech",)):
    """MOSFETs below the top level of a deck, through every subcircuit it instantiates.

    Model files are left out by the path fragments in skip; kit devices count one each."""
    top, subckts = [], {}
    _read(deck, skip, top, subckts, set())
    cache = {}

    def count(models, trail):
        total = 0
        for model in models:
            if DEVICE.match(model):
                total += 1
            elif model in subckts:
                if model in trail:
                    raise LoopError("subcircuit %s instantiates itself" % model)
                if model not in cache:
                    cache[model] = count(subckts[model], trail | {model})
                total += cache[model]
            elif not model.startswith("sky130_fd_pr__"):
                raise LoopError("no subcircuit %s" % model)
        return total

    return count(top, frozenset())

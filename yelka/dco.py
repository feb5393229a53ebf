"""The DCO fixture shared by the dco, div and loop benches, and its code stepping."""

import pathlib

import numpy as np

from yelka import spice, wave

BANDS = 32
FINE_LINES = 64
COARSE_BITS = 5
LINES = ["c%d" % k for k in range(COARSE_BITS)] + ["f%d" % i for i in range(FINE_LINES)]

CODE_EDGE = 50e-12  # PWL edge into the code buffers
LEAD = 8e-9  # start-up time before the first code's window
SETTLE = 4e-9  # default settling after a code step
KICK_CURRENT = 5e-3
KICK_EDGE = 20e-12
KICK_WIDTH = 80e-12
DEFAULT_TRIM = 0  # the knee of amplitude and phase noise against tail current, from the pn bench


class CodeError(ValueError):
    pass


def code_levels(band, fine):
    """Line levels (True is high) for a coarse band and a thermometer fine code.

    Fine code n sets f0 .. f(n-1) high, so 64 is every line on."""
    if isinstance(band, bool) or isinstance(fine, bool):
        raise CodeError("band and fine code must be integers")
    if int(band) != band or int(fine) != fine:
        raise CodeError("band and fine code must be integers")
    if not 0 <= band < BANDS:
        raise CodeError("band %r outside 0..%d" % (band, BANDS - 1))
    if not 0 <= fine <= FINE_LINES:
        raise CodeError("fine code %r outside 0..%d" % (fine, FINE_LINES))
    levels = {"c%d" % k: bool((int(band) >> k) & 1) for k in range(COARSE_BITS)}
    levels.update({"f%d" % i: i < fine for i in range(FINE_LINES)})
    return levels


def line_groups(codes):
    """Lines that hold the same level at every code share one driver.

    Returns a list of (net, lines, levels) with levels one bool per code."""
    if not codes:
        raise CodeError("no codes")
    table = [code_levels(band, fine) for band, fine in codes]
    groups = {}
    for line in LINES:
        key = tuple(levels[line] for levels in table)
        groups.setdefault(key, []).append(line)
    result = []
    for number, (key, names) in enumerate(sorted(groups.items(), key=lambda item: LINES.index(item[1][0]))):
        result.append(("code%d" % number, names, list(key)))
    return result


def pwl(levels, times, vdd, edge=CODE_EDGE):
    """PWL text for a logic level held from times[i] until times[i + 1]."""
    points = [(0.0, vdd if levels[0] else 0.0)]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            start = times[i]
            points.append((start, vdd if levels[i - 1] else 0.0))
            points.append((start + edge, vdd if levels[i] else 0.0))
    return "pwl(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def trim_levels(trim=DEFAULT_TRIM):
    """Levels of the bias cell's trim lines for a tail trim code."""
    if trim not in range(4):
        raise CodeError("trim code %r outside 0..3" % trim)
    return {"trim0": bool(trim & 1), "trim1": bool(trim & 2)}


def bias_line(trim=DEFAULT_TRIM):
    """The bias cell, enabled, with its trim lines on the fixture's level nets."""
    nets = ["bias_high" if level else "bias_low" for level in trim_levels(trim).values()]
    return "Xbias vdda 0 bias_high %s %s vbias ib_buf bias" % tuple(nets)


MIRROR = ("Xref", "Xr_ref")  # dco_core's mirror diode on vbias and its source resistor


def mirror_lines(path=None, prefix="Xtail_", source="tail_ref"):
    """dco_core's mirror diode and source resistor as its schematic draws them, on vbias and ground.

    A deck without the core loads ib_dco with these, so that vbias sits where the core holds it."""
    path = path or spice.root() / "cells" / "dco_core.spice"
    _, body = spice.subckt_lines(path, "dco_core")
    nets = {"vbias": "vbias", "ref_src": source, "vss": "0"}
    lines = [" ".join([prefix + words[0][1:]] + [nets.get(word, word) for word in words[1:]])
             for name in MIRROR for words in body if words[0] == name]
    if len(lines) != len(MIRROR):
        raise spice.SimulationError("%s: dco_core holds %d of its mirror's devices %s" % (path, len(lines), MIRROR))
    return lines


def supply(name, vdd, ramp=None):
    """A supply through 1 nH and 0.3 Ohm of package, with its on-chip MIM decoupling."""
    side = {"vdda": 223.46, "vddd": 158.0}[name]  # 100 pF and 50 pF at 2 fF/um2
    source = "pwl(0 0 %g %g)" % (ramp, vdd) if ramp else "dc %g" % vdd
    return "\n".join([
        "V%s %s_pin 0 %s" % (name, name, source),
        "R%s_pkg %s_pin %s_pkg 0.3" % (name, name, name),
        "L%s_pkg %s_pkg %s 1n" % (name, name, name),
        "Xdecap_%s %s 0 sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (name, name, side, side),
    ]) + "\n"


def level_ports(nets):
    """Port list of the dco level with the code lines mapped to their driver nets."""
    return "outp outn vbias " + " ".join(nets[line] for line in LINES) + " vdda 0"


def schedule(count, dwell, lead=LEAD):
    """Start time of each code and the stop time. dwell is one time or one per code."""
    dwells = list(dwell) if isinstance(dwell, (list, tuple)) else [dwell] * count
    if len(dwells) != count:
        raise CodeError("%d dwell times for %d codes" % (len(dwells), count))
    if min(dwells) <= 0 or lead < 0:
        raise CodeError("dwell must be positive and lead not negative")
    starts = [lead]
    for value in dwells[:-1]:
        starts.append(starts[-1] + value)
    return starts, starts[-1] + dwells[-1]


def fixture(codes, dwell, vdd, lead=LEAD, ramp=None, clk_div_load=None):
    """Netlist of the DCO with bias, clkbuf, loads, supplies and code drivers.

    Code i holds for its dwell from lead plus the dwells before it (code 0 also before lead).
    Returns the netlist text and the stop time."""
    starts, stop = schedule(len(codes), dwell, lead)
    times = [0.0] + starts[1:]
    groups = line_groups(codes)
    nets = {}
    lines = []

    # SUPPLIES
    lines.append(supply("vdda", vdd, ramp))
    lines.append(supply("vddd", vdd, ramp))

    # CODE DRIVERS
    for net, names, levels in groups:
        lines.append("V%s %s_in 0 %s" % (net, net, pwl(levels, times, vdd)))
        # A driver shared by many lines gets a stronger cell, as the lines would have one each. Each
        # line carries its own wiring, so buf_4 left 63 lines short of settled at ss.
        cell = "buf_16" if len(names) > 16 else "buf_4" if len(names) > 4 else "buf_2"
        lines.append("Xbuf_%s %s_in 0 0 vddd vddd %s sky130_fd_sc_hd__%s" % (net, net, net, cell))
        for line in names:
            nets[line] = net

    # BIAS AT DEFAULT TRIM
    lines.append("Xbuf_high vddd 0 0 vddd vddd bias_high sky130_fd_sc_hd__buf_2")
    lines.append("Xbuf_low 0 0 0 vddd vddd bias_low sky130_fd_sc_hd__buf_2")
    lines.append(bias_line())

    # DCO AND ITS LOADS
    lines.append("Xdco %s dco" % level_ports(nets))
    # The two tank wires differ by 10% on purpose. A symmetric netlist never leaves its operating
    # point in a noiseless transient, and a drawn tank is never exactly symmetric.
    lines.append("cw_tank_p outp 0 6f $ 60 um of metal 5 from the core to the coil")
    lines.append("cw_tank_n outn 0 6.6f $ 66 um of metal 5 from the core to the coil")
    lines.append("Xclkbuf outp outn ib_buf clk_out clk_div vdda vddd 0 clkbuf")
    lines.append("cw_spine clk_out 0 0.5p $ 2.5 mm of clock spine")
    lines.append("Xspine clk_out 0 0 vddd vddd spine_in sky130_fd_sc_hd__clkbuf_16")
    if clk_div_load is None:
        lines.append("cw_div clk_div 0 10f $ 50 um of metal 2 to the divider")
        lines.append("Xdiv_in clk_div 0 0 vddd vddd div_in sky130_fd_sc_hd__inv_2")
    else:
        lines.append(clk_div_load)
    return "\n".join(lines) + "\n", stop


def windows(count, dwell, lead=LEAD, settle=SETTLE):
    """Measurement window of each code, from settle after its step to its end.

    dwell and settle are one time or one per code."""
    starts, stop = schedule(count, dwell, lead)
    settles = list(settle) if isinstance(settle, (list, tuple)) else [settle] * count
    if len(settles) != count:
        raise CodeError("%d settling times for %d codes" % (len(settles), count))
    ends = starts[1:] + [stop]
    spans = []
    for start, end, wait in zip(starts, ends, settles):
        if start + wait >= end:
            raise CodeError("settling time %g not below dwell %g" % (wait, end - start))
        spans.append((start + wait, end))
    return spans


def kick_source():
    """A differential charge of 0.5 pC into the tank just after the operating point.

    An .ic across the tank forces about 30 mA through the coil during the operating point, which
    then left the bias cell far from its running point."""
    return "Ikick outn outp pulse(0 %g 0 %g %g %g)" % (KICK_CURRENT, KICK_EDGE, KICK_EDGE, KICK_WIDTH)


def deck(codes, dwell, step, vdd, vectors, name, lead=LEAD, ramp=None, clk_div_load=None,
         extra="", title="DCO fixture", options="", kick=True, save=()):
    """A whole deck around the corner's includes, running one transient.

    save names device quantities to keep beside every node voltage."""
    body, stop = fixture(codes, dwell, vdd, lead, ramp, clk_div_load)
    analysis = "tran %g %g 0 %g" % (step, stop, step)
    if save:
        analysis = "save all %s\n%s" % (" ".join(save), analysis)
    return "\n".join([
        "* %s" % title,
        spice.includes(levels=["dco"]).rstrip(),
        spice.kit_cells().rstrip(),
        (".options method=trap " + options).rstrip(),
        body,
        kick_source() if kick else "",
        spice.control(analysis, vectors, name, extra),
        ".end",
    ]) + "\n", stop


def frequencies(data, spans):
    """Differential frequency of outp - outn over whole cycles in each span."""
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    times = wave.crossings(t, diff, 0.0, "rise")
    result = []
    for start, stop in spans:
        inside = times[(times >= start) & (times <= stop)]
        if inside.size < 3:
            raise wave.MeasurementError("fewer than three edges in %.3g..%.3g s" % (start, stop))
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def measure_codes(codes, dwell, step, settle=SETTLE, lead=LEAD, name="dco_codes", clk_div_load=None):
    """Run the fixture through codes at one time step and return their frequencies in Hz."""
    c = spice.corner()
    text, _ = deck(codes, dwell, step, c["vdd"], ["v(outp)", "v(outn)"], name,
                   lead=lead, clk_div_load=clk_div_load)
    run = spice.run(text, name)
    return frequencies(run.data(name), windows(len(codes), dwell, lead, settle)), run


def swing_envelope(t, diff, begin, stop, width=2e-9):
    """Peak swing from the RMS of windows of about six cycles, one a nanosecond.

    The start-up run has three to four points a cycle, too few to find each peak."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(diff, dtype=float)
    centres = []
    values = []
    for left in np.arange(begin, stop - width + 1e-15, 1e-9):
        inside = (t >= left) & (t <= left + width)
        if inside.sum() < 4:
            raise wave.MeasurementError("too few points in the start-up run near %.4g s" % left)
        part_t, part_v = t[inside], diff[inside]
        power = np.trapezoid(part_v ** 2, part_t) / (part_t[-1] - part_t[0])
        centres.append(left + width / 2)
        values.append(np.sqrt(2 * power))
    return np.array(centres), np.array(values)


def start_time(centres, envelope, ramp_end, tail=20e-9):
    """Time after ramp_end from which the swing stays at 90% of its value over the last tail."""
    last = centres >= centres[-1] - tail
    settled = envelope[last]
    if settled.size < 5 or settled.mean() < 0.1:
        raise wave.MeasurementError("the DCO did not start")
    slope = np.polyfit(centres[last], settled, 1)[0]
    if abs(slope) * tail > 0.05 * settled.mean():
        raise wave.MeasurementError("swing still moving by %.1f%% over the last %.0f ns"
                                    % (100 * slope * tail / settled.mean(), tail * 1e9))
    below = centres[envelope < 0.9 * settled.mean()]
    if below.size and below[-1] >= centres[-1] - tail:
        raise wave.MeasurementError("swing not settled by the end of the start-up run")
    if not below.size or below[-1] < ramp_end:
        return 0.0
    return below[-1] - ramp_end


PAIRS = {
    "mos": [("g", "d"), ("g", "s"), ("d", "s"), ("d", "b"), ("s", "b"), ("g", "b")],
    "cap": [("c0", "c1")],
    "res": [("r0", "r1"), ("r0", "b"), ("r1", "b")],
}
# Oxide and channel stress against the rating, junction bias reported apart
CLASSES = {
    ("mos", "g-d"): "device", ("mos", "g-s"): "device", ("mos", "d-s"): "device",
    ("mos", "d-b"): "junction", ("mos", "s-b"): "junction", ("mos", "g-b"): "junction",
    ("cap", "c0-c1"): "passive",
    ("res", "r0-r1"): "passive", ("res", "r0-b"): "passive", ("res", "r1-b"): "passive",
}
TERMINALS = {"mos": ["d", "g", "s", "b"], "cap": ["c0", "c1"], "res": ["r0", "r1", "b"]}
KINDS = {
    "sky130_fd_pr__nfet_01v8": "mos",
    "sky130_fd_pr__nfet_01v8_lvt": "mos",
    "sky130_fd_pr__pfet_01v8": "mos",
    "sky130_fd_pr__cap_mim_m3_1": "cap",
    "sky130_fd_pr__res_high_po": "res",
    "sky130_fd_pr__res_high_po_0p35": "res",
    "sky130_fd_pr__res_high_po_0p69": "res",
    "sky130_fd_pr__res_high_po_5p73": "res",
}


def cell_devices(path, cell="dco_core"):
    """Ports of subcircuit cell in a netlist, and its devices with kind and terminal nets."""
    ports, devices = _cell(path, cell)
    return ports, [device[:3] for device in devices]


def _cell(path, cell):
    """Ports of subcircuit cell in a netlist, and its devices with kind, terminal nets and model.

    The netlist may be the cell's own file or a corner's netlist holding an extracted cell,
    whose parasitic capacitors are left out."""
    path = pathlib.Path(path)
    ports, body = spice.subckt_lines(path, cell)
    devices = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        # The model is the last word before the parameters: Magic names an unlabelled net
        # inside a device cell after the cell, so a net can start like a model name
        plain = [word for word in words[1:] if "=" not in word]
        if not plain or not plain[-1].startswith("sky130_fd_pr__"):
            raise spice.SimulationError("%s: no kit device model" % words[0])
        model = plain[-1]
        nets = plain[:-1]
        kind = KINDS.get(model)
        if kind is None:
            raise spice.SimulationError("unknown device model %s in %s" % (model, path.name))
        if len(nets) != len(TERMINALS[kind]):
            raise spice.SimulationError("%s: %d terminals for a %s" % (words[0], len(nets), kind))
        devices.append((words[0], kind, dict(zip(TERMINALS[kind], nets)), model))
    if not ports or not devices:
        raise spice.SimulationError("%s holds no subcircuit %s or no devices in it" % (path.name, cell))
    return ports, devices


def channel_devices(path, gate, ends, cell="dco_core"):
    """Transistors of a cell with their gate on `gate` and their channel between the two nets `ends`.

    Returns (instance, model) for each. An extracted cell holds one device a finger, drawn either
    way round, and ngspice gives id, gm, gds and cgg the same for both."""
    _, devices = _cell(path, cell)
    chosen = []
    for name, kind, nets, model in devices:
        if kind != "mos" or nets["g"] != gate or {nets["d"], nets["s"]} != set(ends):
            continue
        chosen.append((name, model))
    if not chosen:
        raise spice.SimulationError("%s: no transistor with gate %s between %s and %s" % (cell, gate, *ends))
    return chosen


def device_vectors(devices, parameter, where="xcore"):
    """ngspice vectors of one operating-point parameter of each device placed in instance `where`."""
    return ["@m.%s.%s.m%s[%s]" % (where, name.lower(), model, parameter) for name, model in devices]


def band_for(f_first, f_last, target, last=31):
    """Coarse band nearest to target, from the frequencies of band 0 and band last at one fine code.

    The coarse bank adds capacitance in equal steps, so 1/f^2 is a straight line in the band."""
    if not (np.isfinite(f_first) and np.isfinite(f_last) and f_first > f_last > 0 and target > 0):
        raise spice.SimulationError("band 0 at %g Hz and band %d at %g Hz do not span a tuning curve"
                                    % (f_first, last, f_last))
    start, stop = f_first ** -2, f_last ** -2
    band = round(last * (target ** -2 - start) / (stop - start))
    if not 0 <= band <= last:
        raise spice.SimulationError("%.4g GHz lies outside bands 0 to %d (%.4g to %.4g GHz)"
                                    % (target / 1e9, last, f_first / 1e9, f_last / 1e9))
    return int(band)


def sum_lines(name, vectors):
    """ngspice lines that print the sum of the vectors as one value called name.

    One printed line a device can be cut by ngspice's notes on stderr in the log."""
    if not vectors:
        raise spice.SimulationError("no vector to sum for %s" % name)
    lines = ["let %s = %s" % (name, vectors[0])]
    lines += ["let %s = %s + %s" % (name, name, vector) for vector in vectors[1:]]
    return "\n".join(lines + ["print %s" % name])


def vector(net, ports, port_nets):
    """ngspice expression for a dco_core net as seen in the fixture."""
    if net in ports:
        outer = port_nets[ports.index(net)]
        if outer == "0":
            return "0"
        if outer == "src":
            return "v(xdco.src)"
        return "v(%s)" % outer
    return "v(xdco.xcore.%s)" % net


def peak_script(codes, windows, cell=None):
    """ngspice lines that print the peak voltage of every device terminal pair in each window.

    Returns the lines and, for each printed pair number, its two vectors, the terminals
    that share them and the classes of those terminal pairs."""
    ports, devices = cell_devices(cell or spice.corner()["netlist"])
    line_net = {line: net for net, lines, _ in line_groups(codes) for line in lines}
    # Order of dco_core's ports as the dco level passes them
    port_nets = ["outp", "outn", "src", "vbias"] + [line_net[line] for line in LINES] + ["vdda", "0"]
    if len(port_nets) != len(ports):
        raise spice.SimulationError("dco_core has %d ports, the fixture passes %d" % (len(ports), len(port_nets)))
    expressions = {}
    for name, kind, nets in devices:
        for first, second in PAIRS[kind]:
            a = vector(nets[first], ports, port_nets)
            b = vector(nets[second], ports, port_nets)
            if a == b:
                continue
            key = tuple(sorted((a, b)))
            pair = "%s-%s" % (first, second)
            expressions.setdefault(key, []).append((name + " " + pair, CLASSES[(kind, pair)]))
    lines = []
    names = []
    for number, (start, stop) in enumerate(windows):
        lines.append("let win%d = (time ge %g) and (time le %g)" % (number, start, stop))
    for number, (key, users) in enumerate(sorted(expressions.items())):
        a, b = key
        for window in range(len(windows)):
            label = "pk%d_%d" % (number, window)
            lines.append("let %s = vecmax(abs((%s - %s) * win%d))" % (label, a, b, window))
            lines.append("print %s" % label)
        names.append((number, a, b, [user for user, _ in users], {group for _, group in users}))
    return "\n".join(lines), names


def class_peaks(peaks, group):
    """Largest peak among the net pairs that carry a terminal pair of the class group.

    peaks holds (peak, users, classes) for each net pair. Returns the peak and its users."""
    chosen = [(peak, users) for peak, users, classes in peaks if group in classes]
    if not chosen:
        raise spice.SimulationError("no terminal pair of class %s" % group)
    if any(not np.isfinite(peak) for peak, _ in chosen):
        raise spice.SimulationError("a %s peak is not a number" % group)
    return max(chosen, key=lambda item: item[0])


def bias_start(t, current, tolerance=0.01, least=1e-6):
    """Time from the first sample after which current stays within tolerance of its final value.

    The final value is the median over the second half of the run, which must itself lie
    within tolerance, so a current still moving at the end fails."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size < 10 or t.shape != current.shape or not np.all(np.isfinite(current)):
        raise wave.MeasurementError("no usable bias current")
    if np.any(np.diff(t) <= 0):
        raise wave.MeasurementError("bias current times do not rise")
    late = t >= t[0] + 0.5 * (t[-1] - t[0])
    final = np.median(current[late])
    if abs(final) < least:
        raise wave.MeasurementError("the bias current is %.3g A, below %.3g A" % (final, least))
    outside = np.abs(current - final) > tolerance * abs(final)
    if np.any(outside[late]):
        raise wave.MeasurementError("the bias current is still moving in the second half of the run")
    if not outside.any():
        return 0.0
    return t[np.flatnonzero(outside)[-1] + 1] - t[0]


def sweep_null(frequency, start, stop, points):
    """A minimum found on a linear sweep, refused on its first or last point or when unread."""
    step = (stop - start) / (points - 1)
    if not start + step / 2 < frequency < stop - step / 2:
        raise spice.SimulationError("no null between %g and %g Hz (minimum read at %g Hz)" % (start, stop, frequency))
    return frequency

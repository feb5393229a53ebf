import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yelka import dco, noise, spice, wave  # noqa: E402

F_TARGET = 3.2e9
FINE = 32
FREQUENCY_TOLERANCE = 60e6  # a little over two coarse steps
STEP = 1 / (50 * F_TARGET)
OFFSET = 1e6
SPECTRUM_OFFSETS = np.logspace(4, 8, 17)
DEFAULT_TRIM = dco.DEFAULT_TRIM

# KICKS
LEAD = 4e-9
FREQUENCY_RUN = 3.5e-9
QUIET = 1.5e-9  # amplitude window before the first kick
CHARGE = 20e-15
KICK_WIDTH = 2e-12
SPACING = 5  # cycles between kicks; the fit carries the overlap of their decays
PHASES = 7  # kicks of each kind a run
PHASES_MODEL = 7
TAIL_CYCLES = 5
HARMONICS = 3
GRID = 64
KINDS = ("tank", "pair", "tail")
TAIL_CURRENT = "i(vsense_rid)"  # the tail's current on its way to coil_rid

# DEVICE NOISE
BIAS_POINTS = 12
TAIL_POINTS = 8  # every point reruns the operating point of the whole core
LOW_BAND = (1e4, 1e5, 1e6)
HIGH_FREQUENCY = 1e10
NOISE_SWEEP = "dec 1 1e4 1e10"



class BenchError(RuntimeError):
    pass


# DECKS

def core_lines(ports, resistor):
    """dco_core, coil_tank and coil_rid placed flat, so that the tail nodes can be kicked.

    With resistor given, coil_rid is replaced by that resistance, its own at DC."""
    lines = ["Xcore %s %s src %s dco_core" % (ports[0], ports[1], " ".join(ports[2:])),
             "Xtank outp outn vdda coil_tank",
             "Vsense_rid src src_coil 0"]
    lines.append("Rrid src_coil 0 %.6g" % resistor if resistor else "Xrid src_coil 0 coil_rid")
    return lines


def coil_resistance(runs):
    """DC resistance of coil_rid at the corner's temperature."""
    name = "pn_coil_dc"
    text = "\n".join([
        "* RID coil at DC",
        spice.includes().rstrip(),
        "Xrid probe 0 coil_rid",
        "Iprobe 0 probe dc 1m",
        ".control",
        "set num_threads=1",
        "op",
        "print v(probe)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    run = spice.run(text, name)
    runs.append(run)
    resistance = run.measure("v(probe)") / 1e-3
    if not 0.5 < resistance < 100:
        raise BenchError("coil_rid reads %g ohm at DC" % resistance)
    return resistance


def fixture(band, stop, vdd, trim, resistor):
    body, _ = dco.fixture([(band, FINE)], stop, vdd)
    start = body.index("Xdco ")
    ports = body[start:body.index("\n", start)].split()[1:-1]
    body = body[:start] + "\n".join(core_lines(ports, resistor)) + body[body.index("\n", start):]
    default = dco.bias_line()
    if default not in body:
        raise BenchError("the DCO fixture no longer places the bias cell as this bench expects")
    return body.replace(default, dco.bias_line(trim))


def kick_plan(period, phases):
    """Kick times and kinds, each kind stepping through the cycle."""
    plan = []
    for j in range(len(KINDS) * phases):
        kind = j % len(KINDS)
        fraction = (j // len(KINDS) + kind / len(KINDS)) / phases
        plan.append((LEAD + (j * SPACING + fraction) * period, KINDS[kind]))
    return plan


def kick_sources(plan, sign):
    nodes = {"tank": ("outp", "outn"), "pair": ("outp", "xcore.tail"), "tail": ("xcore.tail", "src")}
    peak = sign * CHARGE / (KICK_WIDTH / 2)
    lines = []
    for kind in KINDS:
        points = ["0 0"]
        for time, name in plan:
            if name == kind:
                points += ["%.6e 0" % time, "%.6e %g" % (time + KICK_WIDTH / 2, peak),
                           "%.6e 0" % (time + KICK_WIDTH)]
        lines.append("Ikick_%s %s %s pwl(%s)" % (kind, nodes[kind][0], nodes[kind][1], " ".join(points)))
    return lines


def vectors():
    return ["v(outp)", "v(outn)", "v(xcore.tail)", "v(src)", TAIL_CURRENT]


def tag(resistor, trim):
    return "%s_trim%d" % ("resistor" if resistor else "rid", trim)


def transient(c, band, stop, trim, resistor, extra_lines, name):
    body = fixture(band, stop, c["vdd"], trim, resistor)
    saves = "save " + " ".join(vectors())
    return "\n".join([
        "* DCO %s" % name.replace("_", " "),
        spice.includes().rstrip(),
        spice.kit_cells().rstrip(),
        ".options method=trap",
        body,
        "\n".join(extra_lines),
        ".ic v(outp)=%g v(outn)=%g" % (c["vdd"] + 0.05, c["vdd"] - 0.05),
        spice.control("%s\ntran %g %g 0 %g" % (saves, STEP, stop, STEP), vectors(), name),
        ".end",
    ]) + "\n"


def edges(data):
    return wave.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0, "rise")


# FREQUENCY

def carrier(c, band, trim, resistor, runs, check=True, label=""):
    """Frequency and mean tail current of the core at the chosen band before any kick.

    The kicks are planned from this period, so that they land where intended."""
    stop = FREQUENCY_RUN
    name = "pn_frequency_" + tag(resistor, trim) + label
    run = spice.run(transient(c, band, stop, trim, resistor, [], name), name)
    runs.append(run)
    data = run.data(name)
    crossings = edges(data)
    crossings = crossings[crossings >= stop - 1.5e-9]
    if crossings.size < 3:
        raise BenchError("%s: fewer than three cycles" % name)
    f0 = (crossings.size - 1) / (crossings[-1] - crossings[0])
    if check and abs(f0 - F_TARGET) > FREQUENCY_TOLERANCE:
        raise BenchError("band %d runs at %.4f GHz, not near %.1f GHz" % (band, f0 / 1e9, F_TARGET / 1e9))
    inside = (data["time"] >= crossings[0]) & (data["time"] <= crossings[-1])
    current = np.trapezoid(data[TAIL_CURRENT][inside], data["time"][inside]) / (crossings[-1] - crossings[0])
    return f0, current


def tank_loss(c, band, runs):
    """Differential loss conductance of the tank and its loads with the pair taken out, and the share
    of a slow tail noise current that reaches the pair past coil_rid."""
    body = fixture(band, 10e-9, c["vdd"], DEFAULT_TRIM, None)
    text = "\n".join([
        "* DCO tank loss",
        spice.includes().rstrip(),
        spice.kit_cells().rstrip(),
        body,
        "Itank_p 0 outp dc 0 ac 0.5",
        "Itank_n outn 0 dc 0 ac 0.5",
        "Itail xcore.tail src dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        dco.sum_lines("pair_gm", pair_vectors("gm")),
        dco.sum_lines("pair_gds", pair_vectors("gds")),
        "ac lin 81 2.6g 3.8g",
        "let ytank = 0.5 / (v(outp) - v(outn))",
        "let btank = imag(ytank)",
        "let gtank = real(ytank)",
        "meas ac gres find gtank when btank=0 cross=1",
        # A current from tail drain to source, as its noise flows, shares itself with the coil
        "alter itank_p acmag=0",
        "alter itank_n acmag=0",
        "alter itail acmag=1",
        dco.sum_lines("tail_gm", tail_vectors("gm")),
        "ac lin 1 %g %g" % (OFFSET, OFFSET),
        "print real(v(src))",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    run = spice.run(text, "pn_tank_loss")
    runs.append(run)
    loss = run.measure("gres") + (run.measure("pair_gm") - run.measure("pair_gds")) / 2
    if loss <= 0:
        raise BenchError("tank loss %g S is not positive" % loss)
    share = 1 - run.measure("tail_gm") * run.measure("real(v(src))")
    if not 0 < share <= 1:
        raise BenchError("a tail noise current reaches the pair with a share of %g" % share)
    return loss, share


# KICKED RUNS

def kicked(c, band, period, trim, resistor, phases, runs):
    plan = kick_plan(period, phases)
    stop = plan[-1][0] + TAIL_CYCLES * period
    results = {}
    for sign, label in ((1, "plus"), (-1, "minus")):
        name = "pn_%s_%s" % (tag(resistor, trim), label)
        run = spice.run(transient(c, band, stop, trim, resistor, kick_sources(plan, sign), name), name)
        runs.append(run)
        results[label] = run.data(name)

    times = np.array([time for time, _ in plan])
    kinds = np.array([kind for _, kind in plan])
    phases_all, response, ratios, residual = noise.kick_response(
        edges(results["plus"]), edges(results["minus"]), times, CHARGE, KICK_WIDTH, kinds)
    curves = {}
    for kind in KINDS:
        chosen = kinds == kind
        spread = np.sort(phases_all[chosen] % (2 * math.pi))
        gaps = np.diff(np.append(spread, spread[0] + 2 * math.pi))
        if gaps.max() > 2.5 * 2 * math.pi / phases:
            raise BenchError("%s kicks leave %.2f of the cycle unsampled" % (kind, gaps.max() / (2 * math.pi)))
        coefficients = noise.fourier_fit(phases_all[chosen], response[chosen], HARMONICS)
        curves[kind] = noise.evaluate(coefficients, noise.grid(GRID))
    return curves, results["plus"], ratios, residual


def bias_points(data, first_kick):
    """Node voltages at evenly spaced phases of the last whole cycle before the first kick."""
    crossings = edges(data)
    before = crossings[crossings < first_kick]
    if before.size < 3:
        raise BenchError("fewer than three cycles before the first kick")
    start, end = before[-2], before[-1]
    times = start + (end - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    names = {"outp": "v(outp)", "outn": "v(outn)", "tail": "v(xcore.tail)", "src": "v(src)"}
    points = {key: np.interp(times, data["time"], data[vector]) for key, vector in names.items()}
    inside = (data["time"] >= first_kick - QUIET) & (data["time"] < first_kick)
    amplitude = 0.5 * max(np.ptp(data["v(outp)"][inside]), np.ptp(data["v(outn)"][inside]))
    current = float(np.mean(data[TAIL_CURRENT][(data["time"] >= start) & (data["time"] < end)]))
    frequency = (before.size - 1) / (before[-1] - before[0]) if before.size < 9 else 8 / (before[-1] - before[-9])
    return points, amplitude, current, frequency


# DEVICE NOISE AT BIAS POINTS

def tail_vectors(parameter):
    """One operating-point parameter of every tail finger in the netlist under test."""
    return dco.device_vectors(dco.channel_devices(spice.corner()["netlist"], "vtg", ("tail", "tail_src")), parameter)


def pair_vectors(parameter):
    """The same for the half of the pair whose drain is on outp."""
    return dco.device_vectors(dco.channel_devices(spice.corner()["netlist"], "outn", ("outp", "tail")), parameter)


def pair_device():
    """Model and sizes of the pair device.

    They come from the schematic, which LVS holds to the drawn pair, because the extracted
    netlist names its devices by number and writes the pair's fingers as one instance a half."""
    return noise.device_line(spice.root() / "cells" / "dco_core.spice", "dco_core", "Xpair_p")


def held_points(points, count):
    """Bias points resampled to count evenly spaced phases of the cycle."""
    grid = noise.grid(BIAS_POINTS)
    return {key: noise.periodic_interp(grid, values, count) for key, values in points.items()}


def noise_control(output, source, name, count):
    lines = []
    for k in range(count):
        lines += [
            "alter_point_%d" % k,
            "noise v(%s) %s %s" % (output, source, NOISE_SWEEP),
            # Each noise analysis adds a spectrum plot and a totals plot
            "setplot noise%d" % (2 * k + 1),
            "wrdata %s_%d.txt onoise_spectrum" % (name, k),
        ]
    return lines


def pair_deck(points, name):
    lines = noise_control("pair_out", "vcopy_g", name, BIAS_POINTS)
    for k in range(BIAS_POINTS):
        lines[lines.index("alter_point_%d" % k)] = "\n".join([
            "alter vcopy_d dc = %.6f" % points["outp"][k],
            "alter vcopy_g dc = %.6f" % points["outn"][k],
            "alter vcopy_s dc = %.6f" % points["tail"][k],
        ])
    return "\n".join([
        "* DCO pair noise at the cycle's bias points",
        spice.includes().rstrip(),
        # A copy of the pair device with every terminal held, so its drain current is the short-circuit noise
        "Xcopy copy_d copy_g copy_s 0 %s" % pair_device(),
        "Vcopy_d copy_pin 0 dc %.6f" % points["outp"][0],
        "Vsense_d copy_pin copy_d 0",
        "Vcopy_g copy_g 0 dc %.6f ac 1" % points["outn"][0],
        "Vcopy_s copy_s 0 dc %.6f" % points["tail"][0],
        "Hpair pair_out 0 Vsense_d 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "\n".join(lines),
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def tail_deck(c, band, trim, points, name):
    levels = dco.code_levels(band, FINE)
    codes = " ".join("bias_high" if levels[line] else "bias_low" for line in dco.LINES)
    held = held_points(points, TAIL_POINTS)
    lines = noise_control("tail_out", "vhold_s", name, TAIL_POINTS)
    for k in range(TAIL_POINTS):
        lines[lines.index("alter_point_%d" % k)] = "\n".join([
            "alter vhold_p dc = %.6f" % held["outp"][k],
            "alter vhold_n dc = %.6f" % held["outn"][k],
            "alter vhold_t dc = %.6f" % held["tail"][k],
            "alter vhold_s dc = %.6f" % held["src"][k],
        ])
    means = {key: float(np.mean(values)) for key, values in points.items()}
    return "\n".join([
        "* DCO tail noise at the cycle's bias points",
        spice.includes().rstrip(),
        spice.kit_cells().rstrip(),
        dco.supply("vdda", c["vdd"]).rstrip(),
        dco.supply("vddd", c["vdd"]).rstrip(),
        "Xbuf_high vddd 0 0 vddd vddd bias_high sky130_fd_sc_hd__buf_2",
        "Xbuf_low 0 0 0 vddd vddd bias_low sky130_fd_sc_hd__buf_2",
        dco.bias_line(trim),
        "Xclkbuf outp outn ib_buf clk_out clk_div vdda vddd 0 clkbuf",
        "Xcore outp outn src_hold vbias %s vdda 0 dco_core" % codes,
        # The tank, tail and source nodes are held, so the source current is the tail's short-circuit
        # noise, its gate network and the bias cell included
        "Vhold_p outp 0 dc %.6f" % means["outp"],
        "Vhold_n outn 0 dc %.6f" % means["outn"],
        "Vhold_t xcore.tail 0 dc %.6f" % means["tail"],
        "Vhold_s src_pin 0 dc %.6f ac 1" % means["src"],
        "Vsense_s src_hold src_pin 0",
        "Htail tail_out 0 Vsense_s 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        dco.sum_lines("tail_gm", tail_vectors("gm")),
        dco.sum_lines("tail_cgg", tail_vectors("cgg")),
        dco.sum_lines("tail_id", tail_vectors("id")),
        "\n".join(lines),
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def densities(run, name, count):
    """White near the carrier, low-band white and flicker coefficient at each bias point, on the grid."""
    high, low, flicker = [], [], []
    for k in range(count):
        frequency, density = noise.read_spectrum(run.folder / ("%s_%d.txt" % (name, k)))
        values = noise.pick(frequency, density, LOW_BAND + (HIGH_FREQUENCY,))
        white, slope = noise.flicker_fit(LOW_BAND, values[:-1])
        high.append(values[-1])
        low.append(white)
        flicker.append(slope)
    phases = noise.grid(count)
    return [noise.periodic_interp(phases, np.array(values), GRID) for values in (high, low, flicker)]


def device_noise(c, band, trim, resistor, points, runs):
    """Short-circuit noise of the pair and the tail at each bias point, and the tail's fT."""
    pair_name = "pn_pair_" + tag(resistor, trim)
    tail_name = "pn_tail_" + tag(resistor, trim)
    pair = spice.run(pair_deck(points, pair_name), pair_name)
    tail = spice.run(tail_deck(c, band, trim, points, tail_name), tail_name)
    runs += [pair, tail]
    ft = tail.measure("tail_gm") / (2 * math.pi * tail.measure("tail_cgg"))
    return {"pair": densities(pair, pair_name, BIAS_POINTS),
            "tail": densities(tail, tail_name, TAIL_POINTS)}, ft


# ESTIMATE

def estimate(c, band, tank, trim, resistor, phases, runs, f0, slope):
    """Phase noise of one configuration from its kicked runs and device noise.

    The tail's ISF is nearly constant, and its slow part (the 10 ns tail gate filter) is longer
    than the kick spacing, so its mean is taken from the measured frequency pushing instead of
    the kicks. The kicks still give the part folded from the carrier and its harmonics."""
    loss, degeneration = tank
    period = 1 / f0
    curves, data, ratios, residual = kicked(c, band, period, trim, resistor, phases, runs)
    first_kick = kick_plan(period, phases)[0][0]
    points, amplitude, current, frequency = bias_points(data, first_kick)
    spectra, ft = device_noise(c, band, trim, resistor, points, runs)

    pair_high, pair_low, pair_flicker = spectra["pair"]
    tail_high, tail_low, tail_flicker = spectra["tail"]
    shares = {
        "tank": [noise.Share(curves["tank"], noise.thermal_density(loss, c["temp"]))],
        "pair": [noise.Share(curves["pair"], pair_high, pair_low, pair_flicker),
                 noise.Share(noise.shift_half(curves["pair"]), noise.shift_half(pair_high),
                             noise.shift_half(pair_low), noise.shift_half(pair_flicker))],
        "tail": [noise.Share(curves["tail"], tail_high, 0.0, 0.0),
                 noise.Share(np.full(GRID, 2 * math.pi * slope * degeneration), 0.0,
                             tail_low, tail_flicker)],
    }
    every = [share for group in shares.values() for share in group]
    result = {
        "pn": noise.sideband(every, OFFSET),
        "pn_white": noise.sideband(every, OFFSET, parts=("low", "folded")),
        "tail_folded": noise.sideband(shares["tail"], OFFSET, parts=("folded",)),
        "tail_low": noise.sideband(shares["tail"], OFFSET, parts=("low", "flicker")),
        "corner": noise.flicker_corner(every),
        "amplitude": amplitude,
        "current": current,
        "frequency": frequency,
        "tail_mean": float(np.mean(curves["tail"])),
        "tail_density_low": float(np.mean(tail_low + tail_flicker / OFFSET)),
        "tail_density_high": float(np.mean(tail_high)),
        "ft": ft,
        "ratios": ratios,
        "residual": residual,
    }
    for kind, group in shares.items():
        result[kind] = noise.sideband(group, OFFSET)
    result["shares"] = shares
    result["curves"] = curves
    return result


def setup(corner, runs):
    """The band that runs nearest 3.2 GHz at fine code 32, from the two ends of the coarse bank."""
    last = dco.BANDS - 1
    ends = [carrier(corner, band, DEFAULT_TRIM, None, runs, check=False, label="_band%d" % band)[0]
            for band in (0, last)]
    try:
        band = dco.band_for(ends[0], ends[1], F_TARGET, last)
    except spice.SimulationError as error:
        raise BenchError(str(error))
    return band, tank_loss(corner, band, runs)


def carriers(corner, band, trims, runs):
    found = {trim: carrier(corner, band, trim, None, runs) for trim in trims}
    codes = list(found)
    return found, noise.pushing(codes, [found[k][0] for k in codes], [found[k][1] for k in codes])


def dco_noise(corner, runs):
    """White-FM phase noise at 1 MHz and the 1/f3 corner of the default core, for the loop model."""
    band, tank = setup(corner, runs)
    found, slopes = carriers(corner, band, [t for t in range(DEFAULT_TRIM - 1, DEFAULT_TRIM + 2) if t in range(4)], runs)
    default = estimate(corner, band, tank, DEFAULT_TRIM, None, PHASES_MODEL, runs, found[DEFAULT_TRIM][0],
                       slopes[DEFAULT_TRIM])
    return {
        "pn_1mhz_dbc": noise.dbc(default["pn_white"]),
        "pn_1mhz_total_dbc": noise.dbc(default["pn"]),
        "flicker_corner_hz": float(default["corner"]),
        "f0_hz": float(default["frequency"]),
        "offset_hz": OFFSET,
    }


# DEFAULTS IN THE LOGIC AND THE LOOP BENCH

def default_trims():
    patterns = {
        "rtl/pll_regs.sv": r"TRIM_RESET\s*=\s*2'd(\d)",
        "benches/loop.py": r"def compile_logic\([^)]*trim=(\d)",
    }
    found = []
    for path, pattern in patterns.items():
        match = re.search(pattern, (ROOT / path).read_text())
        if not match:
            raise BenchError("no default trim found in %s" % path)
        found.append(int(match.group(1)))
    return found


def main():
    c = spice.corner()
    runs = []
    band, tank = setup(c, runs)
    found, slopes = carriers(c, band, range(4), runs)
    trims = {trim: estimate(c, band, tank, trim, None, PHASES, runs, f0, slopes[trim])
             for trim, (f0, _) in found.items()}
    # The coil's own resistance keeps the tail current, so only its resonance is taken away
    resistance = coil_resistance(runs)
    plain_f0, _ = carrier(c, band, DEFAULT_TRIM, resistance, runs, check=False)
    plain = estimate(c, band, tank, DEFAULT_TRIM, resistance, PHASES, runs, plain_f0, slopes[DEFAULT_TRIM])
    default = trims[DEFAULT_TRIM]

    codes = sorted(trims)
    knee = codes[noise.knee([trims[k]["current"] for k in codes], [trims[k]["amplitude"] for k in codes],
                            [noise.dbc(trims[k]["pn"]) for k in codes])]
    rtl_trim, loop_trim = default_trims()
    noise.write_spectrum(c["dir"] / "phase_noise.csv", default["shares"], SPECTRUM_OFFSETS)
    noise.write_response(c["dir"] / "kick_response.csv", default["curves"])
    rid_share = default["tail"] / default["pn"]
    plain_share = plain["tail"] / plain["pn"]

    print("# every pn_ and rid_ figure is an estimate from kicked transients and .noise at the"
          " cycle's bias points, since ngspice devices are silent in transient")
    print("f0_ghz = %.4f" % (default["frequency"] / 1e9))
    print("band = %d" % band)
    print("pn_1mhz_dbc = %.2f" % noise.dbc(default["pn"]))
    print("pn_tank_dbc = %.2f" % noise.dbc(default["tank"]))
    print("pn_pair_dbc = %.2f" % noise.dbc(default["pair"]))
    print("pn_tail_dbc = %.2f" % noise.dbc(default["tail"]))
    print("pn_white_1mhz_dbc = %.2f" % noise.dbc(default["pn_white"]))
    print("flicker_corner_khz = %.1f" % (default["corner"] / 1e3))
    print("coil_dc_ohm = %.2f" % resistance)
    print("pn_resistor_1mhz_dbc = %.2f" % noise.dbc(plain["pn"]))
    print("pn_resistor_tail_dbc = %.2f" % noise.dbc(plain["tail"]))
    print("tail_resistor_ma = %.3f" % (plain["current"] * 1e3))
    print("rid_gain_db = %.2f" % (noise.dbc(plain["pn"]) - noise.dbc(default["pn"])))
    print("tail_share_pct = %.1f" % (100 * rid_share))
    print("tail_share_resistor_pct = %.1f" % (100 * plain_share))
    print("tail_reduction_db = %.2f" % (noise.dbc(plain["tail"]) - noise.dbc(default["tail"])))
    print("pn_tail_low_dbc = %.2f" % noise.dbc(default["tail_low"]))
    print("pn_tail_folded_dbc = %.2f" % noise.dbc(default["tail_folded"]))
    print("pn_resistor_tail_folded_dbc = %.2f" % noise.dbc(plain["tail_folded"]))
    print("tail_folded_reduction_db = %.2f" % (noise.dbc(plain["tail_folded"]) - noise.dbc(default["tail_folded"])))
    print("tail_noise_1mhz_pa = %.1f" % (math.sqrt(default["tail_density_low"]) * 1e12))
    print("tail_noise_carrier_pa = %.1f" % (math.sqrt(default["tail_density_high"]) * 1e12))
    print("tail_ft_ghz = %.2f" % (default["ft"] / 1e9))
    print("rid_theory_db = %.2f" % (-20 * math.log10(2 * default["frequency"] / default["ft"])))
    for trim in codes:
        print("amp_trim%d_v = %.3f" % (trim, trims[trim]["amplitude"]))
        print("pn_trim%d_dbc = %.2f" % (trim, noise.dbc(trims[trim]["pn"])))
        print("tail_trim%d_ma = %.3f" % (trim, trims[trim]["current"] * 1e3))
    print("trim_knee = %d" % knee)
    print("pushing_mhz_per_ma = %.2f" % (slopes[DEFAULT_TRIM] / 1e9))
    print("tail_to_pair_share = %.3f" % tank[1])
    print("tail_mean_response_mhz_per_ma = %.2f" % (default["tail_mean"] / (2 * math.pi) / 1e9))
    print("trim_reset_rtl = %d" % rtl_trim)
    print("trim_loop_bench = %d" % loop_trim)
    for kind in KINDS:
        print("kick_decay_%s = %.3f" % (kind, default["ratios"][kind]))
    print("kick_fit_residual_fs = %.2f" % (default["residual"] * 1e15))
    print("cpu_s = %.1f" % sum(run.cpu_s for run in runs))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, wave.MeasurementError, noise.NoiseError, dco.CodeError) as error:
        print("pn bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

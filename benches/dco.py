import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yelka import bands, dco, spice, wave  # noqa: E402

STEP = 6.25e-12  # 50 steps a cycle at 3.2 GHz
MEASURE = 1.2e-9
SETTLE_FINE = 2e-9  # fine lines only
SETTLE_UNIT = 3e-9  # one or two coarse units switched
SETTLE_SOME = 3.5e-9  # up to 8 units
SETTLE_MANY = 4.5e-9
RAMP = 1e-6
RAMP_STEP = 200e-12
RAMP_HOLD = 90e-9
LOWEST = (31, 64)  # band 31 with every fine line on
NULL_START = 3e9
NULL_STOP = 10e9
NULL_POINTS = 701  # 10 MHz apart
# The three mirrors that feed ib_dco
BIAS_OUTPUTS = ["@m.xbias.xp_%s.msky130_fd_pr__pfet_01v8[id]" % name for name in ("dco", "trim0", "trim1")]


def band_codes():
    """Band k at fine 0 and 63, snaking so every other step moves the fine code only."""
    codes = []
    for band in range(bands.BANDS):
        pair = [(band, 0), (band, dco.FINE_LINES - 1)]
        codes += pair if band % 2 == 0 else pair[::-1]
    return codes + [LOWEST]


def timing(codes):
    """Settling time of each code, by how many coarse units its step switched.

    Every unit that switches kicks its own nodes, which return through 29 kOhm, so a coarse
    step settles slower than a fine one, and a large step slower than a small one."""
    settles = []
    for i, (band, fine) in enumerate(codes):
        units = band ^ codes[i - 1][0] if i else 0  # bit k of the change stands for 2^k units
        if units == 0:
            settles.append(SETTLE_FINE)
        elif units <= 2:
            settles.append(SETTLE_UNIT)
        elif units <= 8:
            settles.append(SETTLE_SOME)
        else:
            settles.append(SETTLE_MANY)
    return [wait + MEASURE for wait in settles], settles


def band_table(c):
    codes = band_codes()
    dwells, settles = timing(codes)
    spans = dco.windows(len(codes), dwells, settle=settles)
    peak_windows = [spans[codes.index((0, 0))], spans[codes.index(LOWEST)]]
    script, pairs = dco.peak_script(codes, peak_windows)
    text, _ = dco.deck(codes, dwells, STEP, c["vdd"], ["v(outp)", "v(outn)"] + BIAS_OUTPUTS, "band_table",
                       extra=script, title="DCO band table", save=BIAS_OUTPUTS)
    run = spice.run(text, "band_table")
    freqs = dco.frequencies(run.data("band_table"), spans)
    table = {}
    for (band, fine), freq in zip(codes[:-1], freqs[:-1]):
        table.setdefault(band, [None, None])[0 if fine == 0 else 1] = freq
    table = {band: tuple(values) for band, values in table.items()}
    lowest = freqs[-1]

    data = run.data("band_table")
    start, stop = spans[codes.index((0, 0))]
    inside = (data["time"] >= start) & (data["time"] <= stop)
    swing = max(0.5 * np.ptp(data["v(outp)"][inside]), 0.5 * np.ptp(data["v(outn)"][inside]))

    peaks = []
    for number, a, b, users, classes in pairs:
        values = [run.measure("pk%d_%d" % (number, window)) for window in range(len(peak_windows))]
        peaks.append((max(values), values, a, b, users, classes))

    current = np.abs(sum(data[name] for name in BIAS_OUTPUTS))
    bias_start = dco.bias_start(data["time"], current)
    return table, lowest, swing, peaks, bias_start, run.cpu_s


def small_signal(c):
    """Loop gain with every bank on, and the null of the tail's noise at its drain.

    The cells are placed flat, so that a test current can sit across the tail's channel. Its
    drain current reaches the pair through the pair's common source, whose admittance has no
    zero near twice the carrier, so the null of v(tail) is the null of that current."""
    body, _ = dco.fixture([LOWEST], 10e-9, c["vdd"])
    start = body.index("Xdco ")
    ports = body[start:body.index("\n", start)].split()[1:-1]
    flat = "\n".join([
        "Xcore %s %s src %s dco_core" % (ports[0], ports[1], " ".join(ports[2:])),
        "Xtank outp outn vdda coil_tank",
        "Xrid src 0 coil_rid",
    ])
    body = body[:start] + flat + body[body.index("\n", start):]
    # Every finger of the half of the pair whose drain is on outp
    pair = dco.device_vectors(dco.channel_devices(c["netlist"], "outn", ("outp", "tail")), "gm")
    text = "\n".join([
        "* DCO small-signal checks",
        spice.includes().rstrip(),
        spice.kit_cells().rstrip(),
        body,
        # Test currents: 0.5 A in at outp and out at outn, then 1 A across the tail's channel
        "Itank_p 0 outp dc 0 ac 0.5",
        "Itank_n outn 0 dc 0 ac 0.5",
        "Ichannel xcore.tail xcore.tail_src dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        dco.sum_lines("pair_gm", pair),
        "ac lin 201 2g 4g",
        "let ytank = 0.5 / (v(outp) - v(outn))",
        "let btank = imag(ytank)",
        "let gtank = real(ytank)",
        "meas ac ftank when btank=0 cross=1",
        "meas ac gres find gtank when btank=0 cross=1",
        "alter itank_p acmag=0",
        "alter itank_n acmag=0",
        "alter ichannel acmag=1",
        "ac lin %d %g %g" % (NULL_POINTS, NULL_START, NULL_STOP),
        "let drain = mag(v(xcore.tail))",
        "meas ac fnull min_at drain",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    run = spice.run(text, "small_signal")
    gm = run.measure("pair_gm")
    # The pair adds -gm/2 across the tank; the rest of the conductance is the loss it must beat
    loss = run.measure("gres") + gm / 2
    if loss <= 0:
        raise spice.SimulationError("tank conductance %g S is not positive" % loss)
    null = dco.sweep_null(run.measure("fnull"), NULL_START, NULL_STOP, NULL_POINTS)
    return gm / 2 / loss, null, run.cpu_s


def startup(c):
    code = [LOWEST]
    # The 200 ps limit only holds during the ramp. Once the tank swings, the truncation error
    # sets the step. The swing then agrees with a run at half the step, but no frequency is taken.
    text, stop = dco.deck(code, RAMP_HOLD, RAMP_STEP, c["vdd"], ["v(outp)", "v(outn)"], "startup",
                          lead=RAMP, ramp=RAMP, title="DCO start-up from a supply ramp", kick=False)
    run = spice.run(text, "startup")
    data = run.data("startup")
    centres, envelope = dco.swing_envelope(data["time"], data["v(outp)"] - data["v(outn)"], RAMP - 50e-9, stop)
    return dco.start_time(centres, envelope, RAMP), run.cpu_s


def main():
    c = spice.corner()
    table, lowest, swing, peaks, bias_start, cpu_table = band_table(c)
    bands.write_csv(c["dir"] / "band_table.csv", table)
    with open(c["dir"] / "device_peaks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net_a", "net_b", "band0_v", "band31_v", "classes", "device_terminals"])
        for peak, values, a, b, users, classes in sorted(peaks, key=lambda item: item[0], reverse=True):
            writer.writerow([a, b] + ["%.3f" % v for v in values] + [" ".join(sorted(classes)), " ".join(users)])
    judged = [(peak, users, classes) for peak, _, _, _, users, classes in peaks]
    device_v, _ = dco.class_peaks(judged, "device")
    junction_v, _ = dco.class_peaks(judged, "junction")
    start_ns, cpu_start = startup(c)
    loop_gain, null_hz, cpu_small = small_signal(c)

    print("fmin_ghz = %.4f" % (lowest / 1e9))
    print("fmax_ghz = %.4f" % (bands.fmax_hz(table) / 1e9))
    print("overlap_pct = %.2f" % bands.overlap_pct(table))
    print("fine_lsb_khz = %.1f" % (bands.fine_lsb_hz(table) / 1e3))
    print("amplitude_v = %.3f" % swing)
    print("device_v_max = %.3f" % device_v)
    print("junction_v_max = %.3f" % junction_v)
    print("startup_ns = %.2f" % (start_ns * 1e9))
    print("bias_start_op_ns = %.2f" % (bias_start * 1e9))
    print("loop_gain = %.2f" % loop_gain)
    print("rid_null_ghz = %.3f" % (null_hz / 1e9))
    print("cpu_s = %.1f" % (cpu_table + cpu_start + cpu_small))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, wave.MeasurementError, bands.BandTableError, dco.CodeError) as error:
        print("dco bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

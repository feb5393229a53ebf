#!/usr/bin/env python3
import importlib.util
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import codes  # noqa: E402
from yelka import dco, spectrum, spice, wave  # noqa: E402

F_REF = 100e6
N = 32
STEP = 1 / (50 * N * F_REF)  # 50 steps a DCO cycle
SOURCE_EDGE = 50e-12
FIRST_REF = 2e-9  # first reference edge at the source
CODE_DELAY = 0.5e-9  # logic flop and line buffer after the reference edge at the source
DIV_HIGH = 0.6e-9  # the divider's terminal-count pulse
SEQUENCE = 8  # the code sequence repeats every 8 reference cycles
SETTLE = 25e-9  # first reference edge to the window, the carrier still drifts a little there
LINE_COUNT = 16  # lines fitted either side of the carrier, 12.5 MHz apart

Q_LINES = ["q%d" % k for k in range(17)]
DITHER_LINES = ["d0", "d1", "d2"]


class BenchError(RuntimeError):
    pass


def load_loop_bench():
    path = ROOT / "benches" / "loop.py"
    if not path.is_file():
        raise BenchError("benches/loop.py is missing")
    spec = importlib.util.spec_from_file_location("bench_loop", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tdc_ports(netlist):
    """Port names of the tdc subcircuit in the netlist that signoff hands over."""
    text = pathlib.Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "tdc":
            return words[2:]
    raise BenchError("no tdc subcircuit in %s" % netlist)


def tdc_instance(ports):
    """The TDC between ref and div, with any dither inputs tied low."""
    expected = ["ref", "div"] + Q_LINES + ["vddd", "vss"]
    dithered = ["ref", "div"] + DITHER_LINES + Q_LINES + ["vddd", "vss"]
    if ports == expected:
        nets = ["ref", "div"] + Q_LINES + ["vddd", "0"]
    elif ports == dithered:
        nets = ["ref", "div", "tie_low", "tie_low", "tie_low"] + Q_LINES + ["vddd", "0"]
    else:
        raise BenchError("unexpected tdc ports: %s" % " ".join(ports))
    return "xtdc %s tdc" % " ".join(nets)


def clock_lines(name, vdd, high):
    """A real-edged source through two kit buffers, as the reference reaches the TDC."""
    return "\n".join([
        "v%s_src %s_src 0 pulse(0 %g %g %g %g %g %g)" % (name, name, vdd, FIRST_REF, SOURCE_EDGE, SOURCE_EDGE,
                                                         high, 1 / F_REF),
        "x%s_drive %s_src 0 0 vddd vddd %s_mid sky130_fd_sc_hd__buf_2" % (name, name, name),
        "x%s_buf %s_mid 0 0 vddd vddd %s sky130_fd_sc_hd__clkbuf_4" % (name, name, name),
        "cw_%s_tdc %s 0 20f $ 100 um of metal 2 to the TDC" % (name, name),
    ]) + "\n"


def spur_deck(corner, band, sequence, stop):
    vdd = corner["vdd"]
    cycles = int(np.ceil((stop - FIRST_REF) * F_REF))
    plan = [(band, code) for code in (sequence * (cycles // len(sequence) + 1))[:cycles]]
    body, _ = dco.fixture(plan, 1 / F_REF, vdd, lead=FIRST_REF + CODE_DELAY)
    loads = "\n".join("cw_%s %s 0 5f $ 25 um of metal 2 to the logic\n"
                      "x%s_load %s 0 0 vddd vddd %s_n sky130_fd_sc_hd__inv_1" % (q, q, q, q, q)
                      for q in Q_LINES)
    vectors = ["v(outp)", "v(outn)", "v(ref)", "v(div)"] + ["v(%s)" % q for q in Q_LINES]
    return "\n".join([
        "* reference spur: DCO with stepped fine code, TDC on real-edged ref and div",
        spice.includes(levels=["dco"]).rstrip(),
        spice.kit_cells().rstrip(),
        "* The operating point fails without KLU, through gmin and source stepping alike",
        ".options method=trap klu",
        body,
        "* REFERENCE AND DIVIDER EDGES",
        "* Both edges take the same kit cells and wire, so equal source times put the",
        "* divider edge on the reference edge at the TDC, as in lock.",
        clock_lines("ref", vdd, 0.5 / F_REF - SOURCE_EDGE),
        clock_lines("div", vdd, DIV_HIGH),
        "",
        "* TDC AND ITS LOADS",
        "xtie 0 0 vddd vddd tie_high tie_low sky130_fd_sc_hd__conb_1",
        tdc_instance(tdc_ports(corner["netlist"])),
        loads,
        ".ic v(outp)=%g v(outn)=%g" % (vdd + 0.05, vdd - 0.05),
        spice.control("tran %g %g 0 %g" % (STEP, stop, STEP), vectors, "spur"),
        ".end",
    ]) + "\n"


def tdc_errors(data, vdd, first, cycles):
    """e = 2q - 17 read just before each reference edge, after the retiming edge."""
    errors = []
    for k in range(1, cycles):
        at = first + k / F_REF - 0.1 / F_REF
        index = np.searchsorted(data["time"], at)
        ones = sum(int(data["v(%s)" % q][index] > vdd / 2) for q in Q_LINES)
        errors.append(2 * ones - len(Q_LINES))
    return np.array(errors)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    runs = []
    figures = []
    status = 0
    try:
        loop = load_loop_bench()
        try:
            fit = loop.fit_dco(corner, runs)
        except loop.BenchError as error:
            raise BenchError(str(error))
        sequence = codes.lock_sequence(fit["preset"], SEQUENCE)
        stop = FIRST_REF + SETTLE + SEQUENCE / F_REF
        run = spice.run(spur_deck(corner, fit["band"], sequence, stop), "spur")
        runs.append(run)

        data = run.data("spur")
        start = stop - SEQUENCE / F_REF
        found = spectrum.lines(data["time"], data["v(outp)"] - data["v(outn)"], start, stop,
                               F_REF / SEQUENCE, LINE_COUNT)
        if abs(found.carrier_hz / (N * F_REF) - 1) > 0.01:
            raise BenchError("DCO at %.4f GHz is not at its lock frequency" % (found.carrier_hz / 1e9))
        lower, upper = spectrum.sideband_dbc(found, F_REF)
        fractional = max(found.dbc(k) for k in range(-SEQUENCE + 1, SEQUENCE) if k != 0)
        errors = tdc_errors(data, vdd, FIRST_REF, int((stop - FIRST_REF) * F_REF))
        figures += [
            ("band", fit["band"]), ("preset_fine", "%.3f" % fit["preset"]),
            ("fine_code", min(sequence)), ("fine_fraction", "%.3f" % (np.mean(sequence) - min(sequence))),
            ("carrier_ghz", "%.5f" % (found.carrier_hz / 1e9)),
            ("carrier_v", "%.3f" % found.carrier),
            ("carrier_drift_mhz_per_us", "%.2f" % (found.drift / 1e12)),
            ("spur_lower_dbc", "%.2f" % lower), ("spur_upper_dbc", "%.2f" % upper),
            ("fractional_spur_dbc", "%.2f" % fractional),
            ("tdc_error_min", int(errors.min())), ("tdc_error_max", int(errors.max())),
            ("ref_spur_dbc", "%.2f" % max(lower, upper)),
        ]
    except (BenchError, spice.SimulationError, spectrum.SpectrumError, wave.MeasurementError,
            dco.CodeError, ValueError) as error:
        print("spur bench: %s" % error, file=sys.stderr)
        status = 1

    for name, value in figures:
        print("%s = %s" % (name, value))
    print("cpu_s = %.1f" % sum(run.cpu_s for run in runs))
    return status


if __name__ == "__main__":
    sys.exit(main())

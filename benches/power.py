#!/usr/bin/env python3
import importlib.util
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import codes  # noqa: E402
from yelka import dco, divider, spice, supply, wave  # noqa: E402

F_REF = 100e6
N = 32
STEP = 1 / (50 * N * F_REF)  # 50 steps a DCO cycle
SOURCE_EDGE = 50e-12
FIRST_REF = 2e-9
CODE_DELAY = 0.5e-9  # logic flop and line buffer after the reference edge at the source
RELEASE = 4e-9  # divider reset released once the tank swings
SETTLE = 2  # reference cycles before the average
AVERAGE = 1  # reference cycles averaged, successive cycles agree within 0.05% at tt
LOGIC_MW = 2.0  # the logic's budget, which the flow will give

BLOCKS = [("refbuf", "refbuf"), ("bias", "bias"), ("dco", "dco"), ("clkbuf", "clkbuf"),
          ("divider", "divider"), ("tdc", "tdc")]
SUPPLIES = ["vdda", "vddd"]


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


def package(name, vdd):
    return "\n".join([
        "v%s %s_pin 0 %g" % (name, name, vdd),
        "r%s_pkg %s_pin %s_pkg 0.3" % (name, name, name),
        "l%s_pkg %s_pkg %s 1n" % (name, name, name),
    ]) + "\n"


def level_nets(ports):
    """Deck nets for the ports of pll_analog, by name."""
    nets = []
    for port in ports:
        if port == "vss":
            nets.append("0")
        elif port in ("rst_n", "div_rst_n"):
            nets.append("div_rst_n")
        else:
            nets.append(port)
    known = {"ref_in", "div_rst_n", "en", "trim0", "trim1", "ref", "div", "clk_out", "vdda", "vddd", "0"}
    known |= set(dco.LINES) | {"p%d" % k for k in range(5)} | {"s%d" % k for k in range(3)}
    known |= {"d%d" % k for k in range(3)} | {"q%d" % k for k in range(17)}
    unknown = [net for net in nets if net not in known]
    if unknown:
        raise BenchError("pll_analog has ports this bench does not drive: %s" % " ".join(unknown))
    return nets


def code_drivers(band, sequence, vdd, cycles):
    """The logic's lines through kit buffers on the bench supply, the fine code stepped each cycle."""
    plan = [(band, code) for code in (sequence * (cycles // len(sequence) + 1))[:cycles]]
    times = [0.0] + [FIRST_REF + CODE_DELAY + k / F_REF for k in range(1, cycles)]
    lines = []
    for net, names, levels in dco.line_groups(plan):
        lines.append("v%s %s_in 0 %s" % (net, net, dco.pwl(levels, times, vdd)))
        cell = "buf_4" if len(names) > 8 else "buf_2"
        lines.append("xbuf_%s %s_in 0 0 vbench vbench %s sky130_fd_sc_hd__%s" % (net, net, net, cell))
        lines += ["rtie_%s %s %s 1" % (line, net, line) for line in names]
    p, s = divider.split(N)
    fixed = {"en": True}
    fixed.update(dco.trim_levels())
    fixed.update({"p%d" % k: bool((p >> k) & 1) for k in range(5)})
    fixed.update({"s%d" % k: bool((s >> k) & 1) for k in range(3)})
    fixed.update({"d%d" % k: False for k in range(3)})
    lines.append("xtie 0 0 vbench vbench tie_high tie_low sky130_fd_sc_hd__conb_1")
    lines += ["rtie_%s %s %s 1" % (name, "tie_high" if high else "tie_low", name) for name, high in fixed.items()]
    return "\n".join(lines) + "\n"


def power_deck(corner, band, sequence, nets, vectors, start, stop):
    vdd = corner["vdd"]
    cycles = int(np.ceil((stop - FIRST_REF) * F_REF)) + 1
    q_loads = "\n".join("cw_q%d q%d 0 5f $ 25 um of metal 2 to the logic\n"
                        "xq%d_load q%d 0 0 vbench vbench q%d_n sky130_fd_sc_hd__inv_1" % ((k,) * 5)
                        for k in range(17))
    saves = "\n".join("save " + " ".join(vectors[i:i + 20]) for i in range(0, len(vectors), 20))
    return "\n".join([
        "* supply power of the analog level in lock",
        spice.includes(levels=["dco", "pll_analog"]).rstrip(),
        spice.kit_cells().rstrip(),
        ".options method=trap klu",
        "",
        "* SUPPLIES",
        "* The logic's drivers and the loads outside the level sit on a bench supply of",
        "* their own, so that vdda and vddd carry the level alone.",
        package("vdda", vdd), package("vddd", vdd), package("vbench", vdd),
        "xdecap_vbench vbench 0 sky130_fd_pr__cap_mim_m3_1 w=158.0 l=158.0",
        "",
        "* REFERENCE AND DIVIDER RESET",
        "vref_src ref_src 0 pulse(0 %g %g %g %g %g %g)" % (vdd, FIRST_REF, SOURCE_EDGE, SOURCE_EDGE,
                                                       0.5 / F_REF - SOURCE_EDGE, 1 / F_REF),
        "xref_drive ref_src 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2",
        "vrst_src rst_src 0 pwl(0 0 %g 0 %g %g)" % (RELEASE, RELEASE + SOURCE_EDGE, vdd),
        "xrst_drive rst_src 0 0 vbench vbench div_rst_n sky130_fd_sc_hd__buf_2",
        "",
        "* CODES",
        code_drivers(band, sequence, vdd, cycles),
        "* LEVEL AND LOADS",
        "xpll_analog %s pll_analog" % " ".join(nets),
        "cw_spine clk_out 0 0.5p $ 2.5 mm of clock spine",
        "xspine clk_out 0 0 vbench vbench spine_in sky130_fd_sc_hd__clkbuf_16",
        q_loads,
        ".ic v(xpll_analog.outp)=%g v(xpll_analog.outn)=%g" % (vdd + 0.05, vdd - 0.05),
        spice.control("%s\ntran %g %g %g %g" % (saves, STEP, stop, start, STEP), vectors, "power"),
        ".end",
    ]) + "\n"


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
        sequence = codes.lock_sequence(fit["preset"])

        library = supply.read_library([corner["netlist"], ROOT / "levels" / "dco.spice",
                                       ROOT / "levels" / "pll_analog.spice", spice.kit_cells().split()[1]])
        if "pll_analog" not in library:
            raise BenchError("no pll_analog level")
        nets = level_nets(library["pll_analog"][0])
        blocks = supply.block_terms(library, "pll_analog", nets, SUPPLIES)
        missing = [name for name, _ in BLOCKS if name not in blocks]
        if missing or len(blocks) != len(BLOCKS):
            raise BenchError("pll_analog holds blocks %s" % " ".join(sorted(blocks)))

        start = FIRST_REF + SETTLE / F_REF
        stop = start + AVERAGE / F_REF
        vectors = ["v(vdda)", "v(vddd)", "i(vvdda)", "i(vvddd)", "v(ref)", "v(div)",
                   "v(xpll_analog.outp)", "v(xpll_analog.outn)"]
        vectors += sorted({vector for terms in blocks.values() for _, vector, _ in terms})
        run = spice.run(power_deck(corner, fit["band"], sequence, nets, vectors, start, stop), "power")
        runs.append(run)

        data = run.data("power")
        t = data["time"]
        voltages = {name: data["v(%s)" % name] for name in SUPPLIES}
        rails = {name: -supply.mean_power(t, data, [(name, "i(v%s)" % name, 1.0)], {name: np.full_like(t, vdd)},
                                          start, stop) for name in SUPPLIES}
        total = sum(rails.values())
        by_block = {name: supply.mean_power(t, data, blocks[name], voltages, start, stop) for name, _ in BLOCKS}
        clkbuf_rails = {name: supply.mean_power(t, data, [term for term in blocks["clkbuf"] if term[0] == name],
                                                voltages, start, stop) for name in SUPPLIES}

        carrier = wave.differential_frequency(t, data["v(xpll_analog.outp)"], data["v(xpll_analog.outn)"])
        div_edges = wave.crossings(t, data["v(div)"], vdd / 2, "rise")
        ref_edges = wave.crossings(t, data["v(ref)"], vdd / 2, "rise")
        if div_edges.size < 1 or ref_edges.size < 1:
            raise BenchError("%d divider and %d reference edges in the window" % (div_edges.size, ref_edges.size))
        if abs(carrier / (N * F_REF) - 1) > 0.01:
            raise BenchError("not in lock: DCO at %.4f GHz" % (carrier / 1e9))
        lag = (div_edges[0] - ref_edges[0]) % (1 / F_REF)

        figures += [("band", fit["band"]), ("fine_code", min(sequence)),
                    ("dco_ghz", "%.4f" % (carrier / 1e9)), ("div_lag_ns", "%.3f" % (lag * 1e9))]
        figures += [("%s_mw" % label, "%.3f" % (by_block[name] * 1e3)) for name, label in BLOCKS]
        figures += [("clkbuf_%s_mw" % name, "%.3f" % (clkbuf_rails[name] * 1e3)) for name in SUPPLIES]
        figures += [("%s_mw" % name, "%.3f" % (rails[name] * 1e3)) for name in SUPPLIES]
        figures += [("unassigned_mw", "%.3f" % ((total - sum(by_block.values())) * 1e3)),
                    ("logic_mw_not_included", "%.1f" % LOGIC_MW),
                    ("total_mw", "%.3f" % (total * 1e3))]
    except (BenchError, spice.SimulationError, supply.SupplyError, wave.MeasurementError,
            dco.CodeError, ValueError) as error:
        print("power bench: %s" % error, file=sys.stderr)
        status = 1

    print("# total_mw is vdda and vddd of the analog level; the logic's 2 mW comes later from the flow"
          " and is not included")
    for name, value in figures:
        print("%s = %s" % (name, value))
    print("cpu_s = %.1f" % sum(run.cpu_s for run in runs))
    return status


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yelka import dco, divider, spice, wave  # noqa: E402

TOP = (0, 0)  # band 0, fine 0
STEP = 1.0 / (3.8e9 * 50)  # 50 steps a cycle at the fastest planned DCO
MARGIN = 1.05

# Schedules are laid out in cycles of the slowest top frequency the specification allows, so
# that every N keeps at least four judged periods even at a slow corner.
F_LOW = 3.2e9
RELEASE = 4e-9  # rst_n rises once clk_div has settled
RELEASE_CYCLES = 20  # the same for the kit-buffered clock
SEGMENTS = [(8, 50), (31, 115), (32, 190)]  # N and its length in clk cycles
MARGIN_STEPS = 25  # a cycle, for the kit-buffered clock alone
OPTIONS = "bypass=1"

# With the divider on clk_div the operating point falls into the bias cell's zero-current state,
# from which it takes 50 ns or more to start. Holding the beta multiplier's two gates near their
# running values during the operating point avoids it, and they are free from the first step on.
BIAS_START = ".ic v(xbias.nb)=0.72 v(xbias.pb)=0.67\n"


def schedule(release, frequency):
    """Times at which N = 31 and 32 are requested, and the stop time."""
    times, time = [], release
    for _, cycles in SEGMENTS:
        time += cycles / frequency
        times.append(time)
    return times[:2], times[2]


def code_flops(requests, vdd):
    """p and s for N = 8, 31 and 32, changed by kit flops on the falling div edge.

    div falls at the load edge, so the codes change just after a load and hold for a whole
    period, as they do when the logic changes them on the falling reference edge in lock."""
    lines = ["Vgo%d go%d 0 pwl(0 0 %.6g 0 %.6g %g)" % (n, n, time, time + divider.CODE_EDGE, vdd)
             for n, time in zip((31, 32), requests)]
    lines += [
        "cw_div div 0 4f $ 40 um of metal 2 to the TDC and the Gray counter",
        "Xdiv_load div 0 0 vddd vddd div_n sky130_fd_sc_hd__inv_1",
        "Xgo31 div_n go31 rst_n 0 0 vddd vddd q31 sky130_fd_sc_hd__dfrtp_1",
        "Xgo32 div_n go32 rst_n 0 0 vddd vddd q32 sky130_fd_sc_hd__dfrtp_1",
        "Xcode_w q32 q31 0 0 vddd vddd code_w sky130_fd_sc_hd__and2b_1",
        "Xcode_p2 q32 0 0 vddd vddd code_p2 sky130_fd_sc_hd__inv_1",
        "Xtie 0 0 vddd vddd tie_high tie_low sky130_fd_sc_hd__conb_1",
    ]
    # 8 is P = 00100, 31 is P = 01111 with S = 1, and 32 is P = 10000
    ports = "code_w code_w code_p2 code_w q32 code_w tie_low tie_low"
    lines.append("Xdivider clk_div %s rst_n div vddd 0 divider" % ports)
    return "\n".join(lines) + "\n"


def margin_schedule(release, frequency):
    """Run B steps N from 31 to 32 to 8, each change in the middle of a period.

    The first div edge after reset is predicted to within four cycles, and the clock is
    exact, so the later edges are known as well. The periods in which the changes land are
    judged too (P loaded at terminal count)."""
    period = 1.0 / frequency
    first = release + (31 + 2) * period
    change_32 = first + 4.5 * 31 * period
    first_32 = first + 5 * 31 * period
    change_8 = first_32 + 4.5 * 32 * period
    stop = first_32 + (5 * 32 + 5 * 8 + 4) * period
    return [(0.0, 31), (change_32, 32), (change_8, 8)], stop


def judge(data, vdd, clk, plan, period, after):
    clk_edges = divider.rises(data, clk, vdd)
    rises = divider.rises(data, "v(div)", vdd)
    rises = rises[rises > after]
    starts, loads, counts = divider.periods(clk_edges, rises, divider.falls(data, "v(div)", vdd))
    errors, table = divider.count_errors(starts, loads, counts, plan, period, after=after)
    return errors, table, (starts, loads, counts), clk_edges, rises


def transition_errors(periods, plan, period, after):
    """Wrong periods among those in which a later change of N lands. Each must be judged."""
    starts, loads, counts = periods
    targets = divider.expected(loads, plan, period)
    wrong = 0
    for time, _ in plan[1:]:
        inside = [i for i, start in enumerate(starts) if after <= start <= time]
        if not inside or targets[inside[-1]] is None:
            raise divider.MeasurementError("the change at %.4g s is not judged" % time)
        wrong += int(counts[inside[-1]] != targets[inside[-1]])
    return wrong


def dco_run(c):
    """Run A: the DCO at band 0, fine 0, through clkbuf's clk_div into the divider."""
    vdd = c["vdd"]
    requests, stop = schedule(RELEASE, F_LOW)
    load = BIAS_START + code_flops(requests, vdd) + divider.reset_line(RELEASE, vdd)
    vectors = ["v(outp)", "v(outn)", "v(clk_div)", "v(div)", "v(code_w)", "v(q32)"] + divider.probes()
    text, _ = dco.deck([TOP], stop, STEP, vdd, vectors, "div_dco", lead=0.0, clk_div_load=load,
                       options=OPTIONS, title="divider on the DCO at band 0, fine 0")
    run = spice.run(text, "div_dco")
    data = run.data("div_dco")
    changes = [divider.rises(data, name, vdd) for name in ("v(code_w)", "v(q32)")]
    if any(edges.size != 1 for edges in changes):
        raise divider.MeasurementError("the code flops did not switch once each")
    plan = [(0.0, 8), (changes[0][0], 31), (changes[1][0], 32)]
    return run, data, plan


def main():
    c = spice.corner()
    vdd = c["vdd"]
    cpu = 0.0
    try:
        run, data, plan = dco_run(c)
        cpu += run.cpu_s
        t = data["time"]
        # The tank amplitude settles for tens of ns, so the top frequency is taken over N = 32 only.
        settled = plan[2][0]
        fmax = wave.differential_frequency(t, data["v(outp)"], data["v(outn)"], start=settled)
        if fmax * STEP * 50 > 1.0:
            raise divider.MeasurementError("DCO at %.3f GHz is above the planned top" % (fmax / 1e9))
        errors, table, _, clk_edges, div_edges = judge(data, vdd, "v(clk_div)", plan, 1.0 / fmax, RELEASE)
        clk_periods = np.diff(clk_edges[clk_edges > RELEASE])
        missing = int(np.sum(clk_periods > 1.5 * np.median(clk_periods)))
        z1, pclk = (divider.rises(data, name, vdd) for name in divider.probes())
        delay = divider.delays(clk_edges, z1, pclk, div_edges[div_edges > settled])

        margin = fmax * MARGIN
        release_b = RELEASE_CYCLES / margin
        plan_b, stop_b = margin_schedule(release_b, margin)
        deck_b = divider.clock_deck(margin, plan_b, release_b, stop_b, "div_margin",
                                    step=1 / (margin * MARGIN_STEPS),
                                    title="divider on a kit-buffered clock at 1.05 times the DCO top")
        run_b = spice.run(deck_b, "div_margin")
        cpu += run_b.cpu_s
        data_b = run_b.data("div_margin")
        errors_b, _, periods_b, _, _ = judge(data_b, vdd, "v(clk)", plan_b, 1.0 / margin, release_b)
        load_errors = transition_errors(periods_b, plan_b, 1.0 / margin, release_b)
        current = data_b["i(Vvddd)"][(data_b["time"] > release_b) & (data_b["time"] < plan_b[2][0])]
        power = -np.mean(current) * vdd
    except (spice.SimulationError, divider.MeasurementError, wave.MeasurementError, dco.CodeError) as error:
        print("div bench: %s" % error, file=sys.stderr)
        print("cpu_s = %.1f" % cpu)
        return 1

    for n, (judged, wrong) in sorted(table.items()):
        print("periods_n%d = %d" % (n, judged))
    print("count_errors = %d" % errors)
    print("clk_div_missing = %d" % missing)
    print("count_errors_margin = %d" % errors_b)
    print("load_errors = %d" % load_errors)
    print("delay_ps = %.1f" % (np.mean(delay) * 1e12))
    print("delay_spread_ps = %.2f" % (np.ptp(delay) * 1e12))
    print("fmax_ghz_used = %.4f" % (fmax / 1e9))
    print("fmargin_ghz = %.4f" % (margin / 1e9))
    print("power_mw = %.2f" % (power * 1e3))
    print("cpu_s = %.1f" % cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Divider bench failures

## Kit clock too slow

The first scratch decks drove clk from a square wave through sky130_fd_sc_hd__clkbuf_4 and clkbuf_8. At 3.6 GHz and tt the clkbuf_8 output spent most of each cycle high and barely reached 0.1 V, so the prescaler's precharge nodes never charged and the divider stood still. The kit clock is now a clkinv_4 followed by a clkinv_16, which gives a 51% duty cycle at 3.6 GHz.

## Bias stuck at start

With the divider on clk_div, the DCO deck's operating point came out with the bias cell in its zero-current state (nb at 0.48 V instead of 0.72 V at tt). Newton failed at the operating point, and gmin stepping led to that solution. The bias then crept up for 50 ns or more, the tank current was low, and clk_div rose only every fifth tank cycle until it had started, so N = 8 and 31 read wrong periods. With a kit inverter on clk_div instead of the divider, Newton converged to the normal operating point.

A `.nodeset` on ib_buf and vbias was enough at tt but not at ff, and neither a nodeset on clk_div nor rshunt changed the outcome. The bench then gave `.ic v(xbias.nb)=0.72 v(xbias.pb)=0.67`, which holds the beta multiplier's gates near their running values during the operating point only.

The bias cell's start-up was later changed to pull pb low until the core conducts. With the `.ic` removed, the div decks still started in a low state at tt: ref_gate in clkbuf sat at 0.71 V against 0.95 V running and crept to 0.85 V over 14 ns, clk_div started only after 8.6 ns in run A and 10.3 ns in run B, and the tank in run A was still moving at its stop (3.468 GHz and 0.52 V against 3.436 GHz and 0.63 V with the `.ic`). The fixed tt values were also wrong at ss and -40 C, where the running point is nb 0.75 V and pb 0.46 to 0.48 V, and clk_div started after 12 ns.

The bench now runs an operating point of the bias cell and clkbuf alone at the corner, which finds the running point, and gives its nb and pb as the `.ic` of both runs. With it, clk_div still needs up to 4.5 ns to run clean at ss and -40 C, while the bias and the clkbuf's coupling networks settle, so rst_n rose at 6 ns in run A (16 ns since the section on the first period at slow-cold below) and the first reference edge comes after 24 cycles in run B. The bench names two nodes inside the bias cell for this. ngspice ignores an .ic on a node that does not exist, so the bench also prints clk_div_missing. That the bias cell can settle in a low state from an operating point of the whole deck is for its own start-up check to cover.

## Bench too slow

The bench took 335 to 480 CPU seconds a corner against the architecture's 3 minutes. Run A laid its three values of N out in time at 3.2 GHz and asked for four judged periods of each, so it ran about 370 DCO cycles at 50 steps a cycle, with the 393 MOSFETs of the divider in every step.

- Run A now starts at N = 8, where the first period after reset is shortest, and steps to 31 and 32. It asks for two judged periods of each N, which is what the counter needs to show. The counter starts every period of a given N from the same state, so a wrong count repeats in every period that follows it, and a clock that drops cycles is caught by clk_div_missing over the whole run. rst_n rose at 6 ns (now 16 ns), and the run stops 162 cycles at 3.15 GHz later, at about 57 ns (now 67 ns).
- The margin run (run B) now sees the clock buffer as well, at 25 steps a cycle of its exact clock, for 220 cycles.

## Tank frequency still settling

With the shorter run A, the tank was still settling at its stop. At tt its frequency rose from 3.26 GHz at the start to 3.41 GHz at 62 ns, while the swing fell from 0.88 to 0.65 V a side, and the mean over the N = 32 part read 3.378 GHz. The margin run would then have run 3.7% above the top frequency instead of 5%.

The bench now reads the tank's frequency and swing in three 5 ns windows before the stop and extrapolates the geometric approach of the three readings (yelka.divider.settled). At tt that gives 3.433 GHz for windows of 4 to 8 ns alike, against 3.409 GHz in the last window. A sequence that rings, or approaches more slowly than a ratio of 0.95 from one window to the next, stops the bench, because the extrapolated step would then exceed 19 times the last one. A later dco_core, with a different tail gate filter, settles at a ratio of 0.91 at tt. The swing readings carry up to 0.2% of sampling ripple, so they are taken as settled when the last two agree within 1%.

## First period at slow-cold on the extracted core

On the extracted DCO core, run A at ss and -40 C (`signoff sim signoff/yelka.toml div --corner ss`) read count_errors 1: the first N = 8 period after the release held 9 clk edges. A copy of the run's deck, cut at 20 ns and with the divider's and clkbuf's inner nets written out, showed the counter's state right: during reset ld stayed high, sc0 to sc2 and mc at 0, and mc stayed 0 after the release, so the prescaler was never asked to divide by 3. The prescaler's first flop dropped clk edges instead: from 6 to 11.5 ns z1 rose after 3, 4, 7 and 5 clk edges where it divides by 2, and only from 11.5 ns on after every second edge.

Cause: the clock's duty cycle. clk_div was 58 to 73% high from 6 to 11 ns, and the divider's two input inverters stretch the high phase further, so clki was 70 to 98% high (one clki cycle lost at 7.9 ns) and the TSPC flop's low phase was too short to precharge. Its steady figures are about 60% at clk_div and 66 to 72% at clki. The duty error comes from the clkbuf's bias settling from the deck's starting point: its ib rose from 1.23 to 1.49 V over 8 ns, and vbn from 0.95 to 1.08 V over about 14 ns. A copy with the level-shift resistors at 10 kOhm in place of 41 kOhm settled no faster, so the coupling network's time constant is not the cause.

Fix: run A releases rst_n at 16 ns, once the clock buffer's bias has settled, where it released at 6 ns. The logic's own sequence releases the divider on its first reference cycle and counts first after the 100 cycles of BIAS_WAIT, and restarts it on a settled clock at pull-in, which run B covers. With the later release, tt, ss and ff, each also at -40 C, read count_errors 0 (README run P, and the clean-clone CI of commit f5a157b). What stays open: path B of the clkbuf, which feeds the divider, has no duty-cycle correction, and the divider's input inverters add about 10 points to its high phase at ss and -40 C. A divider whose clock input holds the duty cycle would make the prescaler independent of this start-up, and is not built.


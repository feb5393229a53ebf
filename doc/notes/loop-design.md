# Closed loop: model, gains and the loop bench

## Phase-domain model

We describe the loop once per reference cycle, with dt = t_ref - t_div at the TDC ports (dt > 0 is the divider early, the DCO fast):

- TDC: e = 2q - 17 in half steps, so its gain is 2 / step with the thresholds taken from the TDC bench's deck at the corner.
- Filter: acc += G Ki e and y = acc + G Kp e, with y in fine LSB. The code in force from edge k to edge k + 1 comes from the error that the TDC compared on edge k - L. The logic in `rtl/` gives L = 2 (q retimed by the TDC, the ones count registered on edge k + 1, the lines loaded on edge k + 2), and the bench designs for that.
- DCO and divider: dt[k+1] = dt[k] - KDCO T_ref / f0 (y[k] - y_lock), with KDCO in Hz per fine LSB and f0 = N f_ref.

The open loop is 2 K G (Kp + Ki / (1 - 1/z)) z^-L / (z - 1), with the normalised gain K = KDCO T_ref / (f0 step). `model/loop.py` holds it, with the -3 dB bandwidth and the peaking of the discrete closed loop. `model/step.py` steps the same loop edge by edge with the measured thresholds, the fitted tuning curve, the logic's 16-bit output and its first-order sigma-delta.

## Gain design

The gains are set for a type-II loop with zeta = 1.3, and the natural frequency is then solved so that the discrete loop, latency included, has a 1.1 MHz bandwidth. Each cycle of latency raises the bandwidth by about 6% against the continuous loop at the same gains, so the continuous formula alone would miss the target. With latencies of 2 and 3 cycles the designed loop peaks by 0.90 dB (`model/loop.py`, KDCO 648 kHz and a 9.9 ps step, the ss fit of the loop bench). KP and KI are rounded to their 0.16 registers after the design; at G K = 0.2 they are the register block's resets, 8561 and 66. The architecture's plan of zeta 1.1 peaks by 1.20 dB in the same loop, and the model's tones read up to 0.3 dB above the fitted loop, so that damping left no margin to the limit of 1.5 dB (note on the loop's peaking margin).

## Loop bench

`benches/loop.py` measures what it needs at its corner and then runs the loop twice:

1. The transistor DCO (the dco bench's fixture) at the loop's own time step finds the band nearest 3.2 GHz at fine code 32, and a quadratic through fine codes 20, 32 and 44 of that band gives a first preset and KDCO. The neighbouring bands give the coarse step.
2. The TDC bench's deck and sweep (two points a step over +-9.5 expected steps), at the settling run's time step and options (trtol 1 with bypass), gives the 17 thresholds and the step. The model bench takes its thresholds from the same function.
3. A pilot run of the whole transistor loop (`levels/pll_top.spice` and the logic through d_cosim) holds the first preset's line code, with the reference low after one probe pulse. It gives the time at which the tank has settled, the DCO frequency after that and so the preset of the real run, the first divider edge after it, and the divider delay. The note on the slow start gives the reasons and the limits.
4. Ten reference cycles of the whole transistor loop from that preset, with reference edge 0 placed 7 TDC steps after the pilot's divider edge. The filter runs from edge 3 on. Each reference cycle must hold one divider edge after exactly 32 DCO cycles. The correction must have the right sign: the mean fine code over the last three cycles must sit above the preset's line code when the run starts with the divider early (below it when late), and the drift of t_ref - t_div on the transistor waveforms must change, between edges 1 to 3 and the last three cycles, by at least half of -T_ref KDCO (code step) / f0. With the integral path's time constant of about 130 cycles (KP / KI), the error itself does not shrink within ten cycles, so that is printed (`error_shrunk_transistor`) and not required.
5. The settling run puts a behavioural DCO (`benches/loop/dco_model.spice`, a phase integrator on the fitted tuning curve) and divider (`benches/loop/divider_model.spice`, an edge each time the phase passes a multiple of N, after the measured delay, through a kit buffer) around the transistor TDC and the logic. It starts with the divider 6.5 TDC steps early at the ports, on the edge whose conversion the filter reads first, and the preset 2 fine LSB below the fitted lock code, so that the proportional path answers the phase and the integral path has to carry the code up by 2 LSB. Settled means abs(e) <= 1 for the last 64 cycles or more. The wrapper raises a line once it has logged 64 such cycles in a row, and ngspice stops the run there (`stop when`). A short run of the same deck to that edge measures the skew of the two paths at the corner (the note on the start phase). The model steps the same start, and one and a half times the cycles it needs to settle, plus the 64 of hold, set the most the run may take.

Runs 4 and 5 go side by side in two ngspice processes. `locked` is 1 only when the settling run settles and the transistor run shows both the right count and the right correction. `LOOP_FULL=1` replaces the two runs with a whole transistor settling run of 100 cycles (1 us).

In both runs the dither stays at code 0: the wrapper sets CTRL.dither_off, the logic then drives d2 to d0 low, and the TDC's thresholds are those of its bench's deck at d = 0. The divider's reset comes from the logic's `div_rst_n`, which rises on the first bus clock edge, a few ps into the run.

The logic reaches ngspice through `benches/loop/loop_ctrl.sv`. It drives the preset codes from the operating point on, writes the registers over APB with a fast bus clock in the first 40 ps, and then writes CTRL on the reference clock, so the filter starts on a valid conversion. It logs e, y and the fine code for every cycle in which the filter runs.

## CPU time

Every run prints its CPU seconds, and the bench prints their sum as `cpu_s`. The runs of commit 1c19263 (`signoff sim signoff/yelka.toml loop --corner C --out build/loop_C -j 1`, with six to nine other simulations on the eight cores) spent them as follows:

| Run | Simulated | tt | ss | ff |
|---|---|---|---|---|
| DCO search and fit, 41 TDC conversions, two `op` runs, skew run | 56 + 48 ns fixture, 23 ns of the settling deck | 249 | 230 | 256 |
| Pilot | 36 ns of the whole loop | 167 | 162 | 153 |
| Ten transistor cycles | about 150 ns of the whole loop | 661 | 675 | 740 |
| Settling run | 288, 286 and 256 reference cycles | 1015 | 1085 | 1011 |
| Whole bench | | 2092 | 2152 | 2160 |

The tt run at commit 6cd006b, with the start skew from the divider's ideal edges, took 2322 s: 265 for the short runs, 179 for the pilot, 754 for the ten transistor cycles and 1124 for a settling run of 248 cycles. Its ten-cycle deck was the same as at 1c19263 and took 14% more CPU, which is the spread that the load on the machine gives. The ss run at 6cd006b took 2210 s (245, 182, 678 and 1106 for a settling run of 288 cycles). At ff the skew, and so every deck, is the same at both commits.

The settling run costs 3.5 s a cycle at tt, 3.8 s at ss and 3.9 s at ff (trtol 1, bypass and KLU), and the transistor TDC takes nearly all of it. A scratch run of the ff settling deck spent 5.4 s a cycle over 12.5 cycles with 513 time points and 1980 iterations a cycle, and 0.12 s a cycle with the TDC replaced by fixed q lines. In a steady cycle about 150 time points fall in the first nanosecond after the reference edge (the race through the 17 stages) and about 130 around the falling edge (retiming, clear and the lines' return), and the rest are spread over the idle time. A 200 ps step limit in place of 50 ps cut the time points by 3% and no CPU, because the idle steps stay near 70 ps at trtol 1 whatever the limit. So the settling run whose behavioural DCO and divider take fine steps only near their edges saves little here: the TDC's own edges cost the time. KLU cut the factor time of this deck from 11.2 to 6.8 s over the same 12.5 cycles, about 5% of the run.

The settling run's length is set by the loop. From 6.5 steps and 2 LSB off, the integral path needs about 190 to 225 cycles (model and runs) and the lock criterion adds 64, so the run holds 250 to 290 transistor conversions at about 4 s each. The threshold sweep at two points a step costs about twice the one-point sweep.

# Closed loop: model, gains and the loop bench

## Phase-domain model

We describe the loop once per reference cycle, with dt = t_ref - t_div at the TDC ports (dt > 0 is the divider early, the DCO fast):

- TDC: e = 2q - 17 in half steps, so its gain is 2 / step with the thresholds taken from the TDC bench's deck at the corner.
- Filter: acc += G Ki e and y = acc + G Kp e, with y in fine LSB. The code in force from edge k to edge k + 1 comes from the error that the TDC compared on edge k - L. The architecture plans L = 1. The logic in `rtl/` gives L = 4 (q retimed, then registered, then three edges through the filter), and the bench designs for that.
- DCO and divider: dt[k+1] = dt[k] - KDCO T_ref / f0 (y[k] - y_lock), with KDCO in Hz per fine LSB and f0 = N f_ref.

The open loop is 2 K G (Kp + Ki / (1 - 1/z)) z^-L / (z - 1), with the normalised gain K = KDCO T_ref / (f0 step). `model/loop.py` holds it, with the -3 dB bandwidth and the peaking of the discrete closed loop. `model/step.py` steps the same loop edge by edge with the measured thresholds, the fitted tuning curve, the logic's 16-bit output and its first-order sigma-delta.

## Gain design

The gains are set for a type-II loop with zeta = 1.1, and the natural frequency is then solved so that the discrete loop, latency included, has a 1.1 MHz bandwidth. Each cycle of latency raises the bandwidth by about 6% against the continuous loop at the same gains, so the continuous formula alone would miss the target. At L = 4 the designed loop peaks by 1.25 dB, against 1.13 dB at L = 1 (model, KDCO 485 kHz and a 10.3 ps step, the tt fit of the loop bench). KP and KI are rounded to their 0.16 registers after the design.

## Loop bench

`benches/loop.py` measures what it needs at its corner and then runs the loop twice:

1. The transistor DCO (the dco bench's fixture) at the loop's own time step finds the band nearest 3.2 GHz at fine code 32, and a quadratic through fine codes 20, 32 and 44 of that band gives the preset code and KDCO at it. The neighbouring bands give the coarse step.
2. The TDC bench's deck, on a sweep of one point a step and at the settling run's time step and tolerances, gives the 17 thresholds and the step.
3. Ten reference cycles of the whole transistor loop (`levels/pll_top.spice` and the logic through d_cosim), started from the preset codes a few steps off lock. A pilot run of the same deck with the reference held low finds the first divider edge, and the reference is then placed after it. Each reference cycle must hold one divider edge after exactly 32 DCO cycles. The correction must have the right sign: the mean fine code over the last three cycles must sit above the preset when the run starts with the divider early (below it when late), and the drift of t_ref - t_div on the transistor waveforms must change, between the cycles before the code first moves and the last three cycles, by at least half of -T_ref KDCO (code step) / f0. With four cycles of latency and the integral path's time constant of about 100 cycles, the error itself does not shrink within ten cycles, so that is printed (`error_shrunk_transistor`) and not required. The pilot also gives the divider delay for the settling run.
4. The settling run puts a behavioural DCO (`benches/loop/dco_model.spice`, a phase integrator on the fitted tuning curve) and divider (`benches/loop/divider_model.spice`, an edge each time the phase passes a multiple of N, after the measured delay, through a kit buffer) around the transistor TDC and the logic. It starts from the preset codes a few steps off and runs until abs(e) <= 1 has held for 64 cycles.

Runs 3 and 4 go side by side in two ngspice processes. `locked` is 1 only when the settling run settles and the transistor run shows both the right count and the right correction. `LOOP_FULL=1` replaces the two runs with a whole transistor settling run of 100 cycles (1 us). At about 70 s of CPU a cycle, 300 cycles would take about six hours.

The logic reaches ngspice through `benches/loop/loop_ctrl.sv`. It drives the preset codes from the operating point on, writes the registers over APB with a fast bus clock in the first 40 ps, and then writes CTRL on the reference clock, so the filter starts on a valid conversion. It logs e, y and the fine code for every cycle in which the filter runs.

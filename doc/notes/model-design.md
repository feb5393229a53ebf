# Edge-by-edge loop model and its coupling to the logic

## Plant

The model steps the loop one reference period at a time (`model/plant.py`). Between two rising reference edges the codes are constant, so the DCO phase advances exactly by f T, where f comes from the band table at the band and fine code in force. The band table holds the 32 band centres at fine code 32, interpolated in 1/f^2 between the searched bands of the DCO fit, and the fitted fine curve (LSB and curvature). Away from the fitted band the fine step is scaled by (f / f_fit)^3, as a fixed capacitance step pulls an LC tank.

- DCO noise is a timing increment drawn once per period. A white increment of sigma gives L(f) = f0^2 sigma^2 / (T f^2), and shaping it by sqrt(1 + fc / f) adds flicker frequency noise below the corner fc. L(1 MHz) and fc come from the pn bench's `dco_noise`.
- The divider launches an edge on the DCO edge at which its count of 2P + S cycles ends, and the edge reaches the TDC after the measured clock-to-div delay. While `div_rst_n` is low it launches nothing, and on release the next DCO edge starts the count.
- The reference edge carries white jitter from the -155 dBc/Hz floor (0.28 ps rms) and any phase modulation that a measurement applies. The TDC adds 0.3 ps rms a conversion for itself and the divider.
- The TDC compares the reference edge with the nearest divider edge within half a period, adds d times the measured dither step to the reference side and counts the measured thresholds below the result. No divider edge reads as all zeros.

## Coupling to the logic

`model/harness.sv` wraps `pll_ctrl` for cocotb in Icarus (`model/cosim.py`). The harness makes the reference clock, retimes q on the falling edge and places every divider pulse at its time to the femtosecond, so the Gray counter sees the edges that the model computed. The model reads the codes 1 ps after each rising edge and hands back the TDC word and that period's divider edges in a single step.

| Event | Time |
|---|---|
| Codes read (coarse, fine, p, s, dither, div_rst_n, locked, cal_fail) | 1 ps after rising edge k |
| TDC word of edge k applied to q | falling edge after k |
| Dither word used on edge k | the one read just after edge k, which the logic set on the falling edge before k |
| p and s | used for the whole period from edge k |

The fine lines must form a thermometer and no output may be unknown, or the run fails. A Python stand-in for the logic (`tests/standin.py`) serves the model's own tests and never a figure.

## Measurements

- Bandwidth and peaking. The reference is phase modulated by 0.8 ps, one tone at a time, in lock with noise and dither on. Each tone gives a complex gain from the DCO time error over a whole number of its periods. The TDC's quantization leaves about 0.1 ps in a 70 kHz bin, so single tones scatter by several percent, and the linear loop of the logic's registers, with the measured latency and G, is fitted to all tones by one gain scale. `bw_mhz` and `peaking_db` are those of the fitted loop. The tones' own -3 dB point and largest gain are printed beside them, with the misfit.
- Jitter. The DCO time error at each reference edge over 32768 cycles in lock, Welch spectrum with 16384-point segments, integrated from 10 kHz to 50 MHz. The same figure of a noiseless run is printed as `wander_ps`.
- Lock time. Cold start from the enable write to the logic's lock flag, which must then hold 64 cycles, over 16 divider start phases, N = 31 and 32 and band tables scaled by 0.94 and 1.06, together with the cold starts of the dithered measurement runs on the table as fitted. A start that does not lock in 30 us counts as 30 us. A scaled table on which no band reaches the target (at ss, 0.94 puts band 0 below 3.1 GHz) is counted apart and must end in CAL_FAIL.
- Latency. With the loop in track, e is held at -17 and stepped to +17, and the first jump of two codes or more gives the edges from compare to fine lines.

## Model bench

`benches/model.py` measures the blocks at its corner with short runs: the DCO fit and the TDC thresholds through the loop bench's functions, the dither step from the tdc bench's deck with the dither codes alone, the divider delay from a divider run at N = 8, and the DCO noise from the pn bench. It then runs every model job in one cocotb session. The logic starts cold with its reset registers in every run except the latency one.

| Run | CPU s at tt |
|---|---|
| DCO search and fit | 65 |
| TDC thresholds and dither step | 119 |
| Divider delay | 14 |
| DCO noise (pn bench) | 57 |
| Model in cocotb, 72 jobs | 37 |
| Total | 291 |

## Results

All figures are from the model, in the last runs of `signoff sim signoff/yelka.toml model --corner C` at each corner, with the model bench of commit 38b81e5 and the other blocks as they stood in the tree at the time.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bandwidth, N = 31 and 32 (MHz) | 1.48, 1.56 | 1.48, 1.42 | not run |
| Peaking, N = 31 and 32 (dB) | 1.08, 1.04 | 1.08, 1.11 | |
| G against K_DESIGN / K (%) | -17, -12 | +2.6, +2.4 | |
| Bandwidth with dither off, N = 31 and 32 (MHz) | 10.4, 9.7 | 10.0, 10.8 | |
| Jitter, N = 31 and 32 (ps, estimate) | 0.84, 0.86 | 0.99, 1.06 | |
| Wander of a noiseless run, N = 32 (ps) | 0.81 | 0.99 | |
| Slowest cold start (us) | 13.25 of 69 | 13.26 of 53 | |
| Cold starts on a table beyond range | 0 | 16, each ended in CAL_FAIL | |
| TDC step and dither step (ps) | 10.82, 1.29 | 11.73, 1.60 | |
| DCO noise from the pn bench (dBc/Hz at 1 MHz, 1/f^3 corner) | -121.6, 11.9 MHz | -120.5, 2.9 MHz | |
| CPU (s) | 291 | 299 | |

At ff the run stopped at the loop bench's threshold sweep ("threshold 0 lies outside the sweep") after 223 s of CPU, so it printed no model figure. The bandwidth at tt, N = 32, lies above 1.5 MHz with the reset gains, as the note on tracking gains expects.

Earlier runs at tt, while the pn bench still gave -81.2 dBc/Hz, never held lock with dither on, and the bench then printed no bandwidth or jitter. The runs below were made at tt outside signoff with the DCO noise set to the design estimate (-112 dBc/Hz, 1 MHz corner) and the TDC of that time, whose loop-bench thresholds bunched as the note on TDC thresholds describes.

| Figure, N = 31 and 32 | Reset gains (KP 0.170, KI 0.0020) | KP 0.1247, KI 0.00128 |
|---|---|---|
| Bandwidth (MHz) | 1.94, 2.66 | 1.47, 1.46 |
| Peaking (dB) | 0.90, 0.76 | 0.95, 0.95 |
| G against K_DESIGN / K (%) | +4, +35 | +19, +20 |
| Jitter (ps, estimate) | 0.94, 0.95 | 0.85, 0.90 |
| Cold starts without lock in 30 us, of 96 | 11 | 1 (CAL_FAIL) |

Two more runs outside signoff took the thresholds and the 1.32 ps dither step from the tdc bench's own tt run in place of the loop bench's sweep, again with the design noise.

| Figure, N = 31 and 32 | Reset gains | KP 0.1247, KI 0.00128 |
|---|---|---|
| Bandwidth (MHz) | 1.26, 1.67 | 1.06, 1.00 |
| Peaking (dB) | 1.20, 0.99 | 1.20, 1.26 |
| G against K_DESIGN / K (%) | -12, +0.4 | -0.9, -2.0 |
| Jitter (ps, estimate) | 0.88, 0.90 | 0.85, 0.88 |
| Wander of a noiseless run (ps) | 0.76, 0.84 | 0.70, 0.75 |
| Cold starts without lock in 30 us, of 96 | 0 | 0 |
| Slowest cold start (us) | 12.7 | 12.9 |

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
- Lock time. Cold start from the enable write to the logic's lock flag, which must then hold 64 cycles. 16 divider start phases, N = 31 and 32, band tables scaled by 0.94, 1.0 and 1.06. A start that does not lock in 30 us counts as 30 us.
- Latency. With the loop in track, e is held at -17 and stepped to +17, and the first jump of two codes or more gives the edges from compare to fine lines.

## Model bench

`benches/model.py` measures the blocks at its corner with short runs: the DCO fit and the TDC thresholds through the loop bench's functions, the dither step from the tdc bench's deck with the dither codes alone, the divider delay from a divider run at N = 8, and the DCO noise from the pn bench. It then runs every model job in one cocotb session. The logic starts cold with its reset registers in every run except the latency one.

| Run | CPU s at tt |
|---|---|
| DCO search and fit | 45 |
| TDC thresholds | 51 |
| Divider delay | 14 |
| TDC dither step | 41 |
| DCO noise (pn bench) | 40 |
| Model in cocotb | 56 to 72 |
| Total | 245 to 262 |

## Results

The figures below are from the model at tt. The block runs are those of the model bench, with the TDC thresholds taken from the tdc bench's sweep deck at one point a step, since the loop bench's threshold function does not read the tdc bench's present plan. The DCO noise is the design estimate (-112 dBc/Hz, 1 MHz corner), because the pn bench's figure of -79.7 dBc/Hz at tt lets no cold start lock.

| Figure | Reset gains, measured dither | Reset gains, ideal dither | KP 8175, KI 84, ideal dither |
|---|---|---|---|
| Bandwidth, N = 31 and 32 (MHz) | 3.01, 3.78 | 1.65, 1.83 | 1.13, 1.21 |
| Peaking, N = 31 and 32 (dB) | 0.71, 0.64 | 1.00, 0.94 | 1.15, 1.09 |
| Bandwidth with dither off (MHz) | 10.3, 10.6 | | 8.6, 9.1 |
| Jitter, N = 31 and 32 (ps, estimate) | 0.75, 0.78 | 0.89, 0.90 | 0.86, 0.88 |
| Wander of a noiseless run (ps) | 0.74, 0.73 | 0.85, 0.86 | 0.75, 0.78 |
| Slowest cold start (us) | 13.3 of 96 | | 13.0 of 96 |

The measured dither step was 0.78 ps against 1.43 ps for an eighth of the 11.42 ps mean step, and the ideal-dither columns replace it by the latter. The runs at ss and ff were not made.

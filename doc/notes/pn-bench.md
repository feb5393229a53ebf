# DCO phase-noise bench

ngspice has no periodic noise analysis and its devices are silent in transient, so `benches/pn.py` estimates phase noise from simulated sensitivities and device noise, after Hajimiri's cyclostationary model. Every pn and rid figure it prints is such an estimate from the schematic. The measurements and their tests are in `yelka/noise.py` and `tests/test_noise.py`.

## Fixture

The core is the dco bench's fixture with dco_core, coil_tank and coil_rid placed flat, so that the tail nodes can be reached. It has the bias cell at the trim code under test, clkbuf with its spine and divider-tap loads, and both supplies through 1 nH and 0.3 ohm with their MIM decoupling. The band is the locking band for 3.2 GHz at fine code 32: band 10 at tt, 3 at ss and 20 at ff. The bench fails if the default core runs more than 60 MHz from 3.2 GHz. Every transient uses trap at 50 steps a 3.2 GHz cycle and starts from the dco bench's small imbalance on the tank.

## Sensitivity from charge kicks

Each configuration first runs 3.5 ns alone to find its own period and tail current. Two runs then follow, one with kicks of +20 fC and one with -20 fC (2 ps triangles), 21 kicks each:

- 7 across the tank (outp to outn),
- 7 across pair_p (outp to the common source),
- 7 across the tail (common source to src, or to ground with the coil shorted).

The kicks lie 5 cycles apart and step through the cycle, each kind at its own phases. Half the difference of the two runs' rising crossings cancels the drift of the carrier and the even-order response. Each kick's response is fitted as a step plus a decay that falls by a fixed ratio a cycle, one ratio for each kind, over all crossings at once, so a decay that runs into the next kick is carried. The first crossing after a kick is left out, because the kick moves it at once. The settled steps, in rad/C, are the ISF over q_max, and a Fourier fit to the third harmonic puts each kind on a 64-point grid of the cycle. The decay ratios come out at 0.68 to 0.78 a cycle, except for the tail kicks at ss (0.93), and the rms fit residual at 0.3 to 7 fs (see the results).

## Device noise

The node voltages at 12 phases of the last cycle before the first kick are the cycle's bias points. Every noise current below is a short-circuit current, because the kicks already carry what the circuit does with it.

| Source | Deck | Noise |
|---|---|---|
| Tank | AC admittance of the fixture at its operating point, at resonance | 4kT G, with G = 2.8 mS at tt after the pair's -gm/2 and gds/2 are taken out |
| Pair | a copy of the Xpair_p line read from the netlist under test, its four terminals held at each of the 12 points | channel thermal and flicker |
| Tail | the whole dco_core with outp, outn, the common source and src held at 8 of the points, fed by the bias cell, current sensed at src | channel noise plus the mirror reference, r_gate and the bias cell |

Each spectrum runs from 10 kHz to 10 GHz. S = W + K/f is fitted to 10 kHz, 100 kHz and 1 MHz, and the value at 10 GHz stands for the carrier and its harmonics.

## Phase noise

For each source with ISF h(theta) and densities on the same grid, L(df) = [ (mean h sqrt(W))^2 + (mean h sqrt(K))^2 / df + var(h sqrt(S_10GHz)) ] / (8 pi^2 df^2). The first two terms are slow noise converted by the mean of h, and the last is noise folded from the carrier and its harmonics. pair_n is pair_p moved by half a cycle. The 1/f^3 corner is where the flicker term equals the other two.

The tail's ISF is nearly constant, and part of its response runs through the tail gate filter (10 ns), longer than the kick spacing. At ss the kick fit could not follow it (tail decay ratio 0.93, residual 7 fs, and a mean near twice the pushing). So the tail's mean is taken from the measured frequency pushing instead: the slope of frequency against tail current over the four trim codes' short runs (central differences), times the share of a slow tail noise current that reaches the pair past coil_rid (0.805 at tt, from an AC run at 1 MHz). The kick mean is printed beside it as `tail_mean_response_mhz_per_ma`. The kicks still give the folded tail term.

`dco_noise(corner, runs)` gives the model bench the default core's white-FM level at 1 MHz (`pn_1mhz_dbc`, flicker left out), the total, and the 1/f^3 corner, from the same code with 7 kicks of each kind and short runs at trim codes 1 to 3 only. It took 53 CPU s at tt.

## Results

Every figure is a schematic estimate from `signoff sim signoff/yelka.toml pn --corner C --out build/pn_C` at commit 3b8305c, one corner at a time. Two earlier runs of the same method gave the same figures, with cpu_s from 220 to 235. The default core runs at trim code 2.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Carrier (GHz), band | 3.195, 10 | 3.195, 3 | 3.187, 20 | |
| pn_1mhz_dbc | -79.8 | -81.9 | -79.1 | at most -106 |
| pn_tank_dbc | -124.9 | -124.6 | -125.9 | |
| pn_pair_dbc (both devices) | -120.3 | -115.9 | -121.6 | |
| pn_tail_dbc | -79.8 | -81.9 | -79.1 | |
| White part at 1 MHz (dBc/Hz) | -81.2 | -83.0 | -80.7 | |
| 1/f^3 corner (kHz) | 370 | 293 | 453 | |
| Same core, RID coil shorted (dBc/Hz) | -77.1 | -79.3 | -76.0 | |
| rid_gain_db | 2.8 | 2.5 | 3.0 | at least 4 (stretch) |
| Frequency pushing at code 2 (MHz/mA) | -36.0 | -28.9 | -39.8 | |
| Tail mean from the kicks (MHz/mA) | -29.5 | -51.0 | -38.0 | |
| Kick decay ratio, tank / pair / tail | 0.71 / 0.71 / 0.72 | 0.68 / 0.71 / 0.93 | 0.75 / 0.75 / 0.78 | |
| Kick fit residual (fs rms) | 0.29 | 6.99 | 1.62 | |
| cpu_s | 204 | 214 | 232 | 240 (architecture) |

The tail's slow noise sets the phase noise at every corner, 35 to 45 dB above the tank and pair. pn-tail-bias-noise.md gives the cause and the options. The kick fit is sound at tt, fair at ff and poor for the tail kicks at ss, so the folded tail figures at ss below carry little weight. The pair at ss, 5 dB above the other corners, comes from the same fit and may be off by as much.

## Tail term and RID

The tail's fT at its cycle-mean bias point (gm over Cgg) and the tail share with and without the RID coil:

| Figure | tt | ss | ff |
|---|---|---|---|
| Tail fT (GHz) | 20.2 | 17.3 | 23.6 |
| (2 f0 / fT)^2 (dB) | -10.0 | -8.7 | -11.4 |
| Tail share of L, coil in place / shorted (%) | 100 / 100 | 100 / 100 | 100 / 100 |
| Whole tail term, shorted less in place (dB) | 2.8 | 2.5 | 3.0 |
| Folded tail term, coil in place (dBc/Hz) | -137.1 | -126.2 | -131.7 |
| Folded tail term, shorted (dBc/Hz) | -124.4 | -124.2 | -124.8 |
| Folded tail term, shorted less in place (dB) | 12.7 | 1.9 | 6.9 |

At tt the coil lowers the tail noise folded from twice the carrier by 12.7 dB, near the 10 dB of (2 f0 / fT)^2 in "Spectral Analysis of Noise LC-Oscillators - New Thoughts on an Old Subject", Section III. At ff it gives 6.9 dB against 11.4, and at ss the fit is too poor to tell. The whole tail term moves by only 2.5 to 3 dB, because it is slow noise, which the coil does not touch. Part of that change is the coil's 10.1 ohm, which keeps 0.2 of a slow tail noise current from the pair (1.9 dB). Note also that the shorted core draws 31 to 35% more tail current (5.51 mA against 4.15 mA at tt) and runs 41 to 48 MHz lower, because the mirror reference keeps its 404 ohm while the tail source loses the coil's 42 mV. The shorted core is therefore not at the same bias. Shorting only the inductance, with its 10.1 ohm kept, would hold the current and isolate the resonance, and we have not run that case. rid_gain_db misses its 4 dB until the slow noise is removed, after which the folded term decides it.

## Tail trim

Amplitude (V, a side), phase noise at 1 MHz (dBc/Hz) and mean tail current (mA) at each trim code:

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | 0.477, -84.3, 3.34 | 0.454, -88.0, 3.49 | 0.510, -81.5, 3.19 |
| 1 | 0.523, -82.0, 3.74 | 0.494, -85.0, 3.90 | 0.558, -80.2, 3.56 |
| 2 | 0.570, -79.8, 4.14 | 0.534, -81.9, 4.32 | 0.607, -79.1, 3.94 |
| 3 | 0.613, -79.0, 4.53 | 0.573, -80.6, 4.72 | 0.650, -78.3, 4.31 |

The bench takes the knee as the lowest code past which a step no longer raises the amplitude by half the current's ratio or no longer lowers the phase noise by half of 20 log of that ratio. Here the amplitude still rises in proportion to the current up to code 3, so the headroom limit of R18 lies above 4.5 mA in these runs, while every step up raises the phase noise, since the slow bias noise and the pushing both grow with the current. The knee is therefore code 0 at every corner. The default today is code 2, both as the logic's reset value (TRIM_RESET in `rtl/pll_regs.sv`) and in the loop bench. We have not changed either. Code 0 would gain 4.5 dB at tt, but its loop gain at ss and its start-up have not been run, and once the slow noise is removed the tank and pair terms, which favour more current, will move the knee up.

## Run files

Each run folder holds `phase_noise.csv` (L by source against offset for the default core) and `kick_response.csv` (the three ISFs). `doc/plots/phase_noise.png` is generated from them by `python3 -m yelka.noise plot doc/plots/phase_noise.png tt build/pn_tt/spec/pn/tt ss build/pn_ss/spec/pn/ss ff build/pn_ff/spec/pn/ff`.

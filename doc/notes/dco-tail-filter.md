# Tail gate filter and tail degeneration

## Design

Slow current noise in the tail frequency-modulates the carrier through the pushing of about -36 MHz/mA at tt. The pn bench gave -79.8 dBc/Hz at 1 MHz at tt with the first tail, as told in the note on phase noise set by bias noise through the tail. Two sources made it up:

- The bias cell's noise on ib_dco (97 pA/rtHz at 1 MHz on 100 uA), multiplied by 40 in the mirror and passed by the 16 MHz tail gate filter (5.5 kOhm, 1.8 pF).
- The tail device's own flicker noise. It was hidden under the bias noise, and the first pn run with the new filter showed it (tt, commit fa14347): 190 pA/rtHz at 1 MHz in the .noise of the tail deck, and -106.1 dBc/Hz.

dco_core now treats both, and its port list is unchanged. The tail gate filter has its pole at 5 kHz, a timed bypass lets the tail start at the old speed, and 40 Ohm of source degeneration halves every slow noise current of the tail, the tail's own flicker included.

| Device | Size | Purpose |
|---|---|---|
| r_gate | res_high_po, w=0.35, l=6400 (6.4 MOhm at tt) | tail gate filter resistor |
| c_gate | MIM, 50 um square (5 pF) | tail gate filter capacitor, with r_gate a pole at 5 kHz |
| r_deg | res_high_po, w=30, l=2.47 (40.8 Ohm at tt) | tail degeneration, from the tail source (tail_src) to src |
| c_deg | MIM, 70.7 um square (10 pF) | bypasses r_deg at twice the carrier (2.5 Ohm) |
| r_ref | res_high_po, w=0.6, l=2.63 (2.03 kOhm at tt) | 40 x (10.1 + 40.8) Ohm, so the reference copies the DC drop of coil_rid and r_deg |
| byp_n, byp_p | nfet_01v8_lvt and pfet_01v8, 10/0.15 um each | bypass across r_gate during start-up |
| det, run, tmr, open, shut | small inverters, a 5 pF timer node and a sink of three 0.6/20 um nfets in series on vbias | timer keyed on vbias |

The noise of r_gate itself reaches the tail gate as sqrt(4kT/R) / (2 pi f C), 1.6 nV/rtHz at 1 MHz. For a given pole it falls with a larger c_gate, but c_gate must be charged by ib_dco during the start-up, and at slow-cold 10 pF was too much (see below). With r_deg the tail's transconductance for slow signals drops from 26 to about 13 mS at tt, so this term adds about 21 pA/rtHz.

The DC operating point leaves vtg within 0.2 mV of vbias at ss and 105 C, the worst case for junction leakage into vtg (scratch operating point of the pn bench's tail deck). The tail current stays within 4% of its old value: 3.99 mA at trim code 2 at tt against 4.14 mA. The small loss comes from the bias cell's output, which now sits at 1.18 V instead of 0.98 V.

## Start-up bypass

A transmission gate (byp_n, byp_p, 10/0.15 um each) shorts r_gate while the bias starts, so vtg follows vbias within tens of nanoseconds instead of the filter's time constant of about 100 us (19.2 MOhm with 5 pF). A timer keyed on vbias drives it:

- det is a skewed inverter on vbias that trips near 0.65 V. While the bias is disabled, tmr_set (3.36/0.15 um) holds the 5 pF node tmr at vdda and the bypass is closed. With the bias enabled during a supply ramp, tmr is charged only at some ramp rates, so the bias is enabled after vdda is up.
- Once vbias rises, tmr_set lets go and tmr_sink, three 0.6/20 um nfets in series on vbias, discharges tmr with a current copied from ib_dco. Two inverters turn tmr into open and shut, and the bypass opens when tmr falls through mid-supply, 12 to 19 us after the enable.
- At the DC operating point tmr sits at 0 V, so every deck that starts from the operating point has the bypass open and vtg at vbias.

The hold is set against the settling of the filter itself. r_gate is a distributed line with about 2 pF to the substrate. While the bypass shorts its two ends, the inner bars charge from both ends with a time constant of about R C / pi^2, 4 us at tt. If the bypass opens before they have charged, they draw their charge from c_gate, and vtg falls by tens of mV and recovers only with the filter's time constant, after the logic has calibrated the loop. The hold is three to five of these time constants, and the departure of vtg from vbias that remains is mostly the channel charge that the switches leave on c_gate when they open.

The gate bench enables the bias from the DC operating point with en low, with the tank held at vdda so that the core does not start, and reads the largest departure of vtg from vbias from 2 us after the enable to the end of a 40 us run. It holds this to 3 mV (rows dco_gate_error and dco_gate_error_hot), which moves the DCO by about two fine LSB.

| Gate bench, extracted core | tt | ss | ff | ff, 105 C |
|---|---|---|---|---|
| hold_us | 16.5 | 16.9 | 16.2 | 12.7 |
| error_mv | 1.14 | 0.81 | 1.38 | 1.17 |

The figures come from `signoff sim signoff/yelka.toml gate --corner C` on the extracted core of commit 79618cf.

The timer restarts whenever the bias is disabled, as long as vbias falls below the trip point of det. A trim code written while the bias runs does not restart it, so vtg then follows the new vbias with the filter's time constant.

## Results

The pn figures are schematic estimates from `signoff sim signoff/yelka.toml pn --corner C --out build/tail_pn_C`, and the dco figures come from the schematic through `signoff sim signoff/yelka.toml dco --corner C --out build/tail_dco_C`, all at commit 4c082e6 and one corner at a time. The dco run at tt also runs tt at -40 C, and the one at ss runs slow-cold (ss, -40 C, 1.71 V).

| Figure | tt | ss | ff | Limit or target |
|---|---|---|---|---|
| pn_1mhz_dbc | -110.36 | -114.41 | -106.57 | at most -106, target -112 |
| pn_tail_dbc | -110.76 | -115.66 | -106.76 | |
| pn_tank_dbc | -124.93 | -124.25 | -125.91 | |
| pn_pair_dbc | -123.13 | -122.75 | -121.59 | |
| pn_white_1mhz_dbc | -121.43 | -120.45 | -121.17 | |
| Tail noise at 1 MHz, bench fit (pA/rtHz) | 154.9 | 116.1 | 208.4 | |
| Tail noise at 1 MHz, .noise at the bias points (pA/rtHz) | 87 to 89 | 77 | 98 | |
| rid_gain_db | 2.50 | 2.30 | 2.51 | at least 4 (stretch) |
| Pushing at code 2 (MHz/mA) | -34.0 | -25.1 | -41.2 | |
| cpu_s (pn) | 268 | 256 | 260 | 240 (architecture) |

| dco figure | tt | tt, -40 C | ss | slow-cold | ff | Limit or target |
|---|---|---|---|---|---|---|
| fmin_ghz | 2.814 | 2.821 | 2.606 | 2.616 | 3.015 | at most 3.08 |
| fmax_ghz | 3.451 | 3.486 | 3.304 | 3.351 | 3.600 | at least 3.22 |
| overlap_pct | 35.5 | 34.8 | 37.0 | 35.0 | 33.0 | at least 20 |
| fine_lsb_khz | 635 | 669 | 696 | 792 | 576 | target 650 |
| amplitude_v (band 0) | 0.593 | 0.554 | 0.539 | 0.500 | 0.635 | at most 0.9 at ff |
| device_v_max | 1.819 | 1.815 | 1.725 | 1.719 | 1.911 | 1.95 |
| startup_ns | 0 | 0 | 0 | 0 | 0 | 500 |
| bias_start_op_ns | 0 | 0 | 0 | 0 | 0 | 500 |
| loop_gain | 3.70 | 4.05 | 2.78 | 3.39 | 4.81 | at least 2.5 at ss |
| rid_ghz | 5.28 | 5.12 | 5.43 | 5.21 | 4.92 | 6.2 to 6.4 at tt |
| cpu_s (dco) | 203 | 198 | 180 | 169 | 234 | 180 |

Against the core before this change (the note on the DCO core), the amplitude is 0.02 to 0.03 V lower, because the tail current fell by about 4%, the fine LSB at ss and slow-cold is 11 and 24 kHz higher, and the loop gain at ss fell from 2.87 to 2.78. Every start-up figure stays at 0 ns, slow-cold included.

The tail still sets the phase noise at every corner, now through the flicker noise of the tail device, which r_deg only halves. The kick fit is sound at every corner (residual 0.27 to 1.24 fs, tail decay ratio 0.68 to 0.73), including ss, where the old 10 ns gate filter had spoilt it.

## Estimate errors

Two errors of the pn bench's method now matter, and they have opposite signs:

- The bench fits S = W + K/f to the tail noise at 10 kHz, 100 kHz and 1 MHz. With the 5 kHz filter the 10 kHz point still carries the skirt of the filtered bias noise, so the fit overstates the noise at 1 MHz by 3.6 dB (ss) to 6.6 dB (ff) against the .noise value at that frequency. The 1/f^3 corners that the bench prints (3 to 28 MHz) come from the same fit and are not real.
- The share of a slow tail current that reaches the pair is taken as 1 - gm v(src), with a test current into src. With r_deg between the device and src that formula overstates the current that the device returns. The share is (1 + gm Rdeg) / (1 + gm (Rdeg + Rcoil)), 0.886 at tt and 0.879 at ff against the bench's 0.778 and 0.756, so the bench is 1.1 to 1.3 dB low on the tail term.

With both corrections the estimate would be about -113.6 dBc/Hz at tt and -111.4 at ff (hand calculation from the bench's figures, not a run). We did not change the bench, and the figures of record are the bench's.

## Trim knee

Amplitude (V, a side), phase noise at 1 MHz (dBc/Hz) and mean tail current (mA) at each trim code:

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | 0.464, -113.10, 3.23 | 0.435, -117.71, 3.31 | 0.503, -108.10, 3.13 |
| 1 | 0.508, -111.45, 3.61 | 0.474, -116.73, 3.69 | 0.550, -107.47, 3.50 |
| 2 | 0.552, -110.36, 4.00 | 0.512, -114.41, 4.08 | 0.599, -106.57, 3.88 |
| 3 | 0.596, -109.40, 4.37 | 0.547, -113.07, 4.45 | 0.643, -105.56, 4.25 |

The bench puts the knee at code 0 at every corner. The amplitude still rises in proportion to the current at every code, so the knee comes from the phase noise alone, which the tail's flicker term and the pushing both raise with the current. The logic's reset value and the loop bench use code 2, which costs 2.7 dB at tt, 3.3 dB at ss and 1.5 dB at ff against code 0. Note that code 0 at tt gave -109.09 dBc/Hz in the run with 10 pF on c_gate (commit d67ad35) against -113.10 here, while codes 1 to 3 moved by 0.1 dB. Its pushing is a one-sided difference of two short runs, so the tt knee rests on the least certain figure of the sweep. Code 0 also leaves the least amplitude and loop gain at ss, and neither its start-up nor the loop at code 0 has been run.

## Open points

- The RID resonance moved from 6.29 to 5.28 GHz at tt (4.92 to 5.43 GHz over the corners), because c_deg's 2.5 Ohm in series with the tail's source admittance, which is mostly its 26 mS, adds susceptance at src. Without r_deg and c_deg the same core, with 10 pF on c_gate, gives 6.20 GHz (scratch small-signal run of the dco bench's deck). The folded tail term is still -136 to -137 dBc/Hz, so the phase noise does not depend on it, but coil_rid no longer meets its 6.2 to 6.4 GHz target.
- In a scratch noise run of a single tail device at 4.4 mA and tt, nfet_01v8_lvt gave 44 pA/rtHz at 1 MHz against 194 pA/rtHz for nfet_01v8 of the same size. An lvt tail and reference would remove the flicker term without r_deg, keep RID at its frequency and lower vbias. The pn bench names the tail's model in its device vectors, so that change needs the bench to follow.
- A scratch run of the div bench's ss deck (taken from a div run folder, with the cells of commit 4c082e6) swings 0.54 V a side. vtg drifts while vbias holds, by -7 mV in 57 ns at the deck's 5.26 ps step and by +2.4 mV in 200 ns at a 10 ps step, so the drift follows the time step. We take it for charge error of the integration on a node that nothing restores within a run, but we have not shown that. It moves the tail current by up to 2% in a run that starts from the operating point, and the start-up runs from a supply ramp show no drift once the bypass has opened.
- ff meets the specification's -106 dBc/Hz by 0.6 dB in the bench's figures, and the design target of -112 dBc/Hz is met only at ss.

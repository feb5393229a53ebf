# Model cold start on a settling tail gate

dco_core feeds the tail gate vtg from vbias through r_gate (19.2 MOhm in 48 bars) and c_gate (5 pF). A start-up bypass shorts r_gate while the bias starts and a timer opens it. Before commit d9d3547 the bypass opened 0.6 to 0.7 us after the bias enable, before r_gate's own substrate capacitance had charged, so vtg then fell 22 to 45 mV under vbias and recovered with r_gate c_gate (the note on the tail gate sag after the start-up bypass). The logic calibrates in the first 15 to 19 us, on a core that was still moving. The model bench ran its cold starts on a still tuning curve, so it could not show what that movement does to lock.

## How the plant moves

The model bench now makes five short transistor runs at the corner, on the netlist that signoff hands it, and derives the gain from them:

- The gate bench's deck (tank held at vdda) to 60 us, giving vtg - vbias against time from the bias enable.
- The DCO fixture of the loop bench's fit, at the band and rounded fine code that hold each ratio in the fitted table, once as it is and once with a source from vbias to the core's internal node (xdco.xcore.vtg) that holds vtg 30 mV under vbias. Each code has a run of its own, because after a band step the tank's swing and frequency were still moving 8 ns later at ss.
- The gain is the frequency change divided by the change in the mean vtg - vbias read in the two runs. The run left as it is reads vtg about 1 mV off vbias once the tank swings.

The plant adds gain x (vtg - vbias)(t) to every band. The model's first reference edge is taken as the bias enable, since the CTRL write that sets bias_en completes on the edge before it. Past the end of the gate run the waveform is continued by an exponential decay toward zero, fitted to its last 20 us (`gate_tau_us`).

Two cold starts, at N = 31 and N = 32, run 30000 reference cycles (300 us) each on the table as fitted, with the model's noise and dither, and are never stopped at lock. The bench prints the first lock (`gate_lock_us_n31`, `gate_lock_us_n32`), the falls of `locked` after it (`gate_lock_drops`, both ratios summed, with one figure per ratio), the band steps and the range of fine codes after the first lock, and the largest plant offset (`gate_shift_mhz`, positive is faster). Row `lock_after_gate` asks for no fall. A run that never locks gives no drop count, so the row fails, and the bench exits non-zero.

## Results

Every run below is `signoff sim signoff/yelka.toml model --corner CORNER --out build/NAME` on the extracted dco_core. Runs m_tt and m_ss were made at commit 1c1597f and m_ff at b9d616b, which adds only tests, all on the core before commit d9d3547. Runs f_tt, f_ss and f_ff were made at commit 61ebb6d, on the core with the hold of 12 to 19 us.

| Run | Corner | Hold (us) | Sag (mV) | Decay (us) | Gain N = 31 (kHz/mV) | Gain N = 32 (kHz/mV) | gate_shift (MHz) | Lock N = 31 (us) | Lock N = 32 (us) | Drops |
|---|---|---|---|---|---|---|---|---|---|---|
| m_tt | tt | 0.667 | 31.81 | 109.8 | -7.84 | -96.67 | +3.08 | 14.35 | 14.00 | 0 |
| m_ss | ss | 0.710 | 44.77 | 144.3 | +66.22 | -1.15 | -2.96 | 16.15 | 15.58 | 0 |
| m_ff | ff | 0.622 | 22.12 | 83.7 | -191.34 | -278.48 | +6.16 | none | none | none |
| f_tt | tt | 16.51 | 1.14 | 118.3 | -7.92 | -96.78 | +2.38 | 14.34 | 14.64 | 0 |
| f_ss | ss | 16.88 | 0.81 | 312.6 | +65.99 | -1.62 | -2.29 | 15.23 | 14.96 | 0 |
| f_ff | ff | 16.20 | 1.38 | 84.2 | -191.61 | -278.70 | +8.84 | 18.40 | 15.60 | 0 |

After the first lock the fine code stayed within these codes and the band never stepped:

| Run | Fine N = 31 | Fine N = 32 |
|---|---|---|
| m_tt | 34 to 36 | 21 to 28 |
| m_ss | 19 to 24 | 16 to 18 |
| f_tt | 34 to 36 | 21 to 22 |
| f_ss | 23 to 25 | 16 to 18 |
| f_ff | 34 to 36 | 37 to 39 |

In m_ff neither cold start locked. Both raised cal_fail at cycle 2289 (22.9 us) and held it to the end of the run, at band 28 and fine code 44 for N = 31 and band 21 and fine code 51 for N = 32. The bench printed no drop count, exited non-zero and left row lock_after_gate unmeasured. The same run's cold starts on the still plant all locked (lock_missed = 0), within 18.19 us. With the longer hold (f_ff) both locked and held, and the fine code moved by two codes in 300 us.

Sag is the gate bench's reading (from 2 us after the enable), and gate_shift is the largest offset over the whole waveform. On the present core that largest offset comes from the bias's own start, in the first 0.1 us after the enable, where vtg lags vbias by up to 37 mV through the 10 um bypass while c_gate charges. That is inside the logic's 1 us bias wait.

The two moving-plant cold starts cost 30 to 48 CPU s and the five transistor runs 108 to 145 CPU s, against 1349 to 1652 CPU s for the whole bench.

## Discussion

The gain to vtg differs widely between corners and bands, and so does its sign:

- At ff a vtg 30 mV low runs the DCO 5.7 to 8.4 MHz fast, and the 22 mV sag moves the plant by up to 6.2 MHz (about 16 fine LSB of 390 kHz). Both cold starts then ended in cal_fail before the hold was lengthened.
- At tt the gain is -97 kHz/mV at N = 32 and only -8 kHz/mV at N = 31. The 3.1 MHz shift at N = 32 kept the fine code within codes 21 to 28 after the lock, and lock held. The shift read the same in a 40 ns run of that deck kept outside the bench, so the 5 ns window is settled.
- At ss the lower tail current lowers the swing from 0.81 to 0.77 V at N = 31 and the DCO runs 2.0 MHz slow, so the plant moves the other way. Lock held.

Holding vtg at vbias with the source at 0 V moved the frequency by 0.05 to 0.25 MHz against the run left as it is, which is small against these gains.

# Sequencer, band search and normalisation

The sequencer runs RESET, BIAS_WAIT, BAND_SEARCH, PULL_IN, NORMALISE, TRACK and LOCKED, with CAL_FAIL and a cause for every way out that has no lock. The register map gives the rules. This note keeps the failures met while building it and the results of its testbench.

## Failures met

- **Band 0 still slow.** Taken literally, band 0 counting below the target at fine code 32 means no band. A target between band 0's frequencies at codes 0 and 32 was then refused although band 0 reaches it. We now call band 0 still slow only when the 128-cycle count puts the preset code below 0, and band 31 still fast when it puts it above 64.
- **Slips counted from the start of pull-in.** With one count for the whole pull-in, a DCO that slipped once ahead and then came back into the TDC range kept a slip of +1. After an overshoot to the late side, end codes then read +17 and pushed the code the wrong way until the slip unwound. The slip count is now taken against a base that follows it while the TDC reads inside its range, as a phase-frequency detector forgets its state.
- **Square wave beyond the TDC range.** With K three times its design value, the +-4 LSB square wave drove the phase to an end code, NORMALISE returned to PULL_IN, and the two alternated until the pull-in time-out, so the cause read 3 where the gain was at fault. Because the sign of each period is random, two periods can hold one level for 8 cycles, so the phase swings over 8 A K steps. Valid gains reach an end code too: K of 1.7 and 2.4 times design with A = 4 in the bench below. The first end code now sends NORMALISE back to PULL_IN with the next square wave at half the amplitude, and a second end code fails with cause 6. A stays at 4, because with A = 6 (tried to cut the regression's scatter) the K = 1.7 case did not lock at all before the retry existed.
- **Flags read on the edge that clears them.** The lock detector is cleared on the edge after each transition, so on that one edge it still showed the flags of the state before. After the band check before normalisation, PULL_IN read the old settled flag and returned to NORMALISE on the next edge, with the phase still moving. The square wave then met an end code and the retry ran at half amplitude, where the regression is noisier, and the cocotb bench's case near the rails saw G K 15% high at code 8. The sequencer now ignores the detector's flags on the clearing edge.
- **Lock under a frequency ramp.** A tuning curve drifting by 2 kHz a cycle leaves a static error of about 1.6 half steps with the tracking KI (0.002), above the lock limit of 1.5. After a correct band step the loop tracked but never set the lock flag, and the time-out fired. This is the lock rule working as written, so the drift case in the testbench stops the drift once the band has stepped.

## Testbench results

`tb_sequencer` closes the loop around a behavioural DCO (linear in band and code), divider (delay 0.45 ns, reset by div_rst_n) and TDC (17 thresholds, dither on the reference side). The plant has no noise. Figures are from Icarus runs of the RTL with the register reset values, except BAND_LSB, which each case sets from its own plant.

| Case | Plant | Result |
|---|---|---|
| tt, N = 32 | 3.443 GHz at band 0 code 0, 19 MHz a band, 628 kHz a code, 9.6 ps step | band 12 (target at code 23.9), lock after 11.3 us, G 0.993 against 0.978 |
| ss, N = 31 | 3.300 GHz, 17.5 MHz, 682 kHz, 12.7 ps | band 10 (code 36.7), lock after 11.1 us, G 1.205 against 1.155 |
| K at 0.6 of design | 369 kHz a code, 10 MHz a band | lock after 11.3 us, G 1.742 against 1.665 |
| K at 1.7 of design | 1044 kHz a code | lock after 12.4 us, G 0.595 against 0.589 (square wave retried at half amplitude) |
| K at 2.4 of design | 1474 kHz a code, 25 MHz a band | lock after 12.8 us, G 0.421 against 0.417 (square wave retried at half amplitude) |
| target at code 3 of band 0 | pull-in starts late and runs the code to its lower rail on end codes | lock after 10.7 us, no band step, G 0.988 against 0.978 |
| band 0 four bands slow | 3.12 GHz at band 0 code 0 | CAL_FAIL, cause 1, codes held |
| band 31 fast | 3.89 GHz at band 0 code 0 | CAL_FAIL, cause 2, codes held |
| K at 0.3 of design | 184 kHz a code | CAL_FAIL, cause 5 |
| K at 3 of design | 1920 kHz a code | CAL_FAIL, cause 6 |
| drift while locked | curve slows by 2 kHz a cycle until the band steps | one step (band 12 to 11) after 15.2 MHz, locked again |
| drift past band 0 | the same drift with the target at code 20 of band 0 | CAL_FAIL (cause 3, two saturated steps), band stays 0 |
| N changed while locked | 32 to 31 | new band search, lock after 11.0 us in band 17 |

The lock times include 1 us of BIAS_WAIT, 6.4 us of band search and the divider restart. They sit under the architecture's budget of 14.9 us and the specification's 20 us, but this plant has no noise and only one start phase, so the model's cold starts decide that row.

## Cocotb bench

The logic bench of the model (its cocotb cases around the edge-by-edge model, on a band table fitted to the tt figures of the dco bench) passed all 11 cases on this RTL: cold starts at N = 31 and 32, targets past a rail, the overshoot at a rail, drift while locked, a change of N, normalisation near the rails (G K within 10% of design at codes 0 to 63 of a fine bank cut to 85%), both out-of-range failures, and e never zero. The run was `python3 benches/logic.py` outside signoff, with reset_unknowns = 0. The same bench fails 8 of its 11 cases when the logic fault (the dither word added instead of subtracted) is applied to a copy.

Before the fix of the clearing edge, 20 cold starts of the near-rail case gave G K from 0.184 to 0.218 against 0.200, so the regression itself scatters by about 4% (one standard deviation) with A = 4 and the bench's noise.

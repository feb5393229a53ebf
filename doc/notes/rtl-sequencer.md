# Sequencer, band search and normalisation

The sequencer runs RESET, BIAS_WAIT, BAND_SEARCH, PULL_IN, NORMALISE, TRACK and LOCKED, with CAL_FAIL and a cause for every way out that has no lock. The register map gives the rules. This note keeps the failures met while building it and the results of its testbench.

## Failures met

- **Band 0 still slow.** Taken literally, band 0 counting below the target at fine code 32 means no band. A target between band 0's frequencies at codes 0 and 32 was then refused although band 0 reaches it. We now call band 0 still slow only when the 128-cycle count puts the preset code below 0, and band 31 still fast when it puts it above 64.
- **Slips counted from the start of pull-in.** With one count for the whole pull-in, a DCO that slipped once ahead and then came back into the TDC range kept a slip of +1. After an overshoot to the late side, end codes then read +17 and pushed the code the wrong way until the slip unwound. The slip count is now taken against a base that follows it while the TDC reads inside its range, as a phase-frequency detector forgets its state.
- **Square wave beyond the TDC range.** With K three times its design value, the +-4 LSB square wave drove the phase to an end code, NORMALISE returned to PULL_IN, and the two alternated until the pull-in time-out, so the cause read 3 where the gain was at fault. A second end code during normalisation now fails with cause 6.
- **Lock under a frequency ramp.** A tuning curve drifting by 2 kHz a cycle leaves a static error of about 1.6 half steps with the tracking KI (0.002), above the lock limit of 1.5. After a correct band step the loop tracked but never set the lock flag, and the time-out fired. This is the lock rule working as written, so the drift case in the testbench stops the drift once the band has stepped.

## Testbench results

`tb_sequencer` closes the loop around a behavioural DCO (linear in band and code), divider (delay 0.45 ns, reset by div_rst_n) and TDC (17 thresholds, dither on the reference side). The plant has no noise. Figures are from Icarus runs of the RTL with the register reset values, except BAND_LSB, which each case sets from its own plant.

| Case | Plant | Result |
|---|---|---|
| tt, N = 32 | 3.443 GHz at band 0 code 0, 19 MHz a band, 628 kHz a code, 9.6 ps step | band 12 (target at code 23.9), lock after 11.3 us, G 0.991 against 0.978 |
| ss, N = 31 | 3.300 GHz, 17.5 MHz, 682 kHz, 12.7 ps | band 10 (code 36.7), lock after 11.1 us, G 1.220 against 1.155 |
| K at 0.6 of design | 369 kHz a code, 10 MHz a band | lock after 11.3 us, G 1.631 against 1.665 |
| K at 1.7 of design | 1044 kHz a code | lock after 11.8 us, G 0.604 against 0.589 |
| target at code 3 of band 0 | pull-in starts late and runs the code to its lower rail on end codes | lock after 10.7 us, no band step |
| band 0 four bands slow | 3.12 GHz at band 0 code 0 | CAL_FAIL, cause 1, codes held |
| band 31 fast | 3.89 GHz at band 0 code 0 | CAL_FAIL, cause 2, codes held |
| K at 0.3 of design | 184 kHz a code | CAL_FAIL, cause 5 |
| K at 3 of design | 1920 kHz a code | CAL_FAIL, cause 6 |
| drift while locked | curve slows by 2 kHz a cycle until the band steps | one step (band 12 to 11) after 15.2 MHz, locked again |
| drift past band 0 | the same drift with the target at code 20 of band 0 | CAL_FAIL (cause 3, two saturated steps), band stays 0 |
| N changed while locked | 32 to 31 | new band search, lock after 10.4 us in band 17 |

The lock times include 1 us of BIAS_WAIT, 6.4 us of band search and the divider restart. They sit under the architecture's budget of 14.9 us and the specification's 20 us, but this plant has no noise and only one start phase, so the model's cold starts decide that row.

# Phase noise set by bias noise through the tail

The pn bench estimates -79.8 dBc/Hz at 1 MHz at tt against the specification's -106 dBc/Hz and the architecture's design target of -112 dBc/Hz. Almost all of it comes from the tail, and almost all of the tail's part comes from slow current noise, not from noise near twice the carrier.

## What was seen

All figures are schematic estimates from `signoff sim signoff/yelka.toml pn --corner tt --out build/pn_tt`.

| Figure at tt, default trim | Value |
|---|---|
| Phase noise at 1 MHz, all sources | -79.8 dBc/Hz |
| Tank share | -124.9 dBc/Hz |
| Pair share, both devices | -120.3 dBc/Hz |
| Tail share, slow noise through the mean ISF | -79.8 dBc/Hz |
| Tail share, noise folded from the carrier and its harmonics | -137.1 dBc/Hz |
| Tail short-circuit noise current at 1 MHz | 4.97 nA/rtHz |
| Tail short-circuit noise current at 10 GHz | 27.9 pA/rtHz |
| Frequency pushing, trim codes 1 to 3 | -36 MHz/mA |

The tail's current noise at 1 MHz is 45 dB above its channel noise. A scratch `.noise` run of the bias cell alone, with ib_dco into a held 0.98 V, gave 97 pA/rtHz at 1 MHz on 100 uA, and the tail mirror multiplies that by 40 to 3.9 nA/rtHz. The rest comes from the mirror reference and r_gate. The tail gate filter (5.5 kOhm and 1.8 pF, a pole at 16 MHz) passes all of it at 1 MHz.

The frequency falls as the tail current rises (3.220 GHz at 3.33 mA to 3.181 GHz at 4.50 mA at tt, in the bench's short runs), because the swing grows with current and the pair's capacitance grows with the swing. The same slope follows from the tail kicks (-29 MHz/mA from their mean) and from four tail kicks 40 cycles apart in a scratch run. A slow tail current therefore frequency-modulates the carrier directly, and L = (K i_n)^2 / (2 df^2) with K = -36 MHz/mA, 0.8 of the noise current reaching the pair and i_n = 4.97 nA/rtHz gives -80 dBc/Hz, as the bench reports.

## Cause

RID only removes tail noise near twice the carrier, and it does that here (12.7 dB on the folded part, near the 10 dB that (2 f0 / fT)^2 predicts). Noise near zero frequency is converted by the pushing, and nothing between the bias cell and the tail gate filters it below 16 MHz.

## Fix

Not made, because the bias cell and dco_core are other blocks. To reach -112 dBc/Hz the slow tail noise at 1 MHz must drop by about 35 dB. The options are:

- A tail gate filter with its pole near 15 kHz, for example 500 kOhm of res_high_po with 20 pF of MIM. Its 10 us settling would need a bypass switch during BIAS_WAIT.
- A quieter bias cell, with a larger reference current and shorter mirror ratios. A factor of 40 in the mirror costs 32 dB in current noise power.
- Less pushing. The pushing rises with current (-27 MHz/mA between codes 0 and 1 at tt), so a lower default trim helps by a few dB but cannot close the gap alone.

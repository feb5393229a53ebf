# The loop's peaking margin

## What was seen

After the DCO core's start-up hold was repaired (commits d9d3547 and 79618cf), the model bench read the peaking at ss for N = 32 on either side of the specification's 1.5 dB: 1.61 dB in two `signoff sim signoff/yelka.toml model --corner ss` runs at commit 61ebb6d and in `signoff run` in the clean-clone CI of commit ba3864a, 1.46 dB in the clean-clone CIs of commits f29b208 and ba07a80, 1.45 dB in that of commit 127b6b4, and 1.518 dB in the CI of commit 806f745, which failed on that row. The linear loop fitted to the same tones read 1.24 to 1.30 dB. On the core before the repair the same row had read 1.24 to 1.33 dB.

## Cause

The tracking gains were designed for zeta 1.1, as the architecture plans them, and in the linear loop with latencies of 2 and 3 cycles that design peaks by 1.20 dB at the nominal gain and by 1.29 dB at 10% below it. The specification's limit therefore left 0.2 to 0.3 dB for everything the linear loop does not hold. The tones' own reading sits up to 0.3 dB above the fitted loop, and it moves by about 0.15 dB between runs whose blocks differ only in the sixth digit of the DCO's flicker corner (note on the model's own tones, section on readings that follow the last digits of the blocks): the gain in lock depends on where the phase settles on the TDC's unequal codes, so one lock can peak more than another. The repaired core's blocks differ from the old core's at ss by small amounts, and the runs did not separate which of them moved the reading; with 0.2 to 0.3 dB of room, any of them could. The architecture's gain budget counts on the linear loop meeting peaking for a gain error down to -30%, but at zeta 1.1 the loop 30% low peaks by 1.55 dB (1.05 dB at zeta 1.4, `model/loop.py` at G K = 0.2 and latencies of 2 and 3); the budget lists no allowance for this spread.

## Fix

The tracking gains are designed for zeta 1.3 at the same bandwidth of 1.1 MHz (`model.loop.ZETA`): KP 8561 (0.131) and KI 66 (0.00101) at G K = 0.2, with a linear peak of 0.90 dB, against 1.20 dB at zeta 1.1. The loop bench designs its gains with the same function, and the register block resets to them. The acquisition gains are unchanged, since they were set by the normaliser's and the sequencer's cases, not by the design.

Zeta 1.4 (KP 8681, KI 59, a linear peak of 0.80 dB) was tried first, at commit 721ba1a. It gave the most margin, but the integral path's slower tail lengthened the loop bench's settling run: 389, 377 and 429 cycles at tt, ss and ff against 254, 285 and 299 at zeta 1.1 in the clean-clone CI of commit ba07a80, and the loop bench at ff took 6573 CPU s against 4257 (`signoff sim signoff/yelka.toml loop --corner C` at commit 721ba1a, beside up to seven other simulations on 8 cores). At ff the settling run then outlasts the transistor run that goes beside it, and the loop bench at ff ends CI's signoff run, so the CI would have run an estimated 7 to 25 minutes longer. The same loop stepped from the settling run's start (6.5 TDC steps early, the code 2 LSB off) settles in 274, 313, 358 and 405 cycles at zeta 1.1, 1.2, 1.3 and 1.4 (linear loop at G K = 0.167, the loop bench's gain at tt), so 1.3 costs about 30% more cycles where 1.4 costs 50%.

Runs of the model bench on the extracted core, `signoff sim signoff/yelka.toml model --corner C`, on copies of commit 806f745 with only the two register resets changed (the figures at zeta 1.4 are the same at commit 721ba1a):

| Figure, N = 31 and 32 | tt | ss | ff |
|---|---|---|---|
| peaking_db, zeta 1.3 | | 0.87, 1.14 | |
| bw_mhz, zeta 1.3 | | 1.04, 1.21 | |
| peaking_db, zeta 1.4 | 0.85, 0.74 | 0.83, 1.07 | 0.85, 0.67 |
| peaking_db_fit, zeta 1.4 | 0.81, 0.78 | 0.84, 0.89 | 0.79, 0.79 |
| bw_mhz, zeta 1.4 | 1.19, 1.18 | 1.04, 1.22 | 1.20, 1.18 |
| jitter_ps, zeta 1.4 | 0.70, 0.72 | 0.93, 0.93 | 0.55, 0.58 |
| lock_us, slowest cold start, zeta 1.4 | 18.48 | 16.56 | 18.18 |

The lock time is set by the band search and the acquisition gains and did not move. At zeta 1.4, `signoff sim signoff/yelka.toml logic` read failures 0 and the loop bench locked at tt, ss and ff with model_agreement 11.56, 11.08 and 12.14%. The seeds at ss for N = 32 still read 0.30 dB apart in peaking at zeta 1.4, so the spread of tones_seed_agreement stays; at zeta 1.3 the design holds the limit with about 0.35 dB to spare at the worst reading.

In the clean-clone CI of commit 42e3280 (run V of the README), at zeta 1.3, the model bench read peaking 0.89 and 0.83 dB at tt, 0.86 and 1.14 at ss and 0.91 and 0.89 at ff for N = 31 and 32, bandwidth 1.10 to 1.21 MHz, the seeds at most 0.15 dB apart; the loop bench locked at tt, ss and ff with settling runs of 331, 337 and 338 cycles and model_agreement 11.03, 11.73 and 12.30%, and the whole CI took 79 minutes on 8 cores.

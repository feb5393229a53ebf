# Tracking gains for two cycles of latency

## What was seen

With the logic's reset gains (KP 0.17, KI 0.002, K_DESIGN 0.2) the model at tt put the loop at 1.26 MHz for N = 31 and 1.67 MHz for N = 32, with the tdc bench's thresholds and dither step. The linear loop with the same registers and the measured latency of two cycles gives 1.55 MHz, so the gains miss the specification's 1.5 MHz before any error of the TDC or of normalisation.

## Cause

KP and KI were carried over from a design for four cycles of latency and a different normalised gain. The architecture designs tracking for 1.1 MHz and zeta 1.1 at the measured latency, with G K held at K_DESIGN by normalisation.

## Fix

The linear design at G K = 0.2 and two cycles gives the values below, and the acquisition gains keep their ratios of 2 and 4. With them, the thresholds and dither step of the tdc bench's tt run and the design DCO noise, the model at tt gave 1.06 and 1.00 MHz with 1.20 and 1.26 dB of peaking, and every one of 96 cold starts locked within 12.9 us. The reset gains gave 1.26 and 1.67 MHz in the same runs.

| Register | Reset now | Linear design for two cycles |
|---|---|---|
| KP | 11141 (0.170) | 8175 (0.1247) |
| KI | 131 (0.0020) | 84 (0.00128) |
| KP_ACQ | 22282 | 16350 |
| KI_ACQ | 524 | 336 |

These are reset values of the register block, which the model bench does not override.

## Count and band registers

The band table that fits the dco bench's tt figures (3.443 GHz at band 0 fine 0, 2.813 GHz at band 31 with every line on, 35.9% least overlap) has a fine LSB of 514 kHz and a coarse step of 20.7 MHz at 3.2 GHz. A coarse step is then 40 fine LSB and a 128-cycle count is 12.2 LSB, where BAND_LSB resets to 32 and COUNT_LSB to 10.0. The presets from the count therefore fall about 20% short, which pull-in absorbs in the logic bench, but the values should follow the DCO.

The register block now resets to the two-cycle design gains of the table. BAND_LSB and COUNT_LSB keep their resets of 32 and 10.0, because the sequencer testbench's behavioural DCO is built on them; a bench that knows its DCO writes them before enabling the sequencer.

## Acquisition gains back at 0.34 and 0.008

With KP_ACQ at 16350 and KI_ACQ at 336 the cocotb logic bench failed its case normalise_near_rails: G K read 0.221 against 0.200 at fine code 56 (`signoff sim signoff/yelka.toml logic`, commit 0b7eef6 and every commit after it up to 7f9facd). The bench passed at the commit before, with the old gains. The likely cause, not traced cycle by cycle, is that the weaker pull-in leaves the code further from the lock point when NORMALISE starts, so K is measured where the fine curve of a bank cut to 85% has another slope than at the lock point. KP_ACQ and KI_ACQ reset again to 22282 (0.34) and 524 (0.008), 2.7 and 6.2 times the tracking gains, and the logic bench then passes with KP and KI at the linear design's 8175 and 84 (scratch copy of 7f9facd with only those two resets changed).

## Gains for a third cycle on the integral path

The integral step now reaches the lines one edge after the proportional step. At G K = 0.2 the linear design for 1.1 MHz and zeta 1.1 with latencies of 2 and 3 cycles gives KP 8237 (0.1257) and KI 86 (0.00131), 0.8% and 1.5% above the two-cycle values, and these are the new resets. The two-cycle gains in the three-cycle loop would give 0.9% less bandwidth and 0.02 dB more peaking (model/loop.py). The resets have since moved to the design for zeta 1.3, KP 8561 and KI 66 (note on the loop's peaking margin).

The acquisition gains do not come from the design. With KP_ACQ 0.34 and KI_ACQ 0.008 kept, the sequencer testbench's K 0.6 start normalised G to 1.901 against 1.665 expected, 14% high, which fails its 10%. The same RTL with the integral step moved back into the proportional step's cycle gave 1.828, so the third cycle is the cause. In Icarus runs of tb_sequencer with only KI_ACQ changed, 400 (0.0061) gave 1.702 and 300 gave 1.691 with the lock 1.2 us later, so KI_ACQ resets to 400. In the linear loop at G K = 0.2 this lowers the acquisition peaking from 1.25 to 0.96 dB at about 3.9 MHz. The cocotb logic bench passes with these resets (`signoff sim signoff/yelka.toml logic`, failures = 0).

The model bench at tt (`signoff sim signoff/yelka.toml model --corner tt -j 1`, extracted DCO core) on commit 4fc59a3 (the RTL of 626e413) against the same run on 282a65e, before the third cycle:

| Figure | 282a65e | 626e413 |
|---|---|---|
| latency_cycles, integral_latency_cycles | 2, not measured | 2, 3 |
| bw_mhz, N = 31 and 32 | 1.087, 1.066 | 1.054, 1.101 |
| peaking_db, N = 31 and 32 | 1.18, 1.20 | 1.24, 1.20 |
| gain_error_pct, N = 31 and 32 | -9.3, -11.0 | -12.2, -5.9 |
| jitter_ps, N = 31 and 32 | 0.667, 0.708 | 0.665, 0.698 |
| lock_us, slowest cold start | 13.89 | 14.82 |

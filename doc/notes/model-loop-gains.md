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

# Narrow code 11 in tt mismatch sample 5

The run `signoff sim signoff/yelka.toml tdc --corner tt,ff --samples 10 --out build/integ/tdc_samples -j 4` on commit 7f9facd (bench of a1c8bbd, cell of c8b40c2, schematic) read missing_codes = 1 in tt sample 5. Thresholds 10 and 11 both came out at 31.406 ps, with threshold 9 at 15.98 ps and 12 at 47.31 ps. Around that point the sample's sweep read code 10 at 28.208 ps and code 12 at 34.603 ps, a gap of 6.4 ps, and no conversion in between.

Code 11 is present. It is 4.6 ps wide, about half of the sample's mean step of 9.54 ps, and the sample's sweep stepped over it. The thresholds do not cross, and no bubble was read.

## Runs

The sample's deck (`build/integ/tdc_samples/spec/tdc/tt_sample_5/tdc.sp`) was copied to `build/tdc_missing/`. It includes the sample's own header and netlist from the signoff folder. The header sets `MC_MM_SWITCH=1` and `.option seed=5`, and the kit draws the mismatch with AGAUSS for each instance while the netlist is expanded. Only the div source, the dither sources (held at 0) and the stop time were changed, so the instances and the mismatch they draw stay those of the sample. The div source follows the bench's rule (rise at 1 ns + i x 5 ns - error, high for half a period), with two settling cycles without a div edge first. Each deck was run as `ngspice -b DECK.sp` in that folder, next to a copy of the `.spiceinit` that signoff wrote for the run (`build/integ/tdc_samples/spice/.spiceinit`). Two runs were made at a time, with ngspice-45, and every figure below comes from the schematic.

| Deck | Planned error (ps) | Conversions | Options | CPU s |
|---|---|---|---|---|
| fine_a | 12 to 29, 0.5 apart | 35 | the bench's: trap, trtol=1, bypass, KLU | 118 |
| fine_b | 29.5 to 46.5, 0.5 apart | 35 | the bench's | 120 |
| tight_up | 22.5 to 29, 0.5 apart | 14 | trap, reltol=1e-4, trtol=1, KLU, no bypass | 152 |
| tight_down | 29 to 22.5, 0.5 apart | 14 | as tight_up | 173 |

The errors read at the ports lie 3.0 to 5.3 ps above the planned ones. The conversions were read with `yelka.tdc.conversions`, and the thresholds with the bench's best split. The skew at each arbiter's inputs (t(ru_m) - t(du_m), tap m of the upper half, which feeds arbiter 8 + m) was read from the first mid-supply crossing after the port edge.

The copy reproduces the sample. The conversion planned at 25 ps read 28.208 ps and code 10 both in the signoff run and in fine_a, and thresholds 9 and 12 fall within the signoff run's gaps. A first pair of runs without the `.spiceinit` read port errors about 22 ps higher and code 11 from 32 to 40 ps. They were discarded, because the sky130 models read differently without `ngbehavior=hsa` (see "Scratch decks need signoff's ngspice settings").

## Results

| Figure | signoff run | fine_a and fine_b | tight_up | tight_down |
|---|---|---|---|---|
| t9 (ps) | 15.983 | 16.241 | | |
| t10 (ps) | 31.406 | 27.896 | 27.626 | 27.615 |
| t11 (ps) | 31.406 | 31.311 | 32.253 | 32.289 |
| t12 (ps) | 47.310 | 44.753 | | |
| Width of code 11 (ps) | 0 | 3.42 | 4.63 | 4.67 |
| Conversions reading code 11 | 0 | 5 | 9 | 10 |
| Reversals | 0 | 1 | 0 | 1 |

The tight_down figures for t11 leave out its first conversion (see below).

At the bench's options the port error of a conversion moves by about 0.55 ps rms against the skew at the line starts (rs - ds). The difference of the two ranged from -5.7 to -2.6 ps in fine_a and fine_b, and from -5.1 to -4.5 ps in tight_up. This noise produced the reversal in fine_a, where 27.675 ps read code 11 and 28.208 ps read code 10. In line-start skew the two conversions are in order, and arbiter 10 reads monotonically against the skew at its own inputs in every run. The width read at the bench's options is therefore about 1 ps short, and the tight runs give the width.

tight_down's first conversion, the first after the settling cycles, read code 11 at 33.620 ps, where q11 was low at a skew of -1.28 ps at its arbiter's inputs. Every later conversion of the four runs read q11 high from -1.97 ps upwards. The bench's first conversions lie about 100 ps from any threshold, so this does not reach its readings. ff sample 6 showed the same (below). Why the first conversion after cycles without a div edge trips later has not been traced.

## Cause

Threshold 10 is set by the upper half's stages 1 and 2 and arbiter 10, and threshold 11 adds stage 3 and uses arbiter 11. The width of code 11 is the stage 3 difference plus the difference of the two arbiters' trip skews.

| Upper stage | ref, fast (ps) | div, slow (ps) | Difference (ps) |
|---|---|---|---|
| 1 | 66.96 | 80.03 | 13.07 |
| 2 | 64.98 | 74.49 | 9.51 |
| 3 | 66.06 | 73.17 | 7.11 |
| 4 | 63.33 | 72.75 | 9.42 |

These are means over 27 conversions of fine_a, each within 0.1 ps rms. The tight runs read 7.12 to 7.17 ps for stage 3.

| Arbiter | Trip skew at its inputs (ps) | Run |
|---|---|---|
| 9 | -0.29 to 0.72 | fine_a and fine_b |
| 10 | 0.18 to 0.58 | tight_up and tight_down |
| 11 | -2.35 to -1.97 | tight_up and tight_down |
| 12 | 0.95 to 1.36 | fine_a and fine_b |

Stage 3 is 2.4 ps short of the mean step, mostly because its fast stage (ru3) is 1.1 to 2.7 ps slower than ru2 and ru4. Arbiter 11 trips about 2.5 ps below arbiter 10. The two narrowings add up, 7.1 - 2.5 = 4.6 ps, which matches the width read at the ports. Both come from device mismatch, because the corners without mismatch read every code, and nothing in the runs points to a logic or timing fault.

Stage 1 is also 3.5 ps longer than the mean step in this sample. It widens code 9 and has not been checked without mismatch here.

## ff sample 6

ff sample 6 of the same run also read missing_codes = 1, with thresholds 14 and 15 both at 60.259 ps and the sample's mean step at 7.896 ps. Its sweep read code 14 at 57.814 ps and code 16 at 62.621 ps. Its deck was rerun in the same way, at reltol=1e-4, in four decks (ff6_a to ff6_d) that planned errors from 46 to 58 ps at 0.5 ps and took 50 to 99 CPU s each. Code 15 was read in 11 of 25 conversions. Threshold 14 came out at 57.801 ps and threshold 15 between 62.346 and 62.854 ps, so code 15 is about 4.8 ps wide, or 0.61 of the mean step. The first conversion of ff6_d read code 15 at 63.493 ps, late like the first conversion of tight_down, and it is left out of threshold 15. The arbiters of that half were not probed.

## Fixes

The bench counts a code as missing whenever it falls between two neighbouring conversions, which any code narrower than the local pitch can do. The sample sweep's pitch is 5 ps at tt and 4 ps at ff, and a uniform sweep at 0.5 ps would cost ten times its conversions. Where two neighbouring readings of the sweep differ by more than one code, the bench could add conversions across that gap at 0.5 ps until the skipped code is read or the gap is closed. At the bench's options those extra points reverse as in fine_a, so they need reltol=1e-4 (about 10 CPU s a conversion here, against about 3 s). For this sample that is about 13 conversions, roughly 130 CPU s, on top of a sample that already exceeds its CPU budget.

In the cell, a code of half a step is within the specification, which asks for no missing code. A narrow code becomes rarer only if the stage and arbiter mismatch falls. Four times the gate area of the line inverters, the tap inverters and the NOR latches would halve that mismatch, with the slow-stage load scaled with them to keep the step, at the cost of four times the power and area of the lines and arbiters.

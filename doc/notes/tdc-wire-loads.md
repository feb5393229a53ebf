# TDC step and dither ratio after the wire loads

The TDC schematic carried no estimated wire loads. We added 83 `cw_` capacitors to cells/tdc.spice, at 0.1 fF/um for metal 1 to 3, from the floorplan sketched in its comments. Expanded over the instances they are 191 capacitors and 158 fF:

| Group | Per net | Total |
|---|---|---|
| Line taps ru1 to ru8, du1 to du8, rl1 to rl8, dl1 to dl8 | 1 fF (10 um) | 32 fF |
| Line starts rs and ds | 1.8 fF (18 um) | 3.6 fF |
| Middle node of a fast or slow stage | 0.2 or 0.3 fF | 8 fF |
| Arbiter tap inverter and latch outputs | 0.3 to 0.4 fF | 23.8 fF |
| Dither stage node and switched-load drains (both stages) | 2 and 0.1 fF | 5.4 fF |
| Dither control lines and d0 to d2 | 1.5 and 0.5 fF | 10.5 fF |
| Ports and front-end nets, both sides | 0.3 to 0.5 fF | 4.4 fF |
| Retiming clock ck, ck_b and clear line clr_n | 15, 0.3 and 4 fF | 19.3 fF |
| q0 to q16 | 3 fF (30 um of metal 3) | 51 fF |

Matched nets of the ref and div sides carry equal loads, so each delay line carries 21.8 fF.

Every run below is of the schematic, on the working tree of commit 48b1603 with these changes. Scratch decks were written by the bench's own functions and run with signoff's `.spiceinit`.

## Loads alone

With the dither loads still at 1.03 um, `signoff sim signoff/yelka.toml tdc --corner C --samples 0 -j 1` read these figures, against the bench's corner runs without wire loads (commit c8b40c2):

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| step_ps | 9.917 | 10.472 | 13.032 | 13.426 | 7.837 | 8.093 |
| dither_step_ps | 1.2678 | 1.1963 | 1.6177 | 1.6610 | 0.9715 | 0.9609 |
| dither_ratio | 1.023 | 0.914 | 0.993 | 0.990 | 0.992 | 0.950 |

The tt ratio kept only 0.014 of margin, and the earlier tt samples had read up to 8 % below their corner.

## Cause

We reran the dither cycles alone (two settling cycles and the bench's nine dither cycles) at the bench's options and at reltol 1e-4, with and without the wire loads. The dither step in ps:

| Deck | tt | ss | ff |
|---|---|---|---|
| without loads, reltol 1e-4 | 1.2172 | 1.6355 | 0.9398 |
| with loads, reltol 1e-4 | 1.2022 | 1.6249 | 0.9245 |
| without loads, bench options | 1.2775 | | |
| with loads, bench options | 1.2069 | | |
| dither stage's own loads only, bench options | 1.2117 | | |

The loads lower the converged dither step by 1 to 2 % at every corner. At the bench's options (trtol 1, default reltol) the step read 5 % high at tt without the loads and within 0.5 % with them, and the 2 fF on the dither stage's node alone makes most of that change. The bench's earlier tt reading therefore carried about 4 % of numerical error, which the loads removed.

The vernier step rose by about 4 %. The bench's full tt deck with the loads, run at reltol 1e-4, read 10.330 ps, although matched nets carry equal loads. The slow stage's middle node carries 0.1 fF more wire than the fast one, and we did not split the rise further.

The step read by the bench also moves by up to about 0.5 ps from run to run, because each threshold lies at the midpoint of two sweep points, whose pitch is half the expected step. At ss two runs whose sweeps differed only in the dither loads, which are off during the sweep, read 13.426 and 12.974 ps, with threshold 16 one pitch (7.5 ps) apart. That moves the ratio by up to 3.5 %.

## Tt sample 3 outside the sweep

With the switched loads widened to 1.10 um the corners read ratios of 0.960, 1.084 and 1.047 at tt, ss and ff. The sample runs that followed (`signoff sim signoff/yelka.toml tdc --corner tt -j 1` and the same at ff, stopped after five and four samples) showed a new failure. tt sample 3 stopped with "threshold 16 lies outside the sweep". Its middle threshold lies 27 ps above zero error and its upper half steps about 11 ps, so threshold 16 lay above 117 ps, the last reading of a sample sweep. That sweep spans 11 expected steps from the bench's table (10 ps at tt), and the step's rise of about 4 % had carried the threshold past its end.

## Fix

The slow stage's load devices are now 1.58 um wide instead of 1.68, which brings the step back to its value without the loads (9.895 ps at tt against 9.917). The switched loads are 1.00 um wide, which centres the ratio read at the corners. Scratch runs of the bench's corner decks read:

| Slow load, switched load | tt | ss | ff |
|---|---|---|---|
| 1.58, 1.06 um | 0.995 | 1.128 | 1.073 |
| 1.58, 1.00 um | 0.946 | 1.076 | 1.027 |

tt sample 3's own deck with 1.58 and 1.06 um placed threshold 16 at 115.4 ps, inside the sweep. The full bench decks of the final cell at reltol 1e-4 read a ratio of 0.961 at tt (step 9.717, dither step 1.1675 ps) and 0.982 at ss (12.811 and 1.5733 ps), against 0.946 and 1.076 from the bench. The converged ratio therefore sits near 1 at both corners, and the spread of the bench's readings over the corners is mostly its own numerical error and sweep pitch.

The figures of the final cell at tt, ss and ff and in the 20 mismatch samples are in the results of the note Vernier TDC. Every row is met except tdc_missing_mismatch at ff.

## Missing codes at ff

ff samples 3, 5 and 10 read 3, 1 and 1 missing codes. We reran each sample's own deck (its header and netlist from the signoff folder) with conversions 0.5 ps apart across the gaps at reltol 1e-4:

| Sample | Codes skipped by the bench | At reltol 1e-4 |
|---|---|---|
| ff 3 | 3, 6 and 8 | each read over more than 4.5 ps of error, no reversal |
| ff 5 | 7 | read over at least 4.4 ps |
| ff 10 | 16 | about 3.5 ps wide (54.2 to 57.8 ps), 0.46 of the sample's step |

In samples 3 and 5 the codes are wide, and the bench's loose tolerance moved its readings by several ps across them. Only code 16 of sample 10 is narrower than the sweep pitch, as code 11 of tt sample 5 was before the loads.

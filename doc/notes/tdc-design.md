# Vernier TDC

The TDC compares the rising edges of ref and div and gives a thermometer code q0 to q16 on vddd. q_k is high when t_ref - t_div > (k - 8) step, so div early reads high codes. The cell contains 665 transistors.

## Design

Both inputs pass through equal port inverters and then through an edge-capture latch each. The latch is set by a pulse of three inverter delays on the rising edge and cleared by a short pulse after the falling reference edge. The converter therefore sees exactly one rising edge a side in each reference cycle, whatever the duty cycle of div. A div edge that comes up to half a period before ref has already set its latch when ref arrives, so every arbiter sees div first and the code is 17. A late or missing div edge leaves the ref side first everywhere, and the code is 0.

The two captured edges drive two half-lines of eight stages each. In the upper half ref runs through fast stages and div through slow ones, and in the lower half the roles are swapped. Arbiter 8 compares the two start nodes directly, so the middle threshold sits at zero error by symmetry and no trimmed offset is needed (mid-riser). Arbiter 8 + m compares tap m of the upper half and arbiter 8 - m tap m of the lower half, which gives thresholds at +m and -m steps. Splitting the range this way keeps the longest path to eight stages, which halves the accumulated mismatch of a single 16-stage line.

- A stage is two inverters of four times the unit (nfet 1.68 um, pfet 3.36 um). A slow stage also carries the gates of an nfet and a pfet of 1.68 um on its middle node, and the delay of that load is the step (9.6 ps at tt, a little under the 11 ps target). Minimum devices have about 56 mV of threshold mismatch in this kit, which moved single thresholds by up to 18 ps (see tdc-failures.md).
- Every tap drives an inverter of the same size, and the two inverters of an arbiter feed a cross-coupled NOR latch. The line load does not depend on the latch state. The ref side of each latch carries a dummy inverter that matches the flop on the div side.
- The retiming flops are true single-phase flops clocked by ck, which rises at the falling reference edge, each followed by a static output inverter. The clear pulse starts two gates after ck, so every flop has captured before the lines and latches reset. q changes about 0.3 ns after the falling edge and is stable at the next rising edge.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | input | reference clock from the kit's sky130_fd_sc_hd__clkbuf_4 |
| div | input | divider output, rising edge only |
| q0 to q16 | output | thermometer code, retimed on the falling ref edge |
| vddd | supply | 1.8 V digital supply |
| vss | supply | ground |

## Bench

benches/tdc.py drives ref from an 80 ps source through a kit buf_2 and clkbuf_4, and div through the same pair, all on vddd. vddd is fed through 1 nH and 0.3 ohm and decoupled by 50 pF of MIM. Each q drives a kit inv_1. The error is measured at the ports at vdd/2, so the delays of the buffers and their mismatch do not enter the result.

One run holds a settling cycle, a fine sweep and the saturation cycles. The fine sweep covers 9.5 expected steps either side of zero error at a quarter of the expected step (2.5 ps at tt). In these cycles div falls together with ref. Each threshold is placed at the midpoint of the split between the readings of its bit that fits best. The saturation cycles put div 0.3, 2.5 and 4.5 ns early and late with high times of 0.4 to 6 ns, then add a cycle with no div edge and one in which div stays high from the cycle before. An input beyond 0.25 ns must read 17 when early and 0 when late or missing.

Mismatch samples skip the saturation cycles, because only their thresholds are judged, and sweep 12 steps either side at half a step. The wider span is needed because mismatch in the kit buffers moves the port error by up to 10 ps from the source offset.

The run uses trap with reltol=1e-4, trtol=1 and a 200 ps maximum step. The default tolerances moved the thresholds by several ps (see tdc-failures.md).

## Results

Schematic, signoff sim of bench tdc, on a shared machine:

| Figure | tt | ss | ff | ff, mismatch sample 1 |
|---|---|---|---|---|
| step_ps | 9.60 | 12.70 | 7.74 | 7.49 |
| step_max_ps | 12.53 | 15.21 | 8.20 | 12.20 |
| offset_ps | 1.25 | 1.90 | 1.04 | 5.37 |
| missing_codes | 0 | 0 | 0 | 0 |
| saturation_errors | 0 | 0 | 0 | not run |
| cpu_s | 1417 | 1413 | 1479 | 675 |

The sample ran at a pitch of 4 ps, so its step_max_ps carries up to 4 ps of quantization. Its offset of 5.4 ps is above half a step. It comes from mismatch in the port inverters and edge-capture latches, which are still of unit size. The second sample at ff had its lowest threshold beyond the sweep of that time (9 steps), which is why the sample span is now 12 steps. It has not been rerun.

The power has not been measured.

The bench takes far more than its budget of 3 CPU minutes a corner. A conversion costs about 650 time points at the tolerances above, and the nominal sweep needs 87 conversions. Coarser tolerances are cheaper by half but give false bubbles.

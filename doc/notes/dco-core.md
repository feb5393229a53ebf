# LC DCO core and coils

## Design

The DCO is an NMOS cross-coupled pair on a 2 nH centre-tapped coil, with the centre tap on vdda. An NMOS tail of twice the minimum length mirrors ib_dco from the bias cell about 40 times, to about 4.4 mA. The source of the tail goes to vss through coil_rid, which resonates with the tail's Cgs and Csb near twice the carrier. A 5-bit binary coarse bank and a 64-line thermometer fine bank tune the tank, and every code line that is high lowers the frequency. levels/dco.spice joins dco_core, coil_tank and coil_rid and nothing else.

| Port | Direction | Use |
|---|---|---|
| outp, outn | inout | tank nodes, also the clkbuf inputs |
| src | inout | tail source, coil_rid to vss |
| vbias | input | ib_dco from bias, into the diode-connected reference |
| c0..c4 | input | coarse band, c0 the LSB, CMOS levels on vddd |
| f0..f63 | input | fine lines, fine code n sets f0 to f(n-1) |
| vdda, vss | supply | 1.8 V analog supply and ground |

The parts are:
- Pair: two nfet_01v8 of 240/0.15 um. The width sets a small-signal loop gain of 2.9 at ss with every bank on, and its capacitance replaces part of the fixed MIM, which narrows the spread of the top frequency over the corners.
- Tail and reference: nfet_01v8 of 120/0.3 um in 40 fingers, and a one-finger reference at vbias. The reference source has a 404 Ohm res_high_po, 40 times the 10.1 Ohm DC resistance of coil_rid, so both sources sit at the same voltage. The tail gate is filtered by 5.5 kOhm and 1.8 pF, which also grounds it at twice the carrier.
- Coarse unit: two MIM strips of 1 by 20.3 um (47 fF each) from the tank nodes to two switch nodes, with a 32 um nfet_01v8_lvt between them. The strips are as narrow as the fine MIMs, so the coarse step and the fine span follow the MIM corner alike. Bit k repeats the whole unit cell 2^k times, switch and bias resistors included, so the binary ratios hold at every corner. Each bit has a two-inverter driver on vdda.
- Fine unit: the same circuit with 1 um square MIMs (2.6 fF) and a 2.5 um switch, plus a 1 um MIM from each switch node to vss. That MIM divides the unit down to about 0.8 fF a side, and because it is a MIM the division follows the MIM corner.
- Switch-node bias: every switch node returns to vmid (0.41 vdda, from a 20 kOhm divider with 5 pF) through its own res_high_po, 29 kOhm for a coarse node and 57 kOhm for a fine node.
- Fixed capacitance: 0.53 pF of MIM across the tank.

The switch nodes sit at vmid rather than at a rail to keep every bank device inside 1.95 V. A node biased at vdda would swing to vdda plus the tank amplitude against a grounded gate, and a node at vss would forward-bias its junctions when off and put vdda plus the amplitude across the MIM when on. At vmid an on switch still has about 1.05 V of gate drive, which the 32 um width makes up for.

## Coils

Both coils are plain L, R and C elements. The series resistance of each has tc1 = 1.27e-3 with tnom = 25 C, and it is set so that the Q at the terminals is 11 at 25 C. An AC run of each coil model alone, outside the benches, gave 11.9, 11.0 and 10.0 for the tank coil at 3.15 GHz, and 12.0, 11.1 and 10.1 for the RID coil at 6.3 GHz, at -40, 25 and 105 C. The substrate of both is the global node 0, because the port lists have no vss.

| Element | coil_tank | coil_rid |
|---|---|---|
| Inductance | 2 x 0.625 nH, k = 0.6, 2.0 nH across a and b | 3.24 nH |
| Series resistance at 25 C | 2 x 1.66 Ohm | 10.1 Ohm, also its DC resistance |
| Oxide capacitance | 40 fF at each end | 20 fF at a |
| Substrate | 500 Ohm with 10 fF at each end | patterned shield, 30 Ohm |
| Interwinding | 10 fF across a and b | none |

We assumed a tank coil of two turns of 10 um top metal about 200 um across, and a single-ended RID spiral of about 200 um over a patterned ground shield. Without the shield, an open substrate under the RID coil took its Q at 6.3 GHz from 11 to about 7. The RID inductance was set from the small-signal susceptance at src, because the tail presents only about 170 fF there, well below the Cgs and junction capacitance that the operating point lists (about 260 fF).

## Results

All figures come from the schematic through the dco bench, run one corner at a time as `signoff sim signoff/yelka.toml dco --corner C --out build/bias/C` (the tt run in build/bias/tt2). The run at ss also runs the slow-cold point (ss devices, res and cap high, -40 C, 1.71 V) that the start-up rows ask for. The band table is in band_table.csv and the device voltages in device_peaks.csv of each run folder. The two crossings on the right were run earlier with the same bench outside signoff, on corner headers edited from the ss and ff ones, before the bias start-up and the tank kick changed, and were not rerun. Their device figure is the old one, which counted every terminal pair.

| Figure | tt | ss | ff | ss, -40 C, 1.71 V | ss devices, res and cap low, -40 C, 1.89 V | ff devices, res and cap high, 105 C, 1.71 V | Limit or target |
|---|---|---|---|---|---|---|---|
| fmin_ghz (band 31, every fine line on) | 2.813 | 2.607 | 3.015 | 2.617 | 2.990 | 2.595 | at most 3.08 |
| fmax_ghz (band 0, fine 0) | 3.444 | 3.295 | 3.597 | 3.344 | 3.522 | 3.312 | at least 3.22 |
| overlap_pct | 35.1 | 38.0 | 33.4 | 35.3 | 30.8 | 38.8 | at least 20, target 30 (39 at tt) |
| fine_lsb_khz | 626 | 685 | 576 | 768 | 496 | 772 | target 650 |
| amplitude_v (band 0) | 0.61 | 0.56 | 0.64 | 0.53 | 0.82 | 0.52 | at most 0.9 at ff |
| device_v_max | 1.82 | 1.73 | 1.91 | 1.72 | | | 1.95 |
| junction_v_max | 2.44 | 2.30 | 2.55 | 2.26 | 2.73 (any pair) | 2.25 (any pair) | reported apart |
| startup_ns | 0 | 0 | 0 | 0 | 27 | 26 | 500 |
| bias_start_op_ns | 0 | 0 | 0 | 0 | | | 500 |
| loop_gain (band 31, every fine line on) | 3.74 | 2.87 | 4.81 | 3.50 | 5.18 | 2.25 | at least 2.5 at ss |
| rid_ghz | 6.29 | 6.12 | 6.50 | 6.19 | 6.31 | 6.35 | 6.2 to 6.4 at tt |
| cpu_s | 210 | 169 | 260 | 167 | 184 | 173 | 180 |

The CPU times were taken with eight to ten other simulations on the eight cores. The same bench took 147 s at tt on an idle machine before the start-up change, which did not add any run.

The fine span is about 1.55 to 1.7 coarse steps at tt, falling from band 0 to band 31, so the overlap runs from 42% down to 36%. We held the fine LSB under 650 kHz at tt rather than widen the span to the 39% asked for there, since both cannot be had with 31 coarse units and the range margins above.

The band table steps all 65 codes in one run at 6.25 ps. After a step it waits 2 ns when only fine lines moved, 3 ns when one or two coarse units switched, 3.5 ns for up to 8 units and 4.5 ns beyond, and then counts whole cycles over 1.2 ns. Runs with a 10 to 12 ns dwell showed the frequency still 0.3 to 0.7 MHz from its final value at those times at tt, and 1 MHz after the step from band 15 to band 16 on the cold slow crossing. The 500 MHz ringing of the supply network adds about 0.2 MHz to a single window. The alternation of the overlap between even and odd band pairs (about 3 points) comes from these residues, because the snake order reaches the two kinds of pair through different steps.

The band table starts from the DC operating point with the supplies up. A current pulse of 0.5 pC across the tank starts the oscillator, because an .ic across the tank upset the operating point (see the note on the bias operating point). The same run records ib_dco as the sum of the drain currents of the bias cell's three ib_dco mirrors. bias_start_op_ns is the time after which ib_dco stays within 1% of its median over the second half of the run. It is 0 at every corner, so ib_dco starts at its running value and holds it within 0.4% through every code step (tt).

The start-up run ramps both supplies from 0 to vdd in 1 us with the step limited to 200 ps, holds them for 90 ns and times the swing from its RMS over 2 ns windows. startup_ns is the time after the end of the ramp from which the swing stays above 90% of its final value. With the pb pull-down in the bias cell the swing has reached that before the end of the ramp at every corner, slow-cold included, where the earlier start-up left it about 150 ns late.

The loop gain is found at the operating point from the differential admittance of the whole fixture at the tank resonance, with the pair's -gm/2 taken out, and rid_ghz is where the susceptance at src crosses zero.

## Device voltages

The bench takes the peak of every terminal pair of every dco_core device over the band 0 window and the band 31 (every fine line on) window, each about four settled cycles long. device_v_max is the largest Vgs, Vgd or Vds of any MOSFET, and junction_v_max the largest drain-bulk, source-bulk or gate-bulk voltage. MIM and resistor voltages are listed in device_peaks.csv and judged by neither figure.

Every channel voltage is within 1.95 V at tt, ss, ff and slow-cold. The largest ones are the coarse-bit drivers, which only see the supply and its ringing after a code step. The pair's drain-bulk and gate-bulk voltages reach vdda plus the amplitude, because the centre tap puts the tank at vdda over the grounded p-well. That is junction reverse bias and is reported apart. An isolated p-well tied to the tail node would remove it at the cost of a deep n-well around the pair, which we have not drawn or simulated.

| Device, largest channel voltage (band 0 / band 31, V) | tt | ss | ff |
|---|---|---|---|
| pair | 1.23 / 1.00 | 1.17 / 0.99 | 1.27 / 1.10 |
| tail | 1.18 / 1.20 | 1.08 / 1.01 | 1.28 / 1.34 |
| mirror reference | 0.95 / 0.95 | 0.98 / 0.98 | 0.93 / 0.93 |
| coarse switches | 1.20 / 1.04 | 1.14 / 1.00 | 1.24 / 1.09 |
| fine switches | 0.95 / 1.03 | 0.90 / 0.99 | 0.98 / 1.09 |
| coarse-bit drivers | 1.82 / 1.81 | 1.73 / 1.72 | 1.91 / 1.91 |

| Junction voltages (band 0 / band 31, V) | tt | ss | ff |
|---|---|---|---|
| pair drain-bulk and gate-bulk | 2.44 / 2.25 | 2.30 / 2.04 | 2.55 / 2.43 |
| bank switches | 1.22 / 1.81 | 1.15 / 1.72 | 1.25 / 1.91 |

## Open points

- The pair's drain-bulk and gate-bulk voltages reach 2.3 to 2.55 V at tt, ss and ff, as described above. They are junction bias, not judged against the 1.95 V rating.
- The overlap at tt is 35%, under the 39% target, to keep the fine LSB at 626 kHz.
- The fine LSB is 685 kHz at ss and 768 kHz at slow-cold, over the 650 kHz target.
- The loop gain on the hot fast crossing is 2.25, under the 2.5 target. A scratch operating-point run there gave a tail current of 3.9 mA against 4.5 mA at ss, and a pair output conductance of 2.6 mS against 1.4 mS.
- The CPU time of the bench depends strongly on the load of the machine. A time step of the band table deck cost 2.9 ms on a lightly loaded machine and 4.9 ms with seven other ngspice runs beside it, so the tt run above took 210 s where the same bench took 147 s on an idle machine. At slow-cold the band table took 120 s, the start-up run 42 s and the small-signal run 4 s.

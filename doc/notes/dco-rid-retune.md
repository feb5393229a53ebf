# DCO core retuned before layout

The design review found three things wrong with the DCO core before it could be drawn. The RID coil resonated near 5.2 GHz rather than at twice the carrier, phase noise met the specification's -106 dBc/Hz at ff by only 0.6 dB, and the core carried no estimated wire loads. This note records how we found the causes and what changed.

## The RID null

The dco bench used to read the zero of the susceptance at src, which includes the tail's gm and is not the null that keeps tail noise out of the tank. It now places a test current across the tail's channel and reads the frequency where the tail's drain node (the pair's common source) stops moving. The pair's common-source admittance has no zero near 6 GHz, so that null is the null of the drain current that reaches the pair. The bench prints it as `rid_null_ghz`.

On the core before this change the null sat at 5.16 GHz at tt, which puts about 0.29 pF at the tail's source with the 3.24 nH coil. With the lvt tail below, the same reading gave 0.27 pF, so coil_rid is now 2.32 nH with 8.36 ohm of series resistance (Q = 11 at 6.3 GHz, as before). The mirror's reference resistor copies 40 times the coil's DC resistance plus r_deg.

The pn bench's `rid_gain_db` compared against a core with src shorted to ground, which drew about a third more tail current. It now replaces coil_rid by a resistor of the coil's own DC resistance at the corner's temperature, read from an `.op` of the coil, so both cores run at the same tail current (3.23 and 3.22 mA at tt).

## Phase noise

A `.noise` run of the pn bench's tail deck at ff, with every source listed, showed where the slow tail noise came from at 1 MHz. About 70% of it came from the bias cell (n_diode, n_degen and p_ref), whose flicker on vbias passed the 5 kHz pole of r_gate and c_gate, and 24% from the tail's own flicker. We made three changes:

- The tail and the mirror reference are nfet_01v8_lvt with the same geometry, which has less flicker than the standard device at this size.
- r_deg is 80 ohm in five bars, so that gm R is near 2.4 and keeps more of the tail's own flicker current from the pair.
- r_gate is 19.2 MOhm in 48 bars, which puts a 1.7 kHz pole on vbias with c_gate.

We first tried 15 pF of c_gate with the old 6.4 MOhm. It reached the same noise, but the swing at ss and -40 C kept growing for 300 ns after the ramp, because vbias charged 15 pF slower than the start-up timer's hold. vtg then crept up through r_gate long after the bypass had opened. With c_gate back at 5 pF and the larger r_gate, the dco bench reads a start-up of 15 ns there.

The pn bench then finds the knee of amplitude and phase noise at trim code 0 at every corner, so the logic's reset value, the loop bench and the fixtures of the other benches use code 0 (3.2 mA at tt).

## Wire loads

dco_core now carries `cw_` capacitors on the tank bus, the pair's common source, the tail's source, the coarse and fine switch nodes, the coarse gate lines and the fine code lines. They stand until the extracted layout replaces them.

With the loads in place the dco bench at ss read an overlap of 11% and, at ss and -40 C, a band table in which every even band tuned by under 9 MHz. The fine lines had not settled. The fixture drove 63 fine lines from one buf_4, and the extra 6 fF of each line's wiring left the rising edge longer than the 2 ns the bench waits after a fine step. A group of more than 16 lines now gets a buf_16, since each line would have its own buffer in the logic. The readings at tt rose with it, so the earlier tt figures were also read before the lines had settled. We had added a tenth to the fine unit MIMs to restore the overlap, but that change was taken out again once the driver was mended.

The fixed tank capacitor went from 16.2 to 15.8 um a side, so that the band tops keep about 2.7% of margin at ss.

## Results

Schematic figures with the wire loads, from `signoff sim signoff/yelka.toml dco --corner C` and `signoff sim signoff/yelka.toml pn --corner C` on the working tree of this change, one run per corner. The dco run at tt also runs tt at -40 C, and the one at ss runs ss at -40 C and 1.71 V (slow-cold). Noise figures are estimates.

| Figure | tt | tt, -40 C | ss | slow-cold | ff | Limit or target |
|---|---|---|---|---|---|---|
| fmin_ghz | 2.813 | 2.818 | 2.604 | 2.614 | 3.033 | at most 3.08 |
| fmax_ghz | 3.463 | 3.488 | 3.307 | 3.332 | 3.617 | at least 3.22 |
| overlap_pct | 31.3 | 30.2 | 33.3 | 32.7 | 28.1 | at least 20 |
| fine_lsb_khz | 608 | 644 | 730 | 807 | 527 | target 650 |
| amplitude_v (band 0) | 0.507 | 0.476 | 0.457 | 0.411 | 0.537 | at most 0.9 at ff |
| device_v_max | 1.811 | 1.810 | 1.720 | 1.718 | 1.905 | at most 1.95 |
| startup_ns | 0 | 0 | 0 | 15 | 0 | at most 500 |
| loop_gain | 3.28 | 3.62 | 2.39 | 2.95 | 4.42 | target 2.5 at ss |
| rid_null_ghz | 6.31 | 6.29 | 6.21 | 6.18 | 6.41 | 6.2 to 6.4 at tt |
| pn_1mhz_dbc | -119.2 | | -118.5 | | -116.6 | at most -106, target -112 |
| pn_tail_dbc | -124.9 | | -132.6 | | -118.6 | |
| rid_gain_db | 1.04 | | 1.06 | | 1.72 | at least 4 (stretch) |

The loop gain at ss with every bank on is 2.39 at trim code 0 against the architecture's 2.5, and 2.72 at code 2. RID still removes 13 to 17 dB of the tail noise folded from twice the carrier (tail_folded_reduction_db), but that part is now 20 dB under the total, so rid_gain_db reads only 1 to 2 dB.

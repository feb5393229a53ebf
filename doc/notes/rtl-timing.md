# Loop filter path and the two-cycle latency

The architecture allows two reference cycles from the TDC compare to the fine lines. The compare happens on rising edge k, the TDC retimes it on the falling edge after, and the lines must change on edge k + 2. We place the ones count in front of the sample flop, where half a period is left after the TDC's retiming, and give the whole filter the period from k + 1 to k + 2.

## Filter arithmetic

The integral path's smallest step is G KI e with e at its resolution, an eighth of a half step. With G = 1 and KI = 131/65536 that step is 0.0020 / 8 = 2.5e-4 LSB, about 2^-12, so the accumulator needs at least 12 fractional bits to see it. We keep 16 fractional bits in the gain products and e adds 3, so the smallest step is 131 units of 2^-19 at G = 1 and 52 units at G = 0.4, the lowest gain that normalisation accepts. Truncating G KI to 16 fractional bits moves it by less than 2^-16, which is 0.8% of KI at G = 1 and 1.9% at G = 0.4. At G = 1 the products are KP and KI exactly.

| Quantity | Format | Bits |
|---|---|---|
| G KP, G KI, G (KP + KI) | unsigned 1.16, registered, saturating at 2 - 2^-16 | 17 |
| e into the products | signed, 3 fractional bits | 9 |
| Accumulator, y and z sums | signed, 19 fractional bits | 27 |
| Accumulator register, clamped value | unsigned 7.19 | 26 |
| Residue | 0.19 | 19 |
| y register (FINE_NOW) | unsigned 7.16 | 23 |

The accumulator lies in 0 to 64, G K e within 36 either way, the square-wave offset within 8 and the residue below 1, so every sum lies between -44 and 108 LSB. Eight integer bits with the sign hold that, against 13 in the 36-bit sums before. G at most 2.5 with KP_ACQ at 0.34 gives G KP = 0.85, so the saturation of the products acts only on register settings that the loop never uses.

The structure follows the arithmetic:

- The accumulator sum is registered before its clamp, with an over and an under flag taken from its top bits. The clamp is a mux after the register. Over needs G KI e > 0, which makes G KP e >= 0, so y and z reach 64 whether or not the clamp came first, and likewise at 0. The square wave is only added with the integrator frozen. The filter testbench still checks every edge against the clamp-first model.
- This leaves three sums (accumulator, y and z = y + residue) in place of seven, each one tree of partial products from register outputs. Offset and residue share a row, since the residue has no integer bits.
- Rails are read from the sign and the 64 bit of each sum, since no sum reaches 128. The code is the integer part of z clamped to 0 and 64, which equals the code of clamped y. The flags of y only decide the y register and the residue hold, away from the lines.
- The end code is registered from q (all zeros or all ones) beside the count, so the frequency aid's choice of e waits on no decode of the count. e enters the products as 9 bits, without its repeated sign bit.

## Estimate

We ran the installed flow's `make synth` for sky130hd (slang front end, clock period 10 ns from the SDC), then OpenROAD `repair_design` and `repair_timing -setup` on the synthesised netlist without placement or wires, timed with sky130_fd_sc_hd ss_100C_1v60 and a 5% late derate. q arrives 5.5 ns after the rising edge, the bus inputs 2 ns after it, and every output is due 1 ns before it. The fast corner is the same repaired netlist timed by OpenSTA with ff_n40C_1v95 and the same constraints. All figures are setup slack in ns from synthesised netlists, estimates without placement.

| Endpoints at ss | RTL of cc686f0 | RTL of f11df41 |
|---|---|---|
| Worst setup slack | -15.65 | -12.08 |
| Fine lines | -15.63 | -11.93 |
| y, residue and code registers | -15.65 | -12.08 |
| Accumulator and its flags | -14.79 | -5.26 |
| G KP, G KI, G (KP + KI) | -12.97 | -12.08 |
| q to the ones count | -2.45 | -3.19 |
| Normaliser | -10.83 | -11.98 |
| Sequencer | -11.30 | -11.97 |
| Total negative slack | -4336 | -4003 |
| Cell area (um2) | 177991 | 156083 |

At ff the new RTL has no negative setup slack: +1.47 on the divider clock's Gray counter, +2.39 from q to the count and +3.15 to the fine lines. Paths that the change did not touch (normaliser, sequencer, q) moved by up to 1.1 ns between the two runs, which we take as the noise of the synthesis.

The worst path to the fine lines now starts at the sequencer's state, which sets the integrate select of the gain in front of the trees (3.2 ns to the first partial product). Five levels of full adders and the carry of the final adder take it to 15.2 ns, and the rest of the carry, the clamp and the thermometer to 21.8 ns. The flow extracts full adders into sky130_fd_sc_hd__fa cells, whose sum takes about 1.1 ns at ss. The same RTL synthesised with the adder map left empty gave a worst slack of -9.07 and -6.34 on the fine lines, so the cells cost about 5.6 ns on this path but are not the whole gap.

## What would close it

The slack at ss is still negative, by 12.1 ns on the worst path and 11.9 ns on the filter's own path to the lines. After the clock-to-output time, the setup time and the derate, the filter path has about 8.5 ns for the select, the trees, the final adder and the decoder, and a 27-bit tree with its adder alone took 11.5 ns in this flow. One period at ss therefore needs one of:

- a register after the trees, which makes the latency three cycles, needs gains designed for three and is an architecture change for its own review, or
- trees built by hand, which the plain-arithmetic rule excludes.

Without a third cycle, the next steps on the filter path are these. None closes it alone.

- Start the trees earlier. In every run the first partial product came 3.2 to 4.8 ns after the edge, behind the integrate select (decoded from the sequencer's state), the slip count's 16-bit sign, or the count's subtraction of 9 with the buffers that drive e into the trees. A run with the gain choice moved after the trees (two more sums) and the slip sign registered only moved the worst path to the count, and was 0.7 ns worse on the lines, so we kept neither.
- Map adders without the full-adder cells, which is a setting of the flow and worth 5.6 ns here.

Two further groups fail at ss whatever the filter does:

- The gain products are a 16 by 16 multiplication inside one cycle (-12.1). Forming them from the value on the bus during the write's own cycle would give them a second cycle without delaying the write's effect on the lines, but a change of gain set by the sequencer and a gain loaded by normalisation would need the same early value.
- The normaliser's regression sums and the sequencer's decisions (about -12 each) have their own long arithmetic and need their own rework.

The ones count misses by 3.2 ns, because a 17-input count does not fit the 4.5 ns left after the TDC's retiming in this flow.

## Failures met

- The first cut of the four-stage filter (one carry chain a stage, serial gain products) met timing but put four cycles of latency in the loop. The one-cycle version before it took 31 ns at ss.
- The first two-cycle version chained the error adder, two multiplications, the accumulator with its clamp, y with its clamp and the sigma-delta adder, and took 64.7 ns at ss in yosys 0.69 with the ss Liberty. The slip count, the rail-rule decision and the band-search preset now sit behind registers.
- Sixteen fractional bits (13 in the gain products) resolve the smallest step as 16 units, but the sequencer testbench's K = 0.6 start then normalised G to 1.892 against 1.665 expected, outside its 10%. The 19-bit filter gives 1.742 there, and the same G as the 23-bit filter in all five lock cases, so we kept 19 bits.

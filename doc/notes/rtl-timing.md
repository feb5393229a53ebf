# Loop filter path and the two-cycle latency

The architecture allows two reference cycles from the TDC compare to the fine lines. The compare happens on rising edge k, the TDC retimes it on the falling edge after, and the lines must change on edge k + 2. We place the ones count in front of the sample flop, where half a period is left after the TDC's retiming, and give the whole filter the period from k + 1 to k + 2.

## Failures met

- The first cut of the four-stage filter (one carry chain a stage, serial gain products) met timing but put four cycles of latency in the loop. The one-cycle version before it took 31 ns at ss.
- The first two-cycle version chained the error adder, two multiplications, the accumulator with its clamp, y with its clamp and the sigma-delta adder. Synthesised with yosys 0.69 on the sky130_fd_sc_hd ss_100C_1v60 Liberty, the worst path took 64.7 ns. It started in the sequencer: the edge count fed a 16-bit slip subtraction, the frequency aid, the error and then the filter, and the rail rule and the band-search preset (a 17 by 16 product) drove the filter's load.
- Default yosys mapping builds every adder as a ripple chain of maj3 cells, about 0.86 ns a bit at ss, so a 36-bit sum alone costs 31 ns.

## Fixes

- The error reaches the filter as a register output with no carry chain: e_fine = 16 (q - 9) + low, where low is 15 - 2d with dither and 8 without, so the four low bits never carry. The frequency aid only forces both parts.
- Every filter sum is a single tree of partial products from register outputs: acc + G KI e, acc + G (KP + KI) e + residue, and the same for the two clamped cases. The rail choice comes after the trees.
- G KP, G KI and G (KP + KI) are registered products, so a gain write acts two edges after the write edge.
- The slip count, the rail-rule decision and the band-search preset are registered. A band step therefore lands one cycle after its evidence, and the preset one cycle after the count, inside the ten-cycle divider restart.
- The normaliser registers e before its regression, and its restoring division uses one subtraction a cycle.

## Estimate

We ran the stock flow's synthesis step on the RTL (`make synth` of the installed flow for sky130hd with the slang front end, which maps adders as Kogge-Stone and products with Booth) and then OpenROAD repair_design and repair_timing without placement or wires, timed at ss_100C_1v60 with a 5% late derate, the reference at 10 ns and q arriving 5.5 ns after the rising edge. The worst setup slack is -16.7 ns (total -5528 ns) and the cell area 0.170 mm2. The worst path runs from the registered ones count through the Booth encoding and about twelve full adders in series (11 ns), a fast final adder, the rail choice and the thermometer, 26.4 ns in all. Every other long path follows the same trees.

These figures come from a synthesised netlist without placement and are not the flow's result, but they show that one period at ss cannot hold the filter as written. The synthesis sums the eight rows of each tree as a chain rather than a balanced tree, and even a balanced tree (four full-adder levels) would leave the path near 10 ns before the derate. Meeting the ss corner needs one of:

- a register after the product trees, which makes the latency three cycles and needs gains designed for three, or
- trees built by hand, which the plain-arithmetic rule for the filter excludes.

We keep the two-cycle RTL, which the testbenches verify, and leave the choice open in the pending list (logic_timing) until the flow reports its own slack.

# Divider timing with wire loads

The 69 wire loads of the divider's floorplan (128 fF, see divider-design.md) slowed two paths of the program counter past one pclk cycle at ss. Both end in the first stage of a pclk flop, whose x node rises through stacked PMOS only while pclk is low, so a late input leaves x partly charged at the next edge.

## What was seen

With the loads and the former sizes, `signoff sim signoff/yelka.toml div --corner ss --out build/div_ss` on the schematic read count_errors = 6 in the slow-cold case (ss, -40 C, 1.71 V). In its margin run, with clkbuf on a sine at 3.444 GHz, the first period after the release read 8 in place of 31, the next one 66, and N = 32 read 8 (load_errors 2, restart_errors 1). The same margin deck with the cell's `cw_` lines removed counted every period right.

A later dco_core raised the margin frequency of that case to 3.484 GHz. With only the terminal count path mended, pc1 then missed toggles during the restart and in the first period, which read 47.

## Cause

The counter flops have one pclk cycle, two clk cycles or 574 ps at 3.484 GHz, for their own delay, their logic and the first stage of the next flop. The times below are from the pclk rising edge, in the margin deck of the slow-cold case, run in ngspice with signoff's `.spiceinit` and the divider's subcircuit swapped (terminal count at 3.444 GHz, bit 1 at 3.484 GHz).

| Path | Reading | Without loads | With loads |
|---|---|---|---|
| terminal count | dld falls | 375 ps | 420 ps |
| | x of the ld flop at the next edge | 1.76 V | 1.24 V |
| | highest ld in the load cycle | 1.63 to 1.72 V | 0.67 to 0.81 V |
| bit 1 | pcb0 rises | about 175 ps | 189 to 196 ps |
| | t1 falls | about 290 ps | 322 to 329 ps |
| | x of pc1 at the next edge | 1.61 to 1.64 V | 1.14 to 1.23 V |

Most of the loss is on pcb0, which runs 35 um to t1 and the borrow gates, and on pc0 (18 um). With ld near 0.7 V the load muxes took neither P nor the count. pc1 is the only count bit whose toggle waits for a bit that changes every cycle, because the borrows of bits 2 to 4 come from flops.

## Fix

| Device | Before | After |
|---|---|---|
| pc0_3p, pull-up of pcb0 | 1.5 um | 2.5 um |
| t1 gate, PMOS and NMOS | 1 and 0.5 um | 2 and 1 um |
| first stage of pc1, five PMOS | 1.5 um | 2.5 um |
| dld_na, dld_nb | 1 um | 1.5 um |
| ld_1p0, ld_1pc | 1 um | 2 um |
| ld_3p, ldb_3p | 3 um | 4 um |

ldb_3p follows ld_3p so that ld and ldb still change together at the load edge. With the loads alone ldb rose 223 ps after the edge, against 194 ps before.

In the same decks, the smallest time from the last crossing of a first-stage x node to the next pclk edge, over the 15 pclk flops and the whole margin run, is now above that of the cell without loads:

| Case | No loads, former sizes | Loads, new sizes |
|---|---|---|
| ss, 105 C, 3.445 GHz | 96 ps (ld) | 111 ps (ldb) |
| ss, -40 C, 3.484 GHz | 95 ps (ld) | 103 ps (b3) |

## Results

Schematic, from `signoff sim signoff/yelka.toml div --corner C --out build/div_C` at tt, ss and ff. Each command also ran its case at -40 C, and the ff case there repeats ff (same figures, 245.1 CPU s). The three runs used the same netlists and bench, with the dco_core and the div bench of the work tree at the time, neither of them committed.

| Figure | tt | ss | ff | ss, -40 C | tt, -40 C |
|---|---|---|---|---|---|
| fmax_ghz_used | 3.4669 | 3.2942 | 3.6196 | 3.3237 | 3.4799 |
| amplitude_v | 0.496 | 0.456 | 0.535 | 0.421 | 0.481 |
| fmargin_ghz | 3.6402 | 3.4589 | 3.8006 | 3.4899 | 3.6539 |
| count_errors | 0 | 3 | 0 | 3 | 0 |
| count_errors_top, count_errors_margin | 0, 0 | 3, 0 | 0, 0 | 3, 0 | 0, 0 |
| load_errors, restart_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| restart_cycles | 35 | 35 | 34 | 38 | 36 |
| clk_div_missing | 0 | 0 | 0 | 1 | 0 |
| delay_ps | 486.4 | 621.6 | 386.2 | 608.1 | 472.5 |
| power_mw | 2.96 | 2.53 | 3.40 | 2.43 | 2.95 |
| cpu_s | 247.1 | 231.1 | 229.0 | 239.7 | 254.1 |

The loads add about 37 ps to the clk-to-div delay at tt (445.4 ps without them and 482.8 ps with them, in the run A deck of an earlier tt run). The missing clk_div cycle at ss and -40 C lies between 6.92 and 7.47 ns in run A, while the tank is still starting and before the first div edge.

## Periods read wrong at ss

At ss the clk-to-div delay in run A is 582 to 649 ps, and 604 to 624 ps from the change to 31 on. That is close to two clk periods, so every div edge of run A falls within 33 ps of a clk edge. The bench counts the clk rising edges between successive div rising edges, and a few ps of change in the delay from one edge to the next moves a clk edge across a div edge. Periods then read one more or one less than N, which gave the 3 errors of run A at ss and at ss, -40 C.

Traced back to the clk edge that caused each div edge (yelka.divider.delays), the periods of run A hold 8, 8, 31, 31, 32 and 32 in both cases. The spacing of the div edges over the local clk period reads 7.88 to 8.26 for N = 8 and within 0.05 of 31 and 32. The divider_top row at ss and divider_top_cold stay unmet in the bench until it counts between the causing clk edges.

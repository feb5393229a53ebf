# The logic through the stock OpenROAD flow

`flow/run.sh RUN_FOLDER` takes every file in `rtl/` through the installed ORFS flow for sky130hd, up to `finish`, with its work folders under RUN_FOLDER. It then times the routed layout (`6_final.odb`) once at each corner, each in its own OpenROAD session with that corner's Liberty and its own extraction, as sign-off does. The flow bench (`benches/flow.py`) runs the script in `$SIGNOFF_DIR/run` and reads the figures from its logs through `yelka.flow`.

```
flow/run.sh /tmp/NAME/run1                                  # the flow and both timing sessions
signoff sim signoff/yelka.toml flow --out /tmp/NAME/sim     # the bench
```

## Flow settings

The design's settings are in `flow/config.mk`. The file list is a wildcard over `rtl/*.sv`, read by the slang front end, so the flow follows the RTL without a list of its own.

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | ss_100C_1v60 and ff_n40C_1v95, so that repair sees both corners that sign-off times |
| HOLD_SLACK_MARGIN | 0.1 ns | sign-off times each corner alone with its own parasitics, so the flow keeps some margin |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the SDC is sourced again once the tree is built, so that the port delays count from the registers' mean clock arrival, and repair runs after that |
| PRE_FLOORPLAN_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL | `flow/repair.tcl` | turns on recovery and removal checks, and caps each repair_timing call at REPAIR_TIMING_PASSES (10) passes |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | the platform's density, with room for the repair buffers |
| ABC_CLOCK_PERIOD_IN_PS | 10000 | the reference period. Synthesis maps against the platform's tt Liberty |
| MAX_REPAIR_ANTENNAS_ITER_DRT | 1 | one antenna repair round after detailed routing: in the clean-clone CI of commit f29b208 the checks after the first and second rounds found 1 violation each, at four to six minutes a round. Antenna rules are not among the flow's rows |

SDC_FILE is unset in the CTS stage, so `post_cts.tcl` reads the SDC's path from YELKA_SDC.

`flow/run.sh` runs the flow on FLOW_CORES threads, 6 unless set (runs F1 to F6 and every CI before commit 6b83901 had 3), and since commit ba3864a with OMP_WAIT_POLICY=PASSIVE, so that idle worker threads sleep.

## Constraints

`flow/constraints.sdc` is read by the flow and by both timing sessions. The port delays use `at_mean_arrival clk_ref` from the sign-off helper, which gives `-clock clk_ref` before the tree and adds the reference pin after it.

| Clock | Period | Source |
|---|---|---|
| clk_ref | 10 ns | reference, rising edge for most registers, falling edge for the dither word, the Gray sample and p, s |
| div | 2.0 ns | divider output, Gray counter only. Band search runs at N = 8, where the DCO's top at ff (3.57 GHz on the extracted core) with the divider bench's 5% margin gives 469 MHz, and 2.0 ns covers 4 GHz |

| Ports | Delay against clk_ref (max, min) | Reason |
|---|---|---|
| q | 0.5, 0.1 ns after the falling edge | the TDC retimes q on the falling edge, and the ones count has the half period that is left |
| psel, penable, pwrite, paddr, pwdata, rst_n | 2.0, 0.1 ns | the bus master and the reset register launch on the rising edge |
| fine, coarse, trim, bias_en, dither | 1.0, 0.0 ns before the next rising edge | must settle before the TDC's next compare |
| p, s, div_rst_n | 1.0, 0.0 ns | the divider loads p and s at its terminal count, which lies near the rising edge in lock, and restarts on div_rst_n |
| prdata, pready, pslverr, locked, cal_fail | 2.0, 0.0 ns | the bus master registers them on the next rising edge |

The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. There are two exceptions, each a bound with `set_max_delay -ignore_clock_latency` and `set_false_path -hold`:

- The Gray count from div to the falling reference edge, bounded at one div period (2.0 ns), so that the sampler sees at most one bit in flight.
- rst_n to the Gray counter, which has no synchronizer on div. A release that some flops see one div edge late only delays the first count. The path counts from the reference edge at the reference pin, so the bound of 6.0 ns holds the tree's latency (2.1 ns at ss), the 2 ns outside and one div period.

## Timing at sign-off

Each timing session (`flow/timing.tcl`) reads one Liberty, extracts the routed layout with the kit's OpenRCX rules (max for ss, min for ff), reads the SDC with `::clock_tree_built` set, propagates the clocks, and times on-chip variation with a 5% derate on cells and nets, early and late, and recovery and removal checks on. The parasitics are read again after the SDC, because its arrival queries leave the nets' reduced models behind. Via resistance is the tech LEF's, where sign-off puts in the kit's own values, so the wire delays here may be slightly low.

The bench prints route_violations (the detailed router's count after its last pass), the worst setup and hold slack over both corners and each corner's own, logic_area_um2 (the routed cell area from report_design_area, tap cells and the flow's buffers included, fill cells not), logic_power_mw and cpu_s. The power is OpenSTA's report_power at ss with the timer's default activity (inputs 0.1 a cycle, propagated through the logic) and div at its 500 MHz constraint, so it is a pessimistic estimate, well above the 100 MHz that div runs at in lock.

## Figures on today's RTL

Run F1 is `flow/run.sh /tmp/helper-c/run1` on the working tree of commit 6202673 before its last edits (the rst_n bound at 4.0 ns, no recovery or removal checks in the flow). Run F2 is `signoff sim signoff/yelka.toml flow --out /tmp/helper-c/sim` at commit 6202673, whose SDC differs from the present one only in a comment. Both are from the routed flow on the RTL of commit 282a65e.

| Figure | F1 | F2 |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_ns, ss | -13.725 | -13.671 |
| setup_slack_ns, ff | 1.013 | 1.016 |
| hold_slack_ns, ss | -0.022 | 0.092 |
| hold_slack_ns, ff | 0.064 | 0.092 |
| logic_area_um2 | 193556 | 193365 |
| logic_power_mw (ss) | 17.8 | 17.7 |
| logic_power_mw (ff) | 25.3 | 25.3 |
| cpu_s | 3729 | 4334 |
| wall time | 27.0 min | 32.0 min |

In F2, with recovery and removal checks on in the flow, hold is met at both corners, on the removal of rst_n at a normaliser register (+0.09 ns at both). Setup misses at ss only. The worst slack of each group at ss:

| Group at ss | F1 setup or recovery (ns) | F1 hold or removal (ns) | F2 setup or recovery (ns) | F2 hold or removal (ns) |
|---|---|---|---|---|
| clk_ref | -13.73 | +0.50 | -13.67 | +0.49 |
| div (Gray counter) | -0.83 | +0.79 | -0.82 | +0.89 |
| set_max_delay bounds | -0.27 (rst_n to the Gray counter, bound 4.0 ns) | | +0.70 (Gray crossing) | |
| asynchronous (rst_n) | +1.26 | -0.02 | +1.06 | +0.09 |

In F1 the worst setup path at ss runs from the sequencer's state through the integrate select, eight full adders and the final carry to the G (KP + KI) product register, and arrives 25.1 ns after the reference edge, 23.0 ns after its own register's clock. That is the path that the note on the loop filter's timing describes, 1.6 ns worse than its synthesis estimate because of the wires and the derate on them. In F2 the worst path starts at the same register and ends at the filter's y register, through six levels of full adders and a ripple carry of nine more. At ff the worst setup slack is 1.0 ns, on the Gray counter, which misses at ss (the note on the Gray counter at the slow corner). The synthesised netlist holds 154320 um2 of cells. The routed one holds 24365 cells with 193556 um2, of which 23415 um2 are repair buffers and 6304 um2 tap cells, at 51% of the core.

## CPU

F1 took 62 CPU minutes and 27 minutes of wall time on 3 cores, and F2 72 CPU minutes and 32 minutes, with two other flow runs on the machine beside it, against the 10 CPU minutes that the architecture allots to the flow bench. In F1 detailed routing took 37 of them (2243 CPU s, 13.4 minutes of wall time, 48 CPU minutes in F2), global routing with its repair 10, the tree with its repair 4.6 and synthesis 3. The ten timing passes of each repair took 42 to 108 s a stage. The routing time follows the size of the logic (12024 combinational cells in F1).

## Traps met

- The flow's timer checks no recovery or removal by default, and sign-off does. In F1 the flow repaired every hold miss it saw, and sign-off still found a removal miss of -0.022 ns at ss from rst_n to a normaliser register. `flow/repair.tcl` turns the checks on in every stage that repairs.
- A `set_max_delay -ignore_clock_latency` from an input port still counts the reference pin's clock arrival, because that is part of the input delay and not clock latency. The bound from rst_n to the Gray counter first read 4.0 ns and missed by 0.27 ns at ss on a path of 0.5 ns, so it now holds the tree's latency.
- The slow corner's setup misses leave some 500 failing endpoints in every repair. The pass cap was set before the first run, and no run was made without it, so we do not know how long repair would take uncapped.

## Figures on the restructured logic

Run F3 is `signoff sim signoff/yelka.toml flow` on the working tree of the merge of the datapath and sequencer rework (the tables of G K rows, the integral path on a third cycle, the pipelined normaliser and sequencer, the twisted-ring counter on div), with the same flow settings. It is from the routed flow.

| Figure | F3 |
|---|---|
| route_violations | 0 |
| setup_slack_ns, ss / ff | -7.138 / +1.468 |
| hold_slack_ns, ss / ff | -0.044 / +0.061 |
| logic_area_um2 | 228263 |
| logic_power_mw (ss, default activity) | 40.8 |
| cpu_s | 3921.5 |
| wall time | about 29 min on 3 cores |

The worst setup path at ss now runs from the registered row select to the filter's accumulator, through the sums that the flow maps into ripple chains of full-adder cells (the note on the loop filter's timing gives the synthesis estimate and the flow's arithmetic options). The counter on div meets its 2.0 ns period at ss by 0.67 ns. Hold misses at ss by 0.044 ns on the removal of rst_n at one of the filter's row registers. The logic grew by 35000 um2 with the registered rows, and the router's CPU grew with it.

## Figures in CI

The flow bench in the clean-clone CIs of commits f03ebd1 and 91ff486, on the RTL of F3 with the sequencer's rail memory, gave setup -7.107 ns at ss and +1.463 at ff, hold +0.171 and +0.074 ns, no routing violations, 229126 um2 of logic and 40.2 mW at ss with the default activity, in 8367.4 and 8220.2 CPU s and about 70 minutes of the bench's 90 beside the loop benches. Hold is met there, where F3 read -0.044 ns on the removal of rst_n, so flow_hold has left the pending list.

With one antenna repair round (the flow settings of commit ba3864a, `signoff sim signoff/yelka.toml flow --corner tt --out build/flow_cap`, beside two loop benches) the bench gave setup -7.108 ns at ss and +1.463 at ff, hold +0.171 and +0.074 ns, no routing violations, 229116 um2 and 40.2 mW, in 6022.6 CPU s and 42 minutes; the final antenna check reports one violation, on the net filter.weight_i[11].
In the clean-clone CI of commit ba07a80, on six threads, it gave the same figures in 5472.4 CPU s and 34.5 minutes.

## Attempts on a branch

Three further runs took the logic further on a branch (flow2), whose commits are recorded in the history by a merge that keeps none of their files. Runs F4 and F5 are `signoff sim signoff/yelka.toml flow --out DIR` on commits cafd74f and 3bcc39d of that branch, on a machine shared with a CI run, and run F6 is the same command on the working tree that became commit 1d7aef3 (the RTL of commit 0fb0229 with one comment changed), with three model benches and a CI run beside it.

- F4 (commit cafd74f) is the RTL of F3 with the flow's own arithmetic choices: SWAP_ARITH_OPERATORS = 1 with ADDER_MAP_FILE empty, which keeps adders and multipliers as operators that OpenROAD swaps by timing, and OPENROAD_HIERARCHICAL = 1, which they need. The bench's time-out of 90 minutes stopped it in the router's antenna passes, after a first detailed routing of 2278 s of wall time on 2 cores, so it has no sign-off figures. The flow's own worst setup slack after global routing was -0.98 ns, on the fine lines from the registered select.
- F5 (commit 3bcc39d) adds three RTL changes: rst_n released through a falling-edge and then a rising-edge register, so that every recovery check lies between registers; the rows of G KP e chosen in groups of five lines of q in the half period after the TDC's retiming edge; and the sums of the lines' cycle split at the binary point, with the fractions in carry-save form. It routes with no violations, with setup -0.780 ns at ss and +1.426 at ff and hold +0.338 and +0.109 ns, 237230 um2 of logic, 57.4 mW at ss with the default activity, and 6925 CPU s. The worst path at ss is the half period from q[2] to a group register, where synthesis chained the ANDs of the lines below each position into 11 gates.
- F6 (RTL of commit 0fb0229) lets each block of five lines choose its own row from its own lines, with the block flags, the aid's rows and the square wave's amplitude registered. It routes with no violations, with setup -1.633 ns at ss and +1.426 at ff and hold +0.309 and +0.095 ns, 243490 um2 of logic, 75.1 mW at ss with the default activity, and 6618.5 CPU s (about 50 minutes of wall time on 3 cores). Its worst path at ss is on the lines' cycle, from the registered aid flag to fine[30], and the recovery from the reset register to the filter's weights meets by 0.59 ns through a chain of six buffers.

The product keeps the RTL of F3 and the flow settings without the arithmetic choices, for two reasons found in these runs. With the reset released one rising edge later, the logic bench's normalise_near_rails case locks at code 8 after 2006 cycles, against the 2000 of the specification's 20 us, and `signoff sim signoff/yelka.toml logic` on commit 0fb0229 failed it. In a copy of that case which prints its lock cycles, the RTL of F3 locked at code 8 after 1931 cycles and at code 59 after 1992, so lock at these codes takes 1570 to 2010 cycles with either RTL and the case sits on its limit. And with the arithmetic choices the routed flow took 6618 to 6925 CPU s and up to 80 minutes of wall time, which runs out the bench's 90 minutes on a loaded machine (F4) and would take more than half of CI's 180 CPU minutes. F5 left its worst path in the half period after the retiming edge (-0.780 ns, with -0.09 ns next on the lines' cycle), and F6, which made the half period's choice local to blocks, left it on the lines' cycle (-1.633 ns); closing setup at ss needs both at once.

## Attempts on the slow corner

| Attempt | Run | Worst setup at ss (ns) | State |
|---|---|---|---|
| 1. RTL of 282a65e, one cycle for the filter's whole arithmetic | F2 | -13.671 | recorded |
| 2. Registered rows of G K, integral path on a third cycle, pipelined normaliser and sequencer | F3 | -7.138 | recorded |
| 3. The flow's own arithmetic options (SWAP_ARITH_OPERATORS with an empty ADDER_MAP_FILE, OPENROAD_HIERARCHICAL) on the RTL of F3 | F4 | -0.98 in the flow after global routing; stopped by the bench's 90 minutes in routing | recorded, branch |
| 4. Reset through two registers, rows chosen in groups in the half period, sums split at the binary point, with the options of 3 | F5 | -0.780 (ff +1.426, hold +0.338 / +0.109) | recorded, branch |
| 5. Each block of five lines chooses its own row, block flags and aid rows registered, with the options of 3 | F6 | -1.633 (ff +1.426, hold +0.309 / +0.095) | recorded, branch |

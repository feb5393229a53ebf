# Loop bench at tt and ss

Each corner was run once with `signoff sim signoff/yelka.toml loop --corner CORNER --out build/loop-CORNER`, one corner at a time, on the shared work tree while other blocks were being edited (the MOSFET count moved between runs for that reason). The transistor figures come from the schematics with estimated wire loads. The settling run has a behavioural DCO and divider around the transistor TDC and the RTL. The tt run used the bench of commit 44fe930. The ss run used the bench just before it, which differs only in that its settling run did not stop once settled and so ran its full count of cycles. Both settling runs and threshold sweeps ran at trtol 7, before the change to the TDC bench's trtol 1 with bypass (commit 2769b0c).

## Blocks and gains

| Figure | tt | ss |
|---|---|---|
| MOSFETs in the whole loop | 1651 | 1635 |
| Band, first preset from the fixture | 10, 37.08 | 3, 25.98 |
| KDCO at the preset (kHz per LSB) | 537 | 648 |
| TDC step (ps) | 10.82 | 9.88 |
| KP, KI for 1.1 MHz at two cycles of latency | 0.161, 0.00166 | 0.122, 0.00125 |

## Pilot

| Figure | tt | ss |
|---|---|---|
| Amplitude within 0.3% from (ns) | 3.6 | 6.4 |
| Frequency within 0.25 MHz from (ns) | 20.3 | 15.3 |
| DCO frequency after that (GHz) | 3.19980 | 3.20079 |
| Preset of the real run | 36.62 | 26.22 |
| Divider delay, clk to div (ps) | 508 | 645 |

## Ten transistor cycles

| Figure | tt | ss |
|---|---|---|
| Start, divider early (TDC steps) | 7.19 | 7.14 |
| First e | 15 | 9 |
| Every cycle holds one divider edge after exactly 32 DCO cycles | yes | yes |
| Code step over the last three cycles (LSB) | 2.67 | 1.33 |
| Drift before, edges 1 to 3 (ps a cycle) | 1.52 | 0.93 |
| Drift over the last three cycles (ps a cycle) | -3.43 | -1.30 |
| Change against predicted (ps a cycle) | -4.95 / -4.48 | -2.24 / -2.70 |
| Correction of the right sign and at least half the size | yes | yes |

## Settling run

| Figure | tt | ss |
|---|---|---|
| First e (divider 6.5 steps early, preset 2 LSB low) | 15 | 13 |
| Settled after (us) | 2.08 | 1.88 |
| Same start in the noiseless step model (us) | 1.85 | 2.36 |
| Cycles run | 272 | 342 |

## Result and CPU time

| Figure | tt | ss |
|---|---|---|
| locked | 1 | 1 |
| Pilot (CPU s) | 157 | 147 |
| Ten transistor cycles (CPU s) | 738 | 647 |
| Settling run (CPU s) | 919 | 974 |
| Whole bench, `cpu_s` | 2019 | 1889 |

The machine ran the other blocks' benches at the same time, with a load of eight to ten on eight cores, so the CPU seconds are higher than on an idle machine. An earlier 4 ns start of the whole loop on a quieter machine ran at 4.3 CPU s a ns against about 5 here.

## ff

The ff corner has no result in this round. The first ff run stopped in the threshold sweep, whose codes reversed at trtol 7 (note on the TDC's time step). The second, with the sweep and the settling run at trtol 1, spent over 12 CPU minutes in the plain `op` of the pilot deck without converging, and it was stopped there. Its fit put the first preset at 14.9, so the pilot held line code 14 in band 20.

The same `op` with gmin stepping turned off showed direct Newton and source stepping failing, after which ngspice went on to its transient op, and the tt run's cells under the ff header behaved alike. The only difference from an earlier pilot of this bench at ff, run outside signoff with the corner's own header and netlist, is line code 15 in place of 14. That one converged through source stepping in about 50 s and found the tank settled at 20.3 ns, 3.19996 GHz and a preset of 14.91. The operating point of the whole loop at ff is therefore marginal, and the bench needs a start for `op` that converges at every code, for example the solution at a neighbouring code as its nodeset.

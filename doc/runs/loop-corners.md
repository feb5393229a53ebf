# Loop bench at tt, ss and ff

Each corner was run once with `signoff sim signoff/yelka.toml loop --corner CORNER --out build/loop-CORNER`, one corner at a time, on the shared work tree while other blocks were being edited (the MOSFET count moved between runs for that reason). The transistor figures come from the schematics with estimated wire loads. The settling run has a behavioural DCO and divider around the transistor TDC and the RTL. The tt and ff runs used the bench of commit 44fe930. The ss run used the bench just before it, which differs only in that its settling run did not stop once settled and so ran its full count of cycles.

## Blocks and gains

| Figure | tt | ss | ff |
|---|---|---|---|
| MOSFETs in the whole loop | 1651 | 1635 | FF_MOSFETS |
| Band, first preset from the fixture | 10, 37.08 | 3, 25.98 | FF_BAND |
| KDCO at the preset (kHz per LSB) | 537 | 648 | FF_KDCO |
| TDC step (ps) | 10.82 | 9.88 | FF_STEP |
| KP, KI for 1.1 MHz at two cycles of latency | 0.161, 0.00166 | 0.122, 0.00125 | FF_GAINS |

## Pilot

| Figure | tt | ss | ff |
|---|---|---|---|
| Amplitude within 0.3% from (ns) | 3.6 | 6.4 | FF_AMP |
| Frequency within 0.25 MHz from (ns) | 20.3 | 15.3 | FF_FREQ |
| DCO frequency after that (GHz) | 3.19980 | 3.20079 | FF_F |
| Preset of the real run | 36.62 | 26.22 | FF_PRESET |
| Divider delay, clk to div (ps) | 508 | 645 | FF_DELAY |

## Ten transistor cycles

| Figure | tt | ss | ff |
|---|---|---|---|
| Start, divider early (TDC steps) | 7.19 | 7.14 | FF_START |
| First e | 15 | 9 | FF_E |
| Every cycle holds one divider edge after exactly 32 DCO cycles | yes | yes | FF_COUNTS |
| Code step over the last three cycles (LSB) | 2.67 | 1.33 | FF_CODE |
| Drift before, edges 1 to 3 (ps a cycle) | 1.52 | 0.93 | FF_BEFORE |
| Drift over the last three cycles (ps a cycle) | -3.43 | -1.30 | FF_AFTER |
| Change against predicted (ps a cycle) | -4.95 / -4.48 | -2.24 / -2.70 | FF_CHANGE |
| Correction of the right sign and at least half the size | yes | yes | FF_CORRECTION |

## Settling run

| Figure | tt | ss | ff |
|---|---|---|---|
| First e (divider 6.5 steps early, preset 2 LSB low) | 15 | 13 | FF_SE |
| Settled after (us) | 2.08 | 1.88 | FF_SETTLE |
| Same start in the noiseless step model (us) | 1.85 | 2.36 | FF_MODEL |
| Cycles run | 272 | 342 | FF_CYCLES |

## Result and CPU time

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | FF_LOCKED |
| Pilot (CPU s) | 157 | 147 | FF_CPU_PILOT |
| Ten transistor cycles (CPU s) | 738 | 647 | FF_CPU_TEN |
| Settling run (CPU s) | 919 | 974 | FF_CPU_SETTLE |
| Whole bench, `cpu_s` | 2019 | 1889 | FF_CPU |

The machine ran the other blocks' benches at the same time, with a load of eight to ten on eight cores, so the CPU seconds are higher than on an idle machine. An earlier 4 ns start of the whole loop on a quieter machine ran at 4.3 CPU s a ns against about 5 here.

# TDC readings depend on the time step

The vernier TDC reads correctly in its own bench at a maximum step of 50 ps with the default trtol of 7. At 200 ps it read q = 16 for every input from -100 to +100 ps, and at 1 ns it read 17 everywhere. At 1 ns with trtol = 1 it read correctly again, but the run took 60% longer. Every deck that holds the transistor TDC therefore runs at a maximum step of 50 ps or less.

Two more effects spoiled the readings inside the loop deck, where the TDC read up to 2 codes away from its thresholds, differently from cycle to cycle:

- XSPICE lowers trtol to 1 for the whole circuit. We set `xtrtol=7` so that the loop sees the TDC as its bench does (a 200 ns run took 46 s of CPU against 74 s at trtol 1).
- Every bridge and d_cosim event is a breakpoint, after which ngspice drops to first order with a very small step. With 1 ps delays these landed inside the TDC's race just after the reference edge. The adc_bridge delays are now 0.5 ns, so the logic samples q, and changes the codes, well after the race.

The behavioural divider edge comes from a B source, which sets no breakpoint. Its timing rests on the step control of the output buffer, so the settling run keeps the 50 ps limit as well.

## Codes reversing at ff

With the TDC's dither stage and its longer clear pulse in place, the threshold sweep of the ff run at trtol 7 read a ones count of 1, 0, 0, 1, 1, 1, 2, 6, 8, 4, 8, 13, 9, 10, 13 over errors from -79 to +32 ps, and the bench stopped because threshold 0 lay outside the sweep. The TDC bench had met the same effect and runs its sweep at trtol 1 with bypass. The loop bench now runs both its threshold sweep and the settling run with those options (`xtrtol=1` for the XSPICE part), so the model still sees the TDC as the settling run does. The sweep at ff then gave 17 thresholds from -57.6 to +65.0 ps and a 7.66 ps step, at 132 CPU s against about 50 s before. The tt and ss runs of this round were made before the change, at trtol 7.

## Thresholds for the model

The model bench takes its TDC thresholds from the loop bench's sweep. At trtol 1 and one point a step the ff sweep of the loop bench as at commit 86ca75e read no reversal, but two neighbouring thresholds could fall between the same two sweep points, and the code next to zero error read 14.2 ps wide against an 8.1 ps mean step. The sweep now takes the TDC bench's two points a step, which places each threshold within a quarter of the expected step (2 ps at ff, 2.5 ps at tt, 3.75 ps at ss). In the runs of commit 1c19263 every code was read and none reversed, and the code widths were:

| Corner | Mean step (ps) | Narrowest code (ps) | Widest code (ps) | Thresholds (ps) |
|---|---|---|---|---|
| tt | 9.86 | 4.8 | 15.3 | -78.6 to +79.1 |
| ss | 12.80 | 7.0 | 16.5 | -102.6 to +102.3 |
| ff | 7.82 | 4.0 | 12.1 | -62.7 to +62.4 |

The widths keep the pitch of the sweep, so a width is known to within one sweep interval. The sweep now costs about twice the one-point sweep, in the model bench too.

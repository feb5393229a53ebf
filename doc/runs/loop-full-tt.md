# Whole transistor loop at tt

`make loop CORNER=tt` (the loop bench with `LOOP_FULL=1`, through `signoff sim`) was run once, on a copy of the
work tree taken at 19:28 UTC on 2026-12-21, with the run cut to 100 reference cycles. That tree held the first
cut of the TDC (before its devices were made four times larger), the first loop wrapper and the first correction
check. Every block was a transistor schematic with estimated wire loads, and the logic ran in Icarus through
d_cosim. Figures come from the schematic.

| Item | Result |
|---|---|
| Locked | no, not settled within the run |
| Cycles simulated | 44 of 100; signoff sim's 60-minute time-out of the bench (since raised to 180) ended the run |
| Settling time | none: e fell from 7 to 5 in 44 cycles and never reached abs(e) <= 1 |
| N DCO cycles per reference cycle | not judged, the bench was ended before its figures |
| CPU time | about 52 minutes for the transistor deck (19:36 to 20:28, one ngspice thread on a loaded machine), plus about 8 minutes for the fit, the TDC thresholds and the pilot |
| MOSFETs | 1562 (the bench's count of the whole loop netlist) |

The logic trace is plotted in `doc/plots/lock_transistor_tt.png` (made by
`python3 -m yelka.plots lock doc/plots/lock_transistor_tt.png TRACE TITLE` from the run's `transistor_trace.txt`).

The loop moved the right way but slowly. The preset code came from the DCO fixture and ran the whole loop about
1.7 LSB fast, the proportional path held the phase error near 5 to 11 half steps, and the integral path, whose
time constant is Kp/Ki, about 108 cycles, was still absorbing the offset when the run stopped. The cause and the
fixes are in the note on the whole-loop run. The loop bench in CI now checks the same loop in two shorter runs
(a behavioural settling run and ten transistor cycles).

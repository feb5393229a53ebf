# Where the loop bench spends its CPU

The loop bench alone at tt on an otherwise idle machine (signoff sim of the loop bench at commit f3130c0) took 1895 CPU s and locked. The ten transistor cycles took 646 s and the settling run 902 s for 248 reference cycles. The pilot took 133 s, and the DCO fit, the threshold sweep, the operating points and the edge-by-edge model the rest. The architecture's CPU table gives the bench 18 minutes a corner, about 1080 s.

## Settling run

We ran three copies of that settling deck for 30 reference cycles (ngspice with `rusage all`, one thread each, beside the CI run of commit 74e1b3d):

| Copy | Max step | CPU s | Accepted points | Rejected points | Iterations |
|---|---|---|---|---|---|
| as in the bench | 50 ps | 98.4 | 12627 | 3036 | 59679 |
| limit raised | 200 ps | 91.1 | 10960 | 4029 | 57521 |
| limit raised, breakpoints 0.3 ns before and after each reference edge at the source | 200 ps | 90.2 | 11643 | 3921 | 58837 |

A reference cycle holds about 420 accepted points, and raising the limit removed only about 55 of them. The rest sit on the TDC's own edges at trtol 1, where each point takes about four Newton iterations. Device load is 66 of the 98 s, so the run is set by the number of TDC edge points, not by the quiet time. Raising the limit saved 7 to 8%, and the phase of the run, read every third cycle, had left the bench's own trajectory by cycle 24 with the limit raised and by cycle 9 with the breakpoints, because a conversion near a threshold read the other code. The 50 ps limit stays.

## What follows

The settling run needs about 250 cycles at 3.3 to 3.6 CPU s a cycle, which is 13 to 15 minutes a corner before the ten transistor cycles (11 minutes at tt). With this TDC at trtol 1, the loop bench cannot come within 18 minutes a corner by time-step settings alone. The ways left are fewer edge points in the TDC (fewer stages switching in a conversion, or a cell whose edges converge at looser tolerances) and a threshold sweep shared with the model bench. The architecture's rule that benches share no results forbids the second today.

# Two traps of d_cosim with Icarus

## Ports wider than 32 bits

In the first settling runs the behavioural DCO never moved, although the logic trace showed the fine code climbing from 36 to 44. The 64 fine lines reached the analog side frozen at the reset code (f0 to f31 high).

The Icarus shim of ngspice's d_cosim passes only the low 32 bits of a wider port, and the upper word keeps its first value. A small module with a 64-bit output showed the same loss as soon as a bit above 31 changed. The loop wrapper (`benches/loop/loop_ctrl.sv`) now hands the lines out as two 32-bit ports, `fine_high` (f63 to f32) and `fine_low` (f31 to f0). Every port of a module run through d_cosim must be 32 bits or narrower.

## Delayed statements run late

The wrapper logged e with a `#1` statement after each reference edge, and the log disagreed with the filter: y moved by G (Kp + Ki) 17 on an edge whose logged e was 7. The logged e was the next conversion's. A delayed statement inside the module can run only when ngspice next calls d_cosim, here at the next change of q, and by then the new inputs are in place. The wrapper now takes q and e on the edge itself and writes the line afterwards. The registered y and code do not change before the next edge, so the late write is harmless for them.

## Time reversal in the shim

The settling run at tt prints about 235 lines of `Error: time reversal (A->B) in Icarus Shim VPI!`, one on each
reference edge, with A - B between 25 and 31 ps. The shim prints it when ngspice rejects an analog step that the
logic has already passed, so the logic acts on that edge up to A - B late. Moving every post-edge action of the
wrapper from a delay to the falling reference edge did not remove them, so the cause is the step rejection itself.
q is stable for half a reference period around the edge and the codes for a whole one, so such a lag changes no
decision. `yelka.spice.run` therefore takes a `cosim_slack`: the loop bench passes 100 ps, counts the reversals
within it and prints their number and the largest, and any larger or unreadable reversal still fails the run.

# Whole transistor loop did not settle in its run

The one whole transistor settling run at tt stopped after 44 of its 100 cycles, ended by the bench's 60-minute
time-out, and the TDC error had only fallen from 7 to 5. Two things made it slow.

- The preset came from the dco bench's fixture, whose loads differ from those of `pll_top` (divider, TDC and
  refbuf on the same supplies). In the whole loop the DCO ran about 1.7 LSB fast at the preset, which the ten
  transistor cycles also show as a drift of about 3.5 ps a cycle before the code moves.
- A frequency offset at the preset is removed by the integral path alone, with a time constant of Kp/Ki (about
  108 cycles at tt). The proportional path only holds the phase error while that happens.

The first fix is in the bench: the pilot run of the whole loop deck, at the same time step, now measures the DCO
after it has settled and sets the preset from that frequency and the fitted KDCO (the note on the slow start).
Much of the 1.7 LSB was the DCO's own slow start, which the fixture's early windows took for the lock code. The
whole run has not been repeated with it. At about 50 CPU seconds a cycle its 100 cycles need about 90 minutes,
and the integral path still needs about 100 cycles for any offset that remains.

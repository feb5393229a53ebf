# Phase and frequency at the start of the loop runs

The settling run is meant to start a few TDC steps off, but the first runs started saturated (e = 17 for a dozen cycles). The integrator wound up during those cycles, and the loop then crept back over more than 100 cycles, never holding abs(e) <= 1 for 64 of them. Three causes, each fixed:

- The logic drove its reset codes (band 16, fine 32) until the d_cosim output delay, 1 ns by default, had passed. A band 5 steps away for 1 ns moves the divider edge by about 30 ps. The d_cosim delay is now 1 ps, and the registers are written with a 2 ps bus clock in the first 40 ps.
- The first TDC conversions after start-up are not valid, and the first one read -17 and kicked the code by 4 LSB. The wrapper now writes CTRL over APB on the reference clock after a set number of edges, so the filter starts on a valid conversion. In the transistor run the first conversion can also read a glitch of div at the divider's reset release, so one more edge is held there.
- The reference path (kit buffer and refbuf) is about 75 ps slower than the behavioural divider's output buffer at tt. The start offset subtracts it.

The first whole transistor run then showed counts of 32 in every cycle but the error grew, because the DCO ran 29 MHz above the fitted frequency and settled to it only after about 100 ns. The same level with its codes held from the operating point matched the dco bench's fixture within 0.1 MHz (3200.6 against 3200.5 MHz at band 10, fine 15, tt). The cause was the operating point, which had the logic's reset codes, while the fixture starts with its codes in place. The wrapper now drives the presets until its registers are written, so the operating point has the run's codes.

In the transistor run the start phase cannot be set by an initial condition, so a pilot run of the same deck with the reference held low finds the first divider edge, and the real run places the reference after it.

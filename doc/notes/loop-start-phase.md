# Phase and frequency at the start of the loop runs

The settling run is meant to start a few TDC steps off, but the first runs started saturated (e = 17 for a dozen cycles). The integrator wound up during those cycles, and the loop then crept back over more than 100 cycles, never holding abs(e) <= 1 for 64 of them. Three causes, each fixed:

- The logic drove its reset codes (band 16, fine 32) until the d_cosim output delay, 1 ns by default, had passed. A band 5 steps away for 1 ns moves the divider edge by about 30 ps. The d_cosim delay is now 1 ps, and the registers are written with a 2 ps bus clock in the first 40 ps.
- The first TDC conversions after start-up are not valid, and the first one read -17 and kicked the code by 4 LSB. The wrapper now writes CTRL over APB on the reference clock after a set number of edges, so the filter starts on a valid conversion. In the transistor run the first conversion can also read a glitch of div at the divider's reset release, so one more edge is held there.
- The reference path (kit buffer and refbuf) is about 75 ps slower than the behavioural divider's output buffer at tt. The start offset subtracted that figure at every corner.

The first whole transistor run then showed counts of 32 in every cycle but the error grew, because the DCO ran 29 MHz above the fitted frequency and settled to it only after about 100 ns. The same level with its codes held from the operating point matched the dco bench's fixture within 0.1 MHz (3200.6 against 3200.5 MHz at band 10, fine 15, tt). The cause was the operating point, which had the logic's reset codes, while the fixture starts with its codes in place. The wrapper now drives the presets until its registers are written, so the operating point has the run's codes.

In the transistor run the start phase cannot be set by an initial condition, so a pilot run of the same deck with the reference held low finds the first divider edge, and the real run places the reference after it.

## Start error at ff and tt

The first ff settling run with the fixed 75 ps read e = 5 on its first filtered edge, 2.5 steps where 6.5 were planned. At ff the paths are faster and the skew less than 75 ps, and the DCO's drift over the first edges and the supply's own settling add to it. The bench now runs the settling deck once to its third reference edge with the divider edge placed on the source's edge (`start_skew`), and sets the lead so that the edge whose conversion the filter reads first sees 6.5 steps at the ports. q is retimed on the falling edge, so the filter's first e is that of the edge before the one on which it runs. The figure is printed as `start_skew_ps_behavioural`.

The first version read the divider's port edge directly. In the tt run at commit 1c19263 that edge arrived 134 ps after its ideal time from the phase, against 143 to 145 ps for every other edge of the skew run and the settling run, so the start fell 10 ps short (53.8 ps, 5.5 steps of 9.86 ps). The behavioural divider's edge comes from a B source, whose timing rests on the step control of the buffer behind it. The skew is now taken from the ideal edge (`phase_edges` in `yelka/loop.py`) plus the median buffer delay of the skew run. Over the whole settling runs the buffer delay varied by 0.9 ps rms at tt and 1.2 ps rms at ff, with at most 5 ps from the median.

Read again with the median, the skew runs of the 1c19263 runs give 79.2 ps at tt (88.4 before), 58.3 ps at ff (unchanged) and 109.4 ps at ss (109.9 before). The tt run at commit 6cd006b then started with 62.6 ps on that edge (6.35 steps), and the ss run of 1c19263 had 83.4 ps (6.51 steps of 12.80 ps).

The first e of these runs (9 at ff and ss, 7 at tt, against 13 planned) is lower than the start error at the ports gives, for the reason in the note on the TDC's offset in the settling deck.

# Bias far from its running point after the operating point

The div deck started with the bias cell at a low current and needed 50 ns or more to reach its running point, so it set nb and pb by .ic. A DC solution with the core at zero current does not exist with either start-up, because st_gate is high whenever nb carries less than a tenth of the core current.

Scratch runs of the div fixture (with the divider on clk_div) showed where the state comes from:
- With an .ic across the tank, the operating point was reached only by gmin stepping, and it held pb at 1.08 V, nb at 0.48 V and vbias at 1.28 V, which no steady state of the cell gives. The .ic forces about 30 mA through the tank coil during the operating point.
- Without that .ic the same deck sometimes found the running point and sometimes, after gmin stepping again, a point where the kit buffers driving en and the trim bits sat at 0.83 V and vddd drew 138 mA. The outcome changed with small edits of the deck, such as adding a current source that is zero at the operating point, and did not depend on the start-up circuit, whose devices were off there in both versions.
- Skipping gmin stepping (`gminsteps=0`) so that ngspice falls back on source stepping did not finish within 16 CPU minutes.

We made two changes:
- The DCO fixture kicks the tank with a current pulse of 0.5 pC just after the operating point instead of an .ic, so no fixture forces a node during the operating point.
- The start-up pulls pb low (see the note on the slow-cold start-up). From pb at 0.80 V and nb at 0.62 V, held by .ic for the operating point only, ib_dco came within 1% of its final value in 93 ns at tt and 137 ns at ss, -40 C and 1.71 V in scratch runs. Most of that time is the core's own loop recharging the 0.6 pF on pb.

The dco bench's decks find the running point at every corner, and its bias_start_op_ns figure checks that. The div fixture with the divider can still land on the non-physical point above, so it keeps its .ic on nb and pb, taken from an operating point of the bias cell and clkbuf alone.

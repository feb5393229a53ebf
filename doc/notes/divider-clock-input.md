# Divider clock input overloaded the clkbuf tap

The first divider put its prescaler clock gates (about 15 um, 25 fF) straight on clk. The clkbuf tap that drives clk_div is sized for a few fF. On the DCO at tt (band 0, fine 0, 3.40 GHz) clk_div then rose only every second to fifth tank cycle, with periods from 0.58 to 1.49 ns, while the same deck with a kit inverter on clk_div gave clean 290 ps periods.

The divider now buffers clk with two inverters of its own (1.2/2.4 um and 4/8 um), so the tap sees about 5 fF, and the second inverter drives the prescaler. This adds about 40 ps to the clk-to-div delay.

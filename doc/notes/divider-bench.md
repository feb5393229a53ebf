# Divider bench failures

## Kit clock too slow

The first scratch decks drove clk from a square wave through sky130_fd_sc_hd__clkbuf_4 and clkbuf_8. At 3.6 GHz and tt the clkbuf_8 output spent most of each cycle high and barely reached 0.1 V, so the prescaler's precharge nodes never charged and the divider stood still. The kit clock is now a clkinv_4 followed by a clkinv_16, which gives a 51% duty cycle at 3.6 GHz.

## Bias stuck at start

With the divider on clk_div, the DCO deck's operating point came out with the bias cell in its zero-current state (nb at 0.48 V instead of 0.72 V at tt). Newton failed at the operating point, and gmin stepping led to that solution. The bias then crept up for 50 ns or more, the tank current was low, and clk_div rose only every fifth tank cycle until it had started, so N = 8 and 31 read wrong periods. With a kit inverter on clk_div instead of the divider, Newton converged to the normal operating point.

A `.nodeset` on ib_buf and vbias was enough at tt but not at ff, and neither a nodeset on clk_div nor rshunt changed the outcome. The bench now gives `.ic v(xbias.nb)=0.72 v(xbias.pb)=0.67`, which holds the beta multiplier's gates near their running values during the operating point only. The bias then runs from the first step, clk_div is clean from the first nanosecond, and rst_n can rise at 4 ns. The bench names two nodes inside the bias cell for this. ngspice ignores an .ic on a node that does not exist, so the bench also prints clk_div_missing, the number of clk_div periods longer than 1.5 times their median after reset. That the bias can rest at zero current at DC is for its own start-up check to cover.

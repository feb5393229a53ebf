# Divider restart from a reference edge

On entry to pull-in the logic restarts the divider through div_rst_n on a reference edge, and the architecture takes the first div edge to come one divider delay (about 0.5 ns) after that edge. The div bench now releases rst_n from a kit flop on a rising edge of a reference-like clock and measures the time to the first rising div edge.

## What was seen

At tt (N = 31, 3.605 GHz through the clock buffer) the first div edge came 9.66 ns after rst_n rose, 35 clk cycles. The period after it held 31 cycles, so the count itself restarts correctly.

## Cause

While rst_n is low, ld is held high and every pclk edge loads P and S, so div stays high. After the release, rst_n passes the synchronizing flop, ld falls, and the counter runs a whole count of 2P + 4 cycles before ld, and div, rise again. The start phase seen by the TDC is therefore 3 to 4 clk cycles plus the divider delay past the next reference edge, about 1.5 ns at tt, not 0.5 ns.

## Fix, not yet made

Two gates would bring the first edge to the first pclk edge after the release:

- div from a NOR2 of ldb and rstb in place of the output inverter, so div is low while the synchronized reset is asserted and rises with it, in a cycle that is a terminal-count cycle in every other respect (ld high, P and S loaded at its end).
- snz from a NOR2 of snzb and rstb in place of its inverter, so mc stays low during reset. Otherwise the cycle in which div rises, and the one after it, divide by 3 for odd N, and the first period would read N + 2.

The first edge would then come 0 to 2 clk cycles (the wait for pclk) plus the divider delay after the release, 0.45 to 1.05 ns at tt. The change was not made, because the tdc bench places its first div edge by the present reset timing, and both benches must move together. It stays open in the pending list.

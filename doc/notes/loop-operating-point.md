# Operating point of the whole transistor loop

The pilot at ss took 230 CPU s for 16 ns, and most of it went into the operating point before the first time step. With `.options acct` the 4 ns start of that deck showed 7750 iterations, of which only 2454 were transient ones: direct Newton, dynamic gmin stepping and true gmin stepping all failed, and source stepping then converged after about 180 s. Every whole-loop run paid this once, so the pilot and the ten transistor cycles together spent about 6 minutes a corner before simulating a single picosecond.

The cause is the `.ic` lines of the deck. They hold the tank at its small start imbalance and the logic's lines at their preset levels during the operating point, and from a zero start Newton can't reach a solution that satisfies them. A plain `op` of the same deck ignores `.ic` and converges in a few seconds.

The bench now runs that plain `op` first, in a deck of its own where each node named by an `.ic` line is held by a voltage source at its value, and writes the node voltages as `.nodeset` lines into the transient deck. With them the transient's operating point converges in about 40 iterations (7 s at ss against 180 s). The pilot and the real run each get the `op` of their own deck, so both start from the same kind of solution.

One more trap showed up on the way. With the divider's reset released at the operating point (the logic's `div_rst_n` is high from its first bus clock on), the TSPC stages have no defined DC state, and even the nodeset run fell back to source stepping for over 4 minutes. The line now starts low, as the logic's reset value, so the divider is held in reset at the operating point and leaves it a few ps later, before the tank swings.

At ff the plain `op` itself is marginal. With line code 15 in band 20 it converged through source stepping in about 50 s, and with line code 14 source stepping failed and ngspice's transient op had not finished after 12 CPU minutes, so the ff run of this round has no result. At ss neither a larger `itl1` nor gmin stepping turned off kept the transient's operating point out of source stepping, and at ff nothing has been tried yet. One way out is to run `op` at a neighbouring code when it fails and use that solution as the nodeset.

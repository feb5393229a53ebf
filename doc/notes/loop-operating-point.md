# Operating point of the whole transistor loop

The pilot at ss took 230 CPU s for 16 ns, and most of it went into the operating point before the first time step. With `.options acct` the 4 ns start of that deck showed 7750 iterations, of which only 2454 were transient ones: direct Newton, dynamic gmin stepping and true gmin stepping all failed, and source stepping then converged after about 180 s. Every whole-loop run paid this once, so the pilot and the ten transistor cycles together spent about 6 minutes a corner before simulating a single picosecond.

The cause is the `.ic` lines of the deck. They hold the tank at its small start imbalance and the logic's lines at their preset levels during the operating point, and from a zero start Newton can't reach a solution that satisfies them. A plain `op` of the same deck ignores `.ic` and converges in a few seconds.

The bench now runs that plain `op` first, in a deck of its own where each node named by an `.ic` line is held by a voltage source at its value, and writes the node voltages as `.nodeset` lines into the transient deck. With them the transient's operating point converges in about 40 iterations (7 s at ss against 180 s). The pilot and the real run each get the `op` of their own deck, so both start from the same kind of solution.

One more trap showed up on the way. With the divider's reset released at the operating point (the logic's `div_rst_n` is high from its first bus clock on), the TSPC stages have no defined DC state, and even the nodeset run fell back to source stepping for over 4 minutes. The line now starts low, as the logic's reset value, so the divider is held in reset at the operating point and leaves it a few ps later, before the tank swings.

## Plain op at ff

At ff the plain `op` itself failed. With line code 15 in band 20 it converged through source stepping in about 50 s, and with line code 14 source stepping failed and ngspice's transient op had not finished after 12 CPU minutes, so that ff run had no result.

The cause was the tank's start imbalance. The plain `op` held every `.ic` node, the tank too, so outp and outn were forced 0.1 V apart across the coil's DC path, so about 30 mA flowed through the coil's 3 Ohm and the holding sources, a state the core never reaches. With the present DCO core at ff and line code 14 (scratch runs of the pilot's `op` deck), the deck with the tank held failed gmin and source stepping and was stopped in the transient op after 5 CPU minutes. The same deck with only the logic's lines held converged by source stepping in 60 s (7910 iterations), and the pilot's transient then reached its operating point from those node voltages in 12 iterations, with the tank's `.ic` in place.

The plain `op` now holds the logic's lines alone and leaves the tank balanced (`held_nodes` in `yelka/loop.py` with the tank as its free nodes). The transient keeps the `.ic` on the tank, which still starts the oscillation.

## Settling deck at a false operating point

The settling deck reached its operating point by gmin stepping on a false solution. At ff (scratch run of the deck to 2 ps) the kit buffers of the reference and divider paths sat near mid-rail (ref_in and div at 0.84 V with their inputs at 0 V), the TDC's outputs at 0.89 V, and vddd drew 0.29 A through the package, which left it at 1.80 V. When the run started, the supply rang through the package inductor and the decap, and ref swung up to 2.9 V in the first 2 ns. The run recovered before the filter started, but the first divider and reference edges moved by several ps with the start phase, so a start error measured on them did not carry over from one lead to another.

`.nodeset` lines at 0 V on ref_in, ref and div now start the solver from the true state. The operating point then converges by dynamic gmin stepping with vddd at 1.89 V and 9 nA drawn, and ref peaks at 1.95 V on its first edge.

## Operating point of the whole loop at ff after the core's retune

The first CI run of the retuned core (clean clone of commit 8391d98) locked at tt and ss, but at ff the loop bench's pilot never left its operating point: ngspice had run pilot_op.sp for over 40 CPU minutes. A copy of that deck showed dynamic gmin stepping, true gmin stepping and source stepping all failing, after which ngspice's transient op runs without end, since the core oscillates. Holding outp and outn at vdda, turning KLU off, or a larger gmin did not help. With `.options rshunt=1e10` dynamic gmin stepping finishes at once.

The operating-point runs (pilot and transistor cycles) now carry that option. The shunts are 10 GOhm from every node, and the only node that they move by more than a few uV is vtg, which hangs on r_gate's 19.2 MOhm and moves by about 2 mV. The transient runs that start from these node voltages have no shunts.

Keeping the same shunts in the transistor decks' transients, so that their own operating point at ff ends by gmin stepping too, was tried and reverted: the ff pilot then read the DCO 15 MHz above the DCO fit and the bench lost lock there (the note on the CI's CPU against 180 minutes, attempt 7).

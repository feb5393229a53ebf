# Loop filter path too long for one reference period

The first cut computed the fine code on the same rising edge that read q: ones count, two multiplications by e, the accumulator with its clamp, the output with its clamp, the sigma-delta adder and the thermometer decoder, all in one cycle. We synthesised it with yosys 0.69 on the sky130_fd_sc_hd ss_100C_1v60 Liberty and sized it with OpenROAD repair_design and repair_timing, with a 5% derate and no placement. The path from q to the fine lines took 31 ns against a period of 10 ns, and q only has half a period because the TDC launches it on the falling edge.

The fix is a pipeline in which no stage holds more than one carry chain:

- q is sampled with no logic in front of it.
- The ones count is registered as three radix-4 Booth digits of e.
- G KI e and G (KP + KI) e are registered as carry-save pairs.
- The accumulator, y and the sigma-delta sum each finish in one adder. y is formed as acc + G (KP + KI) e beside the accumulator, because y lies on the same rail as the accumulator whenever the accumulator clamps.
- G KP and G KI are made by a serial multiplier with a 17-bit adder, so the 16 by 16 products leave the timed paths.

The same estimate, run with the ORFS speed ABC script, then gave a worst setup slack of +1.1 ns on the reference clock and +0.3 ns on `div` at 2.2 ns. These figures come from a netlist without placement or wires and are not the flow's result. With the default yosys ABC script the adders were mapped as near-ripple chains and the same RTL missed by up to 3 ns, so the flow should keep a speed-oriented ABC script or fast adders.

The cost is latency. The fine lines now change four reference periods after the edge that the TDC compares, instead of one, and the loop gains must be designed for that.

# Divider timing failures at ss

These came up while sizing the divider on a kit-buffered clock at ss (1.71 V, 105 C) between 3.6 and 4.0 GHz. The counters run on pclk, so they have two clk cycles (533 ps at 3.75 GHz) for a flop, its logic and the next flop's setup.

## Borrow chain

The first program counter took its borrows from static NOR gates of the lower bits. At ss and 3.6 GHz the NOR3 for bit 3, with three PMOS in series, was too slow, and the count went from 8 to 3 instead of 7 (N = 31 read 23). With that fixed, bit 4 failed the same way at 3.9 GHz. We now keep the borrows of bits 2 to 4 in their own flops (b2, b3, b4). Each is loaded from P at terminal count and otherwise set when the lower bits read 0...01, one cycle ahead, so every counter bit is at most three gates from a flop.

## Load fan-out

ld drives the load mux of twelve flops. Buffered from one flop by two inverters it rose too late at ss, and the counters loaded zero where P = 16 was due. ld and ldb now come from two flops with wide output stages. Their stage 2 had to be widened too, because its y node carries the 6 um output stage.

## Count inverters

Moving the load mux into the first stage of the count flops left the flops with the inverted outputs (pcb0 to pcb4). The inverters that rebuild pc0 to pc4 were minimum size, and at ss the terminal count decode (eqa, eqb and the dld gate) then settled after the pclk edge, so ld never rose and the divider counted modulo 4. The pc inverters are now 1 um and 2 um, and the decode gates 1 um and 2.5 um.

## Prescaler glitch

A 9-transistor TSPC stage 3 pulls its output low at the rising clock edge until its y node has discharged. On z1, which stays high across one clk edge in every divide-by-3 cycle, this dip reached 0.70 V at ss with a 1.71 V supply, close to the threshold of the q1 inverter that feeds the counter clock. We widened stage 2 (3 um) and narrowed stage 3's pull-down (1.2 um), and the lowest z1 in those cycles is now 1.29 V at ss and 3.75 GHz.

# Bias generator

The bias cell is a beta multiplier on res_high_po. An NMOS pair with a 4:1 width ratio and 14.6 kOhm in the source of the wide device sets 5 uA in each branch, and a unit PMOS mirror (w=4 l=0.5 per 5 uA) copies it to the outputs. ib_dco is built from 16 units (80 uA) plus a 2-unit group on trim0 and a 4-unit group on trim1, so the codes 00, 01, 10 and 11 give about 80, 90, 100 and 110 uA. ib_buf is 10 units (50 uA).

Every PMOS branch, the reference branch included, has a switch in its source sized to its current, so the switch drops are equal and the mirror ratio holds. en drives the switches of the core and the fixed outputs, and a NAND of en with each trim bit drives the trim switches. When en is low the switches open, pb is parked at vdda, nb at vss, and the start-up is held off. The logic runs on vdda and takes its inputs at vddd levels, which is safe while both supplies are within 1.8 V +- 5%.

The start-up pulls pb towards vss through an NMOS (st_pull) whose gate is held high by a weak pull-up of about 0.5 uA. With pb low every PMOS branch conducts, p_mir lifts nb, and a sense device with the same W/L as n_diode takes the pull-up's current once the core carries about a tenth of its 5 uA. That pulls st_gate low and releases pb, which then returns to its running point through p_ref. No state of the core with less than a tenth of its current leaves st_pull off, so the cell has no zero-current state. Two earlier start-ups failed at slow-cold, as told in the note on the slow-cold start-up.

The mirror units are short (l=0.5) because pb carries about 0.6 pF of output gates, and that capacitance sets how fast the core settles once the start-up has let go. The price is an output current that falls by about 6% for each volt on ib_dco.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdda | supply | 1.8 V analog supply |
| vss | supply | ground |
| en | input | CMOS on vddd levels, high turns the currents on |
| trim0, trim1 | input | tail trim, CMOS on vddd levels, 10 is the default |
| ib_dco | output | about 100 uA sourced into the dco_core vbias diode |
| ib_buf | output | about 50 uA sourced into the clkbuf ib diode |

## Results

All figures are from the schematic, simulated with transient decks that we kept outside the project. The deck feeds vdda and vddd through 1 nH and 0.3 ohm with 100 pF and 50 pF of MIM decoupling. It drives en and the trim bits through kit sky130_fd_sc_hd__buf_2 cells and ramps both supplies from 0 V in 1 us. ib_dco feeds a copy of the dco_core reference (nfet w=3 l=0.3 over 334 ohm of res_high_po) and ib_buf feeds a copy of the clkbuf reference. The trim code steps every microsecond within the same run. These runs were made with the earlier start-up, whose devices are off once the core runs, so the currents below still hold. The restart after en low was rerun with st_pull in the second deck described below.

ib_dco in uA by trim code (trim1 trim0), and ib_buf at the default code:

| Corner | 00 | 01 | 10 | 11 | ib_buf |
|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 81.1 | 90.8 | 100.7 | 110.3 | 48.8 |
| ss, 1.71 V, 105 C, res high | 82.9 | 92.7 | 102.9 | 112.6 | 50.0 |
| ff, 1.89 V, -40 C, res low | 81.9 | 91.6 | 101.6 | 111.2 | 49.2 |
| ss, 1.71 V, -40 C, res high | 63.8 | 71.2 | 79.0 | 86.4 | 38.2 |
| ff, 1.71 V, 105 C, res low | 107.0 | 119.8 | 132.7 | 145.5 | 64.0 |

Over tt, ss and ff the default ib_dco stays within 100.7 uA +2.2%, so the tail holds near 4 mA and the tank amplitude follows only the tank (review finding R8). It holds because the current of a beta multiplier goes as 1/(mu R^2). At ss the hot, slow devices raise it and the high resistor lowers it, and at ff the cold, fast devices and the low resistor cancel in the same way. Temperature alone is not compensated. At tt the default current is 87.5 uA at -40 C and 116.3 uA at 105 C. So the two crossings move by -21% and +32%, and the DCO sees the corresponding tail currents there (about 3.2 and 5.3 mA).

Start-up with a ramp of both supplies from 0 V in 1 us, given as the time after the end of the ramp until ib_dco stays within 1% of its final value. These come from a second deck kept outside the project, in which ib_dco feeds the dco level itself and ib_buf feeds clkbuf, run with a 1 ns step. From the DC operating point with the supplies up the same deck starts with ib_dco at its final value at all five corners.

| Corner | After the ramp |
|---|---|
| tt, 1.8 V | 9 ns |
| ss, 1.71 V, 105 C | 11 ns |
| ff, 1.89 V, -40 C | 6 ns |
| ss, 1.71 V, -40 C | 21 ns, the core starts at 1.39 V on the ramp |
| ff, 1.71 V, 105 C | settled before the end of the ramp |

After 0.5 us with en low, ib_dco is back within 1% of its final value 105 ns after en rises at tt and 117 ns at ss, -40 C and 1.71 V. At slow-cold the pull-down takes pb to 0.22 V against 0.48 V running, ib_dco peaks near 300 uA for a few ns, and most of the time is the core's own loop returning pb through the 0.6 pF on it. A pull-down of a fifth of the strength and a sense device of twice the width each changed that time by less than 15 ns at slow-cold.

The dco bench measures the same start-up through the oscillator (startup_ns) and the start from the operating point (bias_start_op_ns). Its figures are in the DCO note.

Other figures at tt:

| Figure | Value |
|---|---|
| vdda current, en high, code 10 | 160.2 uA (0.29 mW), of which 149.5 uA is delivered to the two loads |
| vdda current, en low | 0.69 uA, outputs below 5 nA |
| Restart after en low for 0.5 us | back to the code's current |
| ib_dco against its output voltage (ss) | within 1% of its 0.9 V value up to 1.05 V, 2% up to 1.19 V, 5% up to 1.44 V |
| vbias with the dco_core reference | 0.98 V (tt), 1.01 V (ss), 0.96 V (ff) |

At code 11 the cell draws about 170 uA, or 0.31 mW, which is just over the 0.3 mW budget. The budget is met at the default code.

# Clock buffer

The clock buffer takes the tank's outputs through 34 fF MIM coupling capacitors into an NMOS CML pair on vdda. The pair gates are biased from the ib pin through 21 kOhm. The 50 uA from the bias cell flows through 3.4 kOhm of res_high_po into a diode-connected NMOS. The ib pin therefore sits 0.17 V above the diode, at 1.1 V, and serves as the input common mode. The tail mirrors the diode 40 times (about 1.8 mA), and the 490 ohm loads give about 0.95 V of swing a side. That swing is larger than the CML stage needs, because the first inverter needs it to switch with ss devices at -40 C (see clkbuf-slow-cold.md).

Each CML output is AC-coupled again into a first inverter on vddd, with a 100 fF capacitor to each of its two gates. The nfet gate is biased through 41 kOhm from vbn, which an nfet replica diode holds one threshold above vss, and the pfet gate from vbp, one threshold below vddd. Each replica carries 20 uA. Each device of the inverter is therefore just on at rest and is switched hard by the input swing, so the stage works where the two thresholds add up to more than the supply (see clkbuf-slow-cold.md). The stage moves the signal to the vddd domain without a level shifter. Path A continues through two inverters with fanouts of 2.5 and 2.8 to the spine driver (nfet 24 um, pfet 56 um) on clk_out. Path B has the same first inverter, then two small inverters that drive clk_div. The divider sees only path B, so the spine load does not reach its clock.

A duty-cycle correction loop holds clk_out near 50%. clk_out is averaged over 6 ns and compared with 0.48 vddd by a five-transistor OTA with lvt inputs, which integrates on 0.5 pF. The reference sits 2% below mid-rail because the loop nulls the mean of clk_out, and the mean sits about 2% above the duty cycle, since the spine driver rises slower than it falls. vc sets the current of a pfet replica of its own for path A (5 uA fixed and 0 to about 20 uA from an nfet on vc), and that replica biases the pfet gate of path A's first inverter. Path B has no correction, because the divider uses only rising edges. Without the loop the duty cycle ran from 49% to 65% over the corners in the first cut (see clkbuf-duty-cycle.md).

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | tank outputs, AC-coupled |
| ib | input | 50 uA from the bias cell, into a diode NMOS |
| clk_out | output | spine driver, for 0.5 pF plus a kit sky130_fd_sc_hd__clkbuf_16 |
| clk_div | output | CMOS tap for the divider clock |
| vdda | supply | CML stage |
| vddd | supply | inverters, spine driver and duty-cycle loop |
| vss | supply | ground |

## Results

All figures are from the schematic, simulated with a transient deck kept under build/ and not in the project. The deck contains the bias cell (en high, code 10) and the clock buffer. Each input is driven by a sine about vdda through 100 ohm, in antiphase, at about the tank swing that the div bench measures at that corner (0.6 V at tt, 0.55 V at ss, 0.5 V at ss and -40 C, 0.65 and 0.9 V at ff). clk_out carries 0.5 pF and the input of a kit sky130_fd_sc_hd__clkbuf_16, and clk_div carries 10 fF and a kit sky130_fd_sc_hd__inv_1. Both kit loads run from a separate supply so that their current is not counted. Every supply goes through 1 nH and 0.3 ohm. The run lasts 200 ns at 60 steps a cycle, and the figures are taken over the last 20 cycles.

At 3.2 GHz:

| Figure | tt | ss | ff |
|---|---|---|---|
| clk_out duty cycle | 50.1% | 49.8% | 50.1% |
| clk_div duty cycle | 47.4% | 47.0% | 47.6% |
| Delay, rising input zero crossing to rising clk_out | 195 ps | 223 ps | 161 ps |
| clk_out rise, fall (20 to 80%) | 71, 57 ps | 71, 63 ps | 65, 47 ps |
| clk_out low and high levels | 0.02, 1.70 V | 0.12, 1.52 V | -0.02, 1.86 V |
| vdda current (CML stage) | 1.86 mA | 1.81 mA | 1.91 mA |
| vddd current | 4.31 mA | 3.74 mA | 4.75 mA |

At the top frequency of each case plus 5% (the div bench's fmargin_ghz, rounded up), and at the crossings:

| Case | Frequency | clk_out duty cycle | clk_out low, high | clk_div duty cycle | vddd current |
|---|---|---|---|---|---|
| tt | 3.61 GHz | 50.0% | 0.06, 1.64 V | 47.5% | 4.59 mA |
| ss | 3.45 GHz | 49.6% | 0.17, 1.47 V | 47.0% | 3.83 mA |
| ff | 3.77 GHz | 50.3% | -0.01, 1.81 V | 48.1% | 5.38 mA |
| ss devices, -40 C, 1.71 V | 3.2 GHz | 49.9% | 0.08, 1.51 V | 44.9% | 3.60 mA |
| ss devices, -40 C, 1.71 V | 3.5 GHz | 50.9% | 0.17, 1.47 V | 44.9% | 3.67 mA |
| ff devices, 105 C, 1.71 V | 3.7 GHz | 49.8% | 0.09, 1.55 V | 50.1% | 4.61 mA |

No case dropped a pulse on clk_out or clk_div. The input capacitance was not measured again. The input pair and its coupling are those of the first cut (17.7 fF a side at tt), but the CML outputs now carry four coupling capacitors in place of two.

At tt and 3.2 GHz the CML stage takes 3.3 mW, within its 3.6 mW budget, and the CMOS part with the duty-cycle loop takes 7.8 mW, within its 8 mW budget. Most of it cannot be avoided, because 0.51 pF switched at 3.2 GHz and 1.8 V takes 5.3 mW. With the first cut's spine driver (32/72 um) and inv3a (10/25 um) the CMOS part took 8.7 mW. The driver is now 24/56 um and inv3a 8/20 um, which still gives 1.3 V of swing at ss and 3.45 GHz and at the slow and cold crossing at 3.5 GHz.

The div bench runs with this cell, at tt, ss and ff and at -40 C, are listed in the divider design note. We did not run the dco bench with this cell.

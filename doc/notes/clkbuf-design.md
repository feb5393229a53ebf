# Clock buffer

The clock buffer takes the tank's outputs through 34 fF MIM coupling capacitors into an NMOS CML pair on vdda. The pair gates are biased from the ib pin through 21 kOhm. The 50 uA from the bias cell flows through 3.4 kOhm of res_high_po into a diode-connected NMOS. The ib pin therefore sits 0.17 V above the diode, at 1.1 V, and serves as the input common mode. The tail mirrors the diode 40 times (about 1.8 mA), and the 490 ohm loads give about 0.95 V of swing a side. That swing is larger than the CML stage needs, because the first inverter needs it to switch with ss devices at -40 C (see clkbuf-slow-cold.md).

Each CML output is AC-coupled again (100 fF) into a self-biased inverter on vddd, which moves the signal to the vddd domain without a level shifter. Path A continues through three inverters with fanouts of 2.5 to 4 to the spine driver (nfet 32 um, pfet 72 um) on clk_out. Path B has the same first inverter, then two small inverters that drive clk_div. The divider sees only path B, so the spine load does not reach its clock.

A duty-cycle correction loop holds clk_out near 50%. clk_out is averaged over 6 ns and compared with a vddd/2 divider by a five-transistor OTA with lvt inputs, which integrates on 0.5 pF. A source follower buffers the integrator and moves the DC level of the path A input through 87 kOhm. The loop settles in about 100 ns. Path B has no correction, because the divider uses only rising edges. Without the loop the duty cycle ran from 49% to 65% over the corners (see clkbuf-duty-cycle.md).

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

All figures are from the schematic, simulated with transient decks that we kept outside the project. The deck contains the bias cell (en high, code 10) and the clock buffer. Each input is driven by a sine of 0.6 V amplitude about vdda through 100 ohm, in antiphase, with 0.9 V at ff as well. clk_out carries 0.5 pF and the input of a kit sky130_fd_sc_hd__clkbuf_16, and clk_div carries a kit sky130_fd_sc_hd__inv_1. Both kit loads run from a separate supply so that their current is not counted. Every supply goes through 1 nH and 0.3 ohm. The run lasts 150 ns at 200 steps a cycle, and the figures are taken over the last 20 cycles.

At 3.2 GHz:

| Figure | tt | ss | ff |
|---|---|---|---|
| clk_out duty cycle | 50.8% | 51.1% | 50.9% |
| clk_div duty cycle | 47.8% | 48.6% | 46.9% |
| Delay, rising input zero crossing to rising clk_out | 215 ps | 248 ps | 171 ps |
| clk_out rise, fall (20 to 80%) | 62, 48 ps | 72, 62 ps | 52, 36 ps |
| clk_out low and high levels | 0.00, 1.78 V | 0.04, 1.62 V | 0.00, 1.91 V |
| vdda current (CML stage) | 1.78 mA | 1.70 mA | 1.92 mA |
| vddd current | 4.62 mA | 4.11 mA | 5.01 mA |
| Input capacitance, a side | 17.7 fF | 18.6 fF | 16.6 fF |
| Input parallel resistance, a side | 49 kOhm | 43 kOhm | 53 kOhm |

The input capacitance is the quadrature part of the fundamental current drawn from the sine source. It contains 3 fF of estimated wire.

Duty cycle at clk_out over frequency:

| Corner | 2.8 GHz | 3.2 GHz | 3.8 GHz |
|---|---|---|---|
| tt, 0.6 V input | 50.8% | 50.8% | 50.9% |
| ss, 0.6 V input | 51.1% | 51.1% | 50.6% |
| ff, 0.9 V input | 50.8% | 50.8% | 50.7% |

At ss and 3.8 GHz clk_out still swings from 0.14 to 1.51 V. At every point the single cycles agree within 0.05%.

At the crossings we ran two cases. With ff devices at 105 C and 1.71 V the duty cycle is 51.4% at 3.8 GHz. With ss devices at -40 C and 1.71 V it is 51.0% at 3.2 GHz, but at 3.5 GHz the first inverter drops pulses, so the cell does not reach 3.8 GHz there.

At tt the CML stage takes 3.2 mW, within its 3.6 mW budget. The CMOS part takes 8.3 mW against a budget of 8 mW, so it is 4% over. Most of it cannot be avoided, because 0.51 pF switched at 3.2 GHz and 1.8 V takes 5.3 mW. A run of the previous version (360 ohm loads, 8.25 mW in all) with each inverter on its own supply gave 5.8 mW for the spine driver, 1.4 mW for inv3a, which drives it, and 1.0 mW for everything else. A smaller driver would save power, but it would lose swing at ss and 3.8 GHz.

We also ran the project's dco bench at tt (signoff sim, schematic) with this cell and the bias cell in place. It ran to the end and reported fmin 2.813 GHz, fmax 3.451 GHz and an amplitude of 0.596 V, figures that also depend on the dco_core version of that run. The div bench at tt with this cell counted with no errors (count_errors = 0, clk_div_missing = 0).

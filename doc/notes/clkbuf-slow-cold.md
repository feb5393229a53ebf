# clkbuf at ss, -40 C and 1.71 V

With ss devices at -40 C the nfet and pfet thresholds add up to about the 1.71 V supply. The first cut biased its first inverter at its own trip point through a feedback resistor, so both of its devices were barely on there. With 0.75 V of CML swing, x_a only reached 0.3 to 1.2 V and clk_out lost pulses at 3.2 GHz. Raising the CML loads from 360 to 490 ohm (0.95 V a side) moved the limit to 3.2 GHz, but the stage still dropped pulses at 3.5 GHz, where the DCO's top frequency plus 5% lies at that crossing.

An lvt nfet in the first inverter fixed 3.2 GHz, but it moved the trip point so far that the duty-cycle loop ran into the end of its range (55% at ss and 3.8 GHz, 61% with ff devices at 105 C). We dropped it.

## Fix

The first inverter of each path now has split gates. Each CML output reaches the nfet and the pfet gate through its own 100 fF capacitor, and each gate is biased through 41 kOhm from a replica diode that carries 20 uA. vbn sits one nfet threshold above vss and vbp one pfet threshold below vddd, so each device is just on at rest and the input swing turns it hard on or off. The stage no longer needs a trip point between the two thresholds, and the sum of the thresholds can exceed the supply.

The first attempt kept the 2/4.5 um inverter and a 10 uA replica. x_a then moved as a slow triangle from 0.03 to 1.32 V at 3.5 GHz, and clk_out stuck high. A 20 uA replica and a 3/9 um inverter give full swing on x_a and x_b.

The split bias moved the duty cycle of x by about 6% over every corner, and the resistor that the duty-cycle loop drove into the inverter input could no longer reach it at ss. The loop now sets the current of a separate pfet replica for path A (5 uA fixed plus 0 to about 20 uA from vc), so it moves the pfet gate bias by a few hundred mV at every corner. The OTA inputs were swapped to keep the feedback negative. Its tail went from 1.3 to 2.6 uA, because the integrator starts at a rail when the bench starts from its operating point and took over 300 ns to slew back.

## Results

Schematic. The first rows come from the transient deck of the clkbuf design note, at 60 steps a cycle over 200 ns, with the duty cycle taken over the last 20 cycles. The input is a sine about vdda through 100 ohm a side, 0.5 V at the crossing.

| Case | Frequency | clk_out duty cycle | clk_out low, high | clk_div duty cycle | Missing pulses |
|---|---|---|---|---|---|
| ss devices, -40 C, 1.71 V | 3.2 GHz | 49.9% | 0.08, 1.51 V | 44.9% | 0 |
| ss devices, -40 C, 1.71 V | 3.5 GHz | 50.9% | 0.17, 1.47 V | 44.9% | 0 |

The div bench at the same crossing (`signoff sim signoff/yelka.toml div --corner ss -j 1`, the case at -40 C), with the first spine driver and the dco_core then in the work tree, which swung 0.60 V a side at tt as that of commit f85595d does, found the DCO settling towards 3.333 GHz with 0.52 V a side, and counted N = 8, 31 and 32 with no wrong period on the DCO and through the clock buffer at 3.499 GHz, 1.05 times that. No clk_div cycle was missing. With the later dco_core of commit fa14347 the tank swings only 0.19 V a side there, and the case fails at start-up (see the divider design note). The clock buffer alone runs clean from the first cycle on a 0.19 V sine at 3.3 GHz at that crossing.

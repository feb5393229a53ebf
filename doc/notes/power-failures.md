# Power bench failures

## Sign of a device's drain current

The first split of the supply current by block took `@m...[id]` as the current into the named drain, so a PMOS with its source on the supply counted as minus its drain current. On a kit-style inverter (a PMOS of 1 um into 20 fF, 500 MHz) ngspice gave `id` = +19.6 uA both for the PMOS with its source on the supply and for the same PMOS written with drain and source swapped, while the supply delivered 19.6 uA in both cases. BSIM4 in ngspice reports `id` in the direction of conduction, from the higher of drain and source to the lower. Every MOSFET with one channel terminal on a supply now counts +id. That holds while the other terminal stays below the supply, which is true of every bias and logic node in the level. Resistor currents (`@r...[i]`) keep their sign from the first node to the second, as a separate check with res_high_po and plain resistors showed.

## Residual against the supplies

The sum of the blocks comes out 0.7 mW above the power that vdda and vddd deliver at tt (23.6 against 22.9 mW). Two parts of the supply current are outside the device currents: the charge currents of the device capacitances, which average out only over a strictly periodic cycle, and any reverse conduction while a node overshoots its supply (the spine driver's output into 0.5 pF and the package inductance is the likeliest). The bench prints the difference as `unassigned_mw` and takes `total_mw` from the supplies alone.

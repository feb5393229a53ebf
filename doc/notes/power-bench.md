# Power bench

The power bench runs the whole analog level (`pll_analog`: reference buffer, bias, DCO with both coils, clkbuf, divider, TDC and the level's decoupling) in lock at tt, and reports the power that vdda and vddd deliver. Every block is transistors, and the figures come from the schematic with estimated wire loads.

## Deck

- vdda and vddd come through 1 nH and 0.3 ohm each, into the level's own 100 pF and 50 pF of MIM.
- The band and the fractional fine code for 3.2 GHz come from the loop bench's `fit_dco`, imported from its file. The fine code steps through the logic's first-order sigma-delta sequence (`model/codes.py`) 0.5 ns after each reference edge at the source. p and s hold N = 32 (P = 16, S = 0), the bias is enabled at its default trim, and the TDC's dither inputs are low.
- The reference is a 100 MHz source with 50 ps edges through a kit buf_2 into the level's reference buffer. The divider's reset is released at 4 ns, once the tank swings.
- The logic's drivers (kit buffers and tie cells), the 0.5 pF spine with its kit clkbuf_16 and the q loads sit on a third supply of the bench. vdda and vddd therefore carry the level alone.
- The divider is not phase-locked to the reference. At tt its edge reaches the TDC 2.6 ns after the reference edge, so the TDC converts its end code on every cycle rather than the middle code of lock. One run outside signoff with the reference moved 2.629 ns later put the divider edge 5 ps ahead of the reference edge at the TDC, and gave 0.854 mW for the TDC against 0.858 mW and 22.888 mW in all against 22.890 mW, so the bench leaves the phase free.

## Measurement

`total_mw` is the mean power of the vdda and vddd sources over one reference cycle after two cycles of settling. Successive cycles agree within 0.05%. The power by block comes from the same run: `yelka/supply.py` walks the level's netlist down to the kit devices and sums, for each block, the currents of its MOSFETs and resistors with a terminal on a supply, times that supply's voltage. Capacitors draw no mean current over whole cycles and are left out. The difference between the supplies and the sum of the blocks is printed as `unassigned_mw`.

The logic's 2 mW will come from the flow. It is not in `total_mw`, and the bench says so in its output.

## Results

Figures from `signoff sim signoff/yelka.toml power --corner tt --out build/power`, schematic, tt.

| Block | Budget (mW) | Measured (mW) |
|---|---|---|
| DCO core with coils | 7 | 7.66 |
| Bias | 0.3 | 0.29 |
| clkbuf, CML stage (vdda) | 3.6 | 3.00 |
| clkbuf, CML-to-CMOS and spine driver (vddd) | 8 | 8.72 |
| Divider | 4 | 3.08 |
| TDC | 1 | 0.86 |
| Reference buffer (kit clkbuf_4) | | 0.01 |
| Unassigned | | -0.72 |
| vdda, vddd | | 10.83, 12.06 |
| Total, vdda and vddd (limit 50) | 24 without the logic | 22.89 |

The bench took 164 CPU seconds with the DCO fit, against the architecture's 3 minutes. The DCO is 0.66 mW over its budget and the CML-to-CMOS stage with the spine driver 0.72 mW over its own, and both are inside the total. The level runs at 3.2001 GHz in band 10 with fine code 27 to 28.

# Reference spur bench

The spur bench measures the reference spur of the DCO while its fine code steps at 100 MHz as in lock, with the TDC and its retiming flops running beside it on the same supplies. It has no divider. Everything in the deck is transistors, and the figures come from the schematic with estimated wire loads.

## Deck

- The DCO is the dco bench's fixture: dco_core, coil_tank and coil_rid through the dco level, the bias at its default trim, clkbuf with the 0.5 pF spine and a kit clkbuf_16 on clk_out and a kit inverter on clk_div. vdda and vddd each come through 1 nH and 0.3 ohm with the level's own MIM decoupling (100 pF and 50 pF).
- The band and the fractional fine code for 3.2 GHz come from the loop bench's `fit_dco`, imported from its file. That fit runs the same fixture at the same time step (50 steps a DCO cycle, trap), so the code it gives holds here.
- The fine code is the first-order sigma-delta of the logic (`model/codes.py`), held on a fraction rounded to eighths, so it repeats every 8 reference cycles. The fraction is kept between 1/8 and 7/8 so that one fine line always toggles. Each line reaches the bank through a kit buffer, and its edge comes 0.5 ns after the reference edge at the source, as a logic flop would place it.
- The reference is a 100 MHz source with 50 ps edges, through a kit buf_2 and the kit clkbuf_4 that stands for the PHY's reference buffer. The divider input of the TDC is a source of the same period with the divider's 0.6 ns pulse, through the same two kit cells and the same 20 fF of wire. Equal source times then put the two edges together at the TDC, as in lock, and the TDC reads e = -1 on every cycle. The dither inputs are tied low through a kit tie cell.
- Each q output carries 5 fF of wire and a kit inverter for the logic's input.

## Measurement

The window is the last 8 reference cycles (80 ns), after 25 ns of settling from the first reference edge. A code sequence that repeats every 80 ns puts every sideband on a 12.5 MHz grid around the carrier, so `yelka/spectrum.py` fits the differential tank voltage with the carrier, 16 lines either side on that grid, the second and third harmonics and a constant. The carrier frequency and a linear drift common to every line are found by the least residual. `ref_spur_dbc` is the larger of the lines at -100 and +100 MHz against the carrier.

A zero-order hold at 100 MHz has no component at 100 MHz itself, so the code sequence alone puts almost nothing on those lines. What they show is the kick of each code edge, the reference and TDC edges coupled through the supplies, and the fine bank's nonlinearity. The lines 12.5 to 87.5 MHz from the carrier are the sigma-delta's own fractional lines in an open loop, printed as `fractional_spur_dbc` for information. In the closed loop the dither and the loop's own error vary the sequence from cycle to cycle, which this bench does not simulate, and the specification has no row for these lines.

## Results

Figures from `signoff sim signoff/yelka.toml spur --corner CORNER --out build/spur`, schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, fitted fine code | 10, 27.83 | 3, 25.98 | 20, 8.07 |
| Fine sequence | 27 and 28, 7/8 at 28 | 25 and 26, 7/8 at 26 | 8 and 9, 1/8 at 9 |
| Carrier (GHz) | 3.2005 | 3.2005 | 3.2021 |
| Carrier drift in the window (MHz/us) | 8.2 | 9.1 | -0.3 |
| Lower, upper reference sideband (dBc) | -77.96, -80.26 | -79.94, -79.28 | -69.77, -74.97 |
| Largest fractional line (dBc) | -50.4 | -48.9 | -50.5 |
| TDC error e over the run | -1 | -1 | -1 |
| ref_spur_dbc (limit -40, design target -50) | -77.96 | -79.28 | -69.77 |
| CPU (s) | 231 | 206 | 277 |

The reference spur meets the specification's -40 dBc and the architecture's -50 dBc target at every corner, by at least 19 dB. The CPU time stays within the architecture's 5 minutes a corner, the loop bench's DCO fit included.

At ff the fitted code lies outside the span the fit measures (fine codes 20 to 44), so it is extrapolated, and the carrier comes out 2.1 MHz (0.07%) above 3.2 GHz. To bound the numerical part of the figures, the tt deck was run once outside signoff with the time step halved (100 steps a DCO cycle, the same tt models and cells, the fit left at 50 steps). The carrier moved to 3.2035 GHz, as trap's frequency shift shrinks, the reference sidebands fell to -87.8 and -81.9 dBc, and the largest fractional line stayed at -50.6 dBc. The bench's figure at 50 steps is therefore the larger one, by about 4 dB at tt.

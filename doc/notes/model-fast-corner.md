# Model bench at ff

## TDC thresholds outside the sweep

The model bench took its thresholds from the loop bench's `tdc_thresholds`, and at ff that function stopped the bench with "threshold 0 lies outside the sweep" after 223 s of CPU, so no model figure was printed. The dither step came from a second, shorter run of the tdc bench's deck.

The model bench first made one run of the tdc bench's deck, with its fine sweep at one point a step followed by its dither cycles, at a 10 ns period and the tdc bench's tolerances. At ff it gave these thresholds (ps), with every code between 6.9 and 14.2 ps wide against a mean step of 8.23 ps, and the model printed every figure:

```
-65.9 -57.8 -49.7 -42.1 -34.3 -26.1 -18.2 -4.0 4.0 11.3 18.2 26.1 34.3 42.0 49.6 57.5 65.7
```

That run took 196 s of CPU. The tdc bench then moved its sweep to a 5 ns period with KLU, and the same sweep at one point a step took 85 s but put thresholds 8 and 9 both at 4.0 ps. The model's TDC then has no code for e = +1, the lock detector never sees abs(e) <= 1 held, and every cold start at ff ended in CAL_FAIL. A sweep point a step is too coarse to place the middle thresholds, so the model bench now runs the tdc bench's own sweep as it stands, at two points a step.

## Divider delay spread

With the thresholds in place the bench stopped at the divider delay ("clk-to-div delay spreads over 3.49e-11 s"). The three div edges after reset at N = 8 came 371, 341 and 336 ps after their clock edges. Only the first count after reset is slow, and the loop in lock never sees it. The bench now measures the delay on the edges after the first, which must agree within a tenth of a clock period as before, and prints the first edge's delay as `div_delay_first_ps`.

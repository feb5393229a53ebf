# TDC thresholds on a coarse sweep

## What was seen

At tt the model's normalisation set G 19 to 35% above K_DESIGN / K, where the logic bench, with evenly spaced thresholds, finds it within 10% at every code but one. The loop then ran at 1.46 MHz where the linear design gives 1.10 MHz, and at 2.66 MHz with the reset gains.

## Cause

The model takes the 17 thresholds from the loop bench's `tdc_thresholds`, which sweeps the TDC deck at one point a step (9.5 ps at tt) with the loop's relaxed tolerances. At tt it returned these thresholds (ps):

```
-91.3 -81.3 -45.4 -45.4 -45.4 -35.3 -22.3 -22.3 1.9 22.3 22.3 45.4 45.4 45.4 45.4 81.3 91.5
```

Three or four thresholds share a sweep point, and the two codes next to zero error are 24 and 20 ps wide against a mean step of 11.4 ps. Around lock the model's TDC then has about half the mean gain, and normalisation, which works within a few steps of zero, reads K low and raises G to match.

## Fix

Not made. The thresholds near zero error need a sweep of at least two points a step, which would add about a CPU minute at each corner to a bench that already takes 269 s of its 300. The tdc bench's own sweep (2 points a step at its tighter tolerances) gives the thresholds that the model should see.

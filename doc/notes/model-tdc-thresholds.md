# TDC thresholds on a coarse sweep

## What was seen

At tt the model's normalisation set G 19 to 35% above K_DESIGN / K, where the logic bench, with evenly spaced thresholds, finds it within 10% at every code but one. The loop then ran at 1.46 MHz where the linear design gives 1.10 MHz, and at 2.66 MHz with the reset gains.

## Cause

The model takes the 17 thresholds from the loop bench's `tdc_thresholds`, which sweeps the TDC deck at one point a step (9.5 ps at tt) with the loop's relaxed tolerances. At tt it returned these thresholds (ps):

```
-91.3 -81.3 -45.4 -45.4 -45.4 -35.3 -22.3 -22.3 1.9 22.3 22.3 45.4 45.4 45.4 45.4 81.3 91.5
```

Three or four thresholds share a sweep point, and the two codes next to zero error are 24 and 20 ps wide against a mean step of 11.4 ps. Around lock the model's TDC then has about half the mean gain, and normalisation, which works within a few steps of zero, reads K low and raises G to match.

The same function at two points a step (97 s of CPU) still put four thresholds on one point and left gaps of 34 ps, so the bunching comes from the default tolerances with a 50 ps step limit, at which the arbiters decide late, and not from the sweep's pitch. The tdc bench's own run at tt, at reltol 1e-4 and trtol 1, gave a 9.86 ps mean step with 15.3 ps the largest, and thresholds spread over every code.

## Fix

Not made, because the threshold run belongs to the loop bench. The model needs the thresholds at the tdc bench's tolerances. One more sweep of that kind would cost about 100 s of CPU at each corner, so it fits only if the model bench drops a run of the same size.

With the TDC of the last runs (10.82 ps mean step at tt) normalisation in the model set G 12 to 17% low at tt and 2.5% high at ss. The last tt run printed a narrowest code of 0 ps and a widest of 38 ps, so the thresholds that the model receives still bunch.

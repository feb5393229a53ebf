# Phase-noise bench: kick spacing and kick phases

Two faults of the pn bench's own measurement were met while it was brought up at tt. Both are fixed in `benches/pn.py` and `yelka/noise.py`.

## Kicks three cycles apart

The first version placed a kick every 3 cycles and fitted each kick's response as a step plus one exponential decay shared by all kicks. The tail's mean response came out at -3.8e11 rad/C, and the phase noise at the four trim codes jumped by 15 dB between neighbours.

- Cause: the response to a kick is not one exponential in its first crossing. The crossing right after a kick takes the kick's immediate phase jump, and a kick at the tail node also rings the RID resonance, so the first two points of each window fitted badly. With only three crossings a window the fit traded steps against decays, and its shared ratio settled at 0.87 where the amplitude decays by about 0.71 a cycle.
- Check: four tail kicks 40 cycles apart, in their own pair of runs, settled at -1.27, -1.79, -1.72 and -2.19e11 rad/C (mean -1.74e11). The quasi-static frequency pushing of the four trim codes, -33 MHz/mA, gives -1.64e11 rad/C once the 10.1 ohm of coil_rid is allowed for.
- Fix: kicks 5 cycles apart, one decay ratio for each kind of kick, and the first crossing after a kick (and any crossing inside one) left out of the fit. The fitted ratios are now 0.70 to 0.72 for every kind and the rms residual is under 0.5 fs. The same run at 4 cycles gave the same means but failed at trim codes 0 and 1, where the decay is slower.

## Kick phases bunched at the other trim codes

With every trim code kicked at times planned from the default code's period, the kicks of trim code 3 covered only 0.39 to 0.86 of the cycle. The Fourier fit then extrapolated the pair's response over the rest of the cycle and gave -96 dBc/Hz for the pair alone.

- Cause: the carrier moves by up to 0.8% between trim codes (frequency pushing), and over 100 cycles of kicks that is most of a cycle.
- Fix: a short transient of each configuration, 3.5 ns from the same starting point, gives its own period before the kicked runs. The bench also fails when the kicks of any kind leave more than 2.5 kick spacings of the cycle unsampled.

# Bias start-up stuck at slow-cold

## Injector between pb and nb

The first start-up circuit pulled pb down and nb up through one NMOS from pb to nb. With ss devices at -40 C and 1.71 V the injector held pb and nb both near 0.6 V. At that level the PMOS pair is nearly off, and the sense device (a plain nfet with its gate on nb) never turned on to release the injector, so ib_dco settled at 5 uA instead of 80 uA.

An lvt sense device released the injector, but so early that the core then crawled to its operating point, and start-up took up to 1.2 us after the ramp.

## Injector into nb only

The second circuit lifted nb only, from vdda through an NMOS, and left pb to the core's own loop. With a ramp from 0 to 1.71 V in 1 us, ib_dco settled within 1% 54 to 105 ns after the end of the ramp at tt, ss and ff, but 161 ns after it at slow-cold. The dco bench holds the supplies for only 90 ns after the ramp, so its start-up run failed there.

A scratch run at slow-cold showed why. The injector's gate followed vdda through the weak pull-up, so it lifted nb to only about 0.65 V, and pb was discharged only by n_degen through its 14.6 kOhm at a few nA. pb therefore stayed within 0.4 V of vdda, the PMOS branches stayed off until 0.9 us into the ramp, and the current appeared only after the ramp had ended.

## Pull-down on pb

The injector is now an NMOS from pb to vss (st_pull) on the same gate. Pulling pb low turns every PMOS branch on at once, p_mir then lifts nb and the sense device lets go. At slow-cold the core now starts at 1.39 V on the ramp, and ib_dco is within 1% of its final value 21 ns after the end of the ramp (scratch deck with the dco level and clkbuf as loads). The dco bench's start-up at slow-cold is in the DCO note.

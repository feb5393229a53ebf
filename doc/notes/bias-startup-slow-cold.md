# Bias start-up stuck at slow-cold

The first start-up circuit pulled pb down and nb up through one NMOS from pb to nb. With ss devices at -40 C and 1.71 V the injector held pb and nb both near 0.6 V. At that level the PMOS pair is nearly off, and the sense device (a plain nfet with its gate on nb) never turned on to release the injector, so ib_dco settled at 5 uA instead of 80 uA.

An lvt sense device released the injector, but so early that the core then crawled to its operating point, and start-up took up to 1.2 us after the ramp.

The injector now lifts nb only, with its drain on vdda, and the sense device is a plain nfet again. The core's own loop pulls pb down once nb conducts. With a ramp from 0 to 1.71 V in 1 us, ib_dco now settles within 1% in 54 to 105 ns after the end of the ramp at tt, ss and ff, and in 161 ns at slow-cold.

# TDC design failures

## Slow stage load wired as a latch

The first slow stage had the gate and drain of its load PMOS swapped, so the load fought the stage's middle node instead of loading it. The thresholds came out 75 to 150 ps apart instead of about 11 ps. The load is now a plain gate load (nfet and pfet of 0.42 um, gates on the middle node) and the step is 10 ps at tt.

## Arbiter state loading the lines

With NAND latches on the taps, the delay of every line depended on which side had won at the arbiters upstream, because a NAND input that switches its output carries its Miller charge and one that does not switch does not. The spacing of the thresholds was about 18 ps in one half-line and 12 ps in the other, and the halves swapped when div moved from early to late. Each tap now drives a unit inverter, and the inverter pair feeds a NOR latch, so the line load is the same whatever the arbiter decides.

## Four-finger NMOS failing at ss

The clock driver first used an nfet of w=3.36 with nf=4. At ss ngspice stopped in the BSIM4 parameter check ("Pclm is not positive") for that bin. The clock and start drivers now use single-finger devices (w=3.36 and w=1.68), which pass at tt, ss and ff.

## Thresholds moved by the time step

At the default trtol of 7, or at trtol=1 with the default reltol, the arbiter decisions moved by 2 to 5 ps between neighbouring sweep points, and the sweep showed false bubbles and spacings from 7 to 13 ps at tt. A local sweep from 4 to 20 ps at 1 ps gave the same clean thresholds (9.5 and 19.5 ps) with reltol=1e-4, with trtol=0.25 and with chgtol=1e-16, so the error was numerical. The bench runs at reltol=1e-4 and trtol=1, which costs about twice the CPU time of the loose setting.

## Missing codes under mismatch

The first complete design used minimum inverters in the lines and arbiters (nfet 0.42 um, pfet 0.84 um). It met the step, missing-code and saturation figures at tt, ss and ff without mismatch, but the first mismatch sample at ff read 5 missing codes. Thresholds moved by up to 18 ps, and t1 fell below t0. The kit scales the threshold mismatch of nfet_01v8 by a geometry factor that is 4.1 at w=0.42 l=0.15, which gives about 56 mV (1 sigma) for a minimum device against 13 mV at w=1.68. The line inverters, the tap inverters and the NOR latches are now four times the unit (nfet 1.68 um, pfet 3.36 um), and the slow-stage load is scaled with them, so the step is unchanged.

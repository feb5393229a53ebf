# Ten transistor cycles: the DCO was still settling when the reference started

## What was seen

At tt the ten transistor cycles showed the predicted change of drift in t_ref - t_div once the code moved. At ss and ff they showed a third and a quarter of it (-0.88 and -0.56 ps a cycle against -2.70 and -2.46), so `locked` was 0 there although the settling run settled.

## Cause

The DCO keeps changing its frequency long after it starts, and the old run measured across that change.

- In the dco bench's fixture at ss with the DCO core of commit 407f1a0 (band 3, fine 26, one 150 ns run at the loop's time step) the amplitude is within 0.3% of its final value after 17 ns, but the frequency rises by 1.1 MHz (1.7 fine LSB) over the first 60 ns with a time constant of about 20 ns: 3.1995 GHz at 10 ns, 3.1998 at 20 ns, 3.2000 at 30 ns, 3.2002 at 60 ns and 3.2003 from 100 ns on. The tail gate (`vtg`, 1.8 pF behind 5.5 kOhm) and the bank bias (`vmid`, 5 pF on its divider, about 70 ns at ss) are moved by the start-up and recover slowly. With a larger start kick `vmid` fell by 9 mV and the frequency followed it at about 0.15 MHz a mV.
- In the whole loop deck at ss the frequency moved by 1.2 MHz between 5 and 15 ns and stayed within 0.15 MHz after that (pilot run of this bench).
- The old run put reference edge 0 at about 6 ns. The drift before the code moved came from cycles in which the DCO was still up to 1 MHz slow, and the drift over the last three cycles from a nearly settled DCO. The DCO's own settling therefore added a positive drift change of 1 to 2 ps a cycle, against the negative one that the code caused.
- The preset came from the fixture's windows between 11 and 48 ns, while the frequency was still rising, which is also why the whole-loop run found the DCO about 1.7 LSB fast at its preset.

A second, smaller error sat in the first cycle itself. When the reference starts, the refbuf and the TDC begin to draw current from vddd, and in the first run with the fixes below the reference reached the TDC 3 to 4 ps later in the cycle after edge 0 than in the following ones. That cycle was one of the two drift samples taken before the code moved.

## Fix

The bench now takes both the start time and the preset from a pilot run of the whole loop deck at the same time step, with the reference held low after one probe pulse:

- The pilot runs for 36 ns and records the tank. The tank counts as settled once every cycle's amplitude is within 0.3% of the mean of the last 32 cycles and every 16-cycle window's frequency is within 0.25 MHz of the last two windows.
- The DCO frequency over the settled part of the pilot, at the preset's integer code, gives the lock code through the fitted KDCO. The real run starts from that preset.
- Reference edge 0 is placed 7 TDC steps after the pilot's first divider edge past the settling time, moved by the phase that the real run's own line code adds up to by then.
- The filter runs from reference edge 3 on, and the drift before the code moves is taken over edges 1 to 3, so edge 0's cycle is left out.

The slow bias nodes are the DCO core's own, and the core has changed since (a tail gate filter of 6.4 MOhm and 5 pF at commit 4c082e6). The pilot measures whatever settling the core has, so the bench does not rest on these values. A start-up that leaves the bias nodes at their running values would shorten every transistor run that starts the oscillator.

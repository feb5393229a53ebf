# clkbuf at ss, -40 C and 1.71 V

With ss devices at -40 C the nfet and pfet thresholds add up to about the 1.71 V supply. The self-biased first inverter sits at its trip point, so both of its devices are barely on there. With 0.75 V of CML swing, x_a only reached 0.3 to 1.2 V and clk_out lost pulses at 3.2 GHz. This is a crossing, which the block targets do not cover, but the loop can meet it.

We tried an lvt nfet in the first inverter. It fixed 3.2 GHz at slow-cold, but it moved the trip point so far that the duty-cycle loop ran into the end of its range (55% at ss and 3.8 GHz, 61% with ff devices at 105 C). We dropped it.

Instead, the CML loads went from 360 to 490 ohm, which raises the swing to about 0.95 V a side at no cost in current. The first inverter now switches at slow-cold up to 3.2 GHz (duty cycle 51.0%), and the duty cycle at tt, ss and ff moved by at most 0.4%. At 3.5 GHz and above it still drops pulses at slow-cold. That is left open. A differential CML-to-CMOS stage, which needs no trip point between the thresholds, would be the next step.

# Lost pulses at ss and 3.8 GHz

With inv1 at 1.5/3 um, inv2 at 2/5 um and inv3 at 8/20 um, the chain did not settle to full swing at ss (1.71 V, 105 C) and 3.8 GHz. y_a and z_a swung only 0.2 to 1.5 V. The spine driver then dropped pulses, so the averaged clk_out wandered between 0.6 and 1.1 V and the duty-cycle loop could not settle.

We raised inv1 to 2/4.5 um, inv2a to 4/10 um and inv3a to 10/25 um (fanout 2 to 3 before the driver). We also trimmed the driver to 32/72 um to give back some of the power. clk_out now swings 0.15 to 1.50 V at ss and 3.8 GHz with a mean duty cycle of 50.2%. The net change on vddd at tt is under 0.1 mA.

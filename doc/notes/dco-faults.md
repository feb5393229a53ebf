# DCO faults found on the bench

**Bit 4 larger than the fifteen units below it.** The first band table at tt gave 45 to 50% overlap on every pair except band 15 to 16, which gave 32%. Each coarse bit was one switch with 8 n fingers, so the merged device of bit 4 shared its diffusions and carried less junction capacitance per unit than bit 0. The bias resistor of bit n was one resistor of 1/n the length, with less poly capacitance per unit. Both made a bit-4 unit switch in more capacitance than a bit-0 unit. We first gave the merged switch of a bit n times the junction areas of the unit switch and every unit its own bias resistors, and the pairs then spread only from 39.5 to 42.3% at tt. With ss devices, cap low, -40 C and 1.89 V the step from band 15 to 16 was still 18% larger than its neighbours, which set the least overlap at that crossing to 23% in a run with 25 ns of settling. The same run with bit 4 built from 16 separate unit switches gave equal steps (16.0, 15.9 and 16.4 MHz), so every bit now repeats the unit switch instance as well. We did not find which part of the device model makes a 512 um switch differ from 16 switches of 32 um.

**Slow settling after a coarse step.** A coarse step took more than 8 ns to settle within 0.5 MHz, which would have needed about 500 ns of band table. Three causes were found:
- The 0.9 pF gate of bit 4 was driven straight from the kit buf_2, with an edge of about 2 ns.
- The gate step kicks the switch nodes by about 0.3 V through the channel charge and overlap. Through 57 kOhm the nodes took 4 ns to return, and an off switch reads the node voltage as junction capacitance.
- The kicks of all units moved vmid, which had an 18 ns time constant.

Each bit now has a two-inverter driver on vdda in dco_core, the unit bias resistors are 29 kOhm, and vmid comes from a 20 kOhm divider with 5 pF. The bench now waits 3 to 4.5 ns after a coarse step, by the number of units switched, and 2 ns after a fine step. Dummy switches driven from the inverted code were tried against the kick. They overcompensated and took 7% off the top frequency, so they were left out.

**No start-up from a symmetric netlist.** With the supply ramp and no initial condition the tank stayed at its operating point, because a noiseless transient of a symmetric circuit has no differential signal to grow. The fixture now gives the two tank wires 10% different lengths (6 fF and 6.6 fF), which is well within what a drawn tank has.

**Loop gain at ss.** With a pair of 100 um the small-signal loop gain at ss with every bank on was 2.1, under the target of 2.5. The pair is now 240 um. The extra 0.16 pF a side replaced part of the fixed MIM, which also narrowed the spread of the top frequency over the corners from about 5.3% to 4%.

**Frequency windows of 1 ns.** The supply network (1 nH and 0.3 Ohm into 100 pF) rings at about 500 MHz after every code step and moves the frequency by about 0.2 MHz. Windows of 1 ns also held fewer than three rising edges at 2.6 GHz at ss, and the bench stopped. The windows are now 1.2 ns long.

**Overlap at ff and at the cold slow crossing.** The fine units use the smallest MIM (1 um square), whose edge term makes it vary by -25 to +31% over the cap corners, while the first coarse units were 4.7 um squares that vary by -15 to +17%. At cap low the fine span therefore shrank faster than the coarse step, and the least overlap was 34% at ff and 26% with ss devices, cap low, -40 C and 1.89 V. The coarse MIMs are now strips 1 um wide and 20.3 um long, with the same 47 fF, so their width term follows that of the fine MIMs. At band 0 this raised the overlap at ff from 38 to 46% in a short scratch run of the fixture, without moving tt.

**Slow fine steps and a fine span that followed the devices.** The first fine unit used a 6 um switch and took its division from the switch's own junction and overlap capacitance. Turning 64 units on kicked each unit node by about 1 V, and the frequency was still 2 MHz high 2 ns after the step, which read the even band pairs of the band table several points low. The switch capacitance also made the fine span follow the device corner, so the overlap with ss devices and cap low fell to 27%. The switch is now 2.5 um and a 1 um MIM from each unit node to vss does the dividing. A fine step now settles to 0.2 MHz in 3 ns, and at band 0 the overlap in short scratch runs was 41, 42 and 40% at tt, ss and ff.


# Duty cycle at clk_out

The first chain was open loop: an AC-coupled self-biased inverter, three inverters up to the spine driver, and weak cross-coupled inverters between the two paths. At 3.2 GHz it gave 37% at tt with the first driver sizes, and 49% to 65% over tt, ss and ff after the driver was resized. Two things set the duty cycle. A self-biased inverter with a large input swing settles where the mean of its output equals its input level, so its duty cycle is its trip point over vddd (about 46%). The spine driver also rises and falls at different rates into 0.5 pF, and the ratio between the two moves with the corner.

We added a duty-cycle correction loop. clk_out is averaged over 6 ns and compared with vddd/2 by a five-transistor OTA that integrates on 0.5 pF. Its output moves the DC level of in_a through 87 kOhm. The cross-coupled inverters were removed, because they fought the correction.

The first version drove the resistor straight from the integrator. The resistor's DC current needs a standing input error of about 20 mV, which left 52% at ss. A source follower now drives the resistor, so the integrator sees only a gate. What remains (about 0.9% high) comes from the OTA's finite gain and from the difference between the mean of clk_out and its mid-rail crossings. With body effect the follower needs about 0.6 V of gate-source voltage, so vc sits at 1.1 to 1.6 V, well away from the OTA's balanced output, and the averaged clk_out settles up to 30 mV from vddd/2.

We also tried an NMOS and PMOS pair that steers current into in_a in place of the follower. It keeps vc near the balanced output, but it needed 2 pF on the integrator for damping. The OTA then slewed at under 1 mV/ns, and the loop had not settled after 150 ns, so we kept the follower.

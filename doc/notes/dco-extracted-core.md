# DCO core on its extracted layout

Every bench that holds dco_core now simulates the drawn core. signoff/yelka.toml gives the cell its layout and
the netlist that `make layout` extracts with capacitance only, and the cw_ wire loads are gone from the
schematic. The coils, the bias cell and the clock buffer stay schematics.

## What the extraction moved

With the core as it was drawn for the wire loads, the extraction held 1.31, 1.43 and 1.20 pF across the tank
at tt, ss and ff with every bank off, against 1.08, 1.18 and 0.97 pF on the schematic (the dco_core_tank_cap
row of signoff/dco_core.toml). The tank bus, the MIM cells' own plate-to-plate capacitance and the pair's
crossing lines make up most of it (the note on the DCO core layout has the split). The dco bench on that core
(`signoff sim signoff/yelka.toml dco --corner tt`, tt at -40 C) put band 0 at 3.16 GHz against 3.49 GHz on
the schematic, so the whole table moved down by about 9.5%.

The source node moved too. The null of the tail's drain current fell from 6.29 to 5.08 GHz (same run), which
puts about 0.42 pF at the tail's source with the 2.32 nH coil, against 0.27 pF on the schematic. Most of the
difference is c_deg's bottom plates and the tail's source straps to the substrate.

## The final core's schematic against its extraction

The same dco bench on the final core's schematic, which carries no wire loads now that the layout replaces them
(`signoff sim signoff/yelka.toml dco --corner C --schematic --samples 0`, run Q in the README), against the
extracted core of the table below:

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| fmin_ghz | 3.076 | 2.857 | 2.838 | 2.659 | 3.306 | 3.050 |
| fmax_ghz | 3.965 | 3.456 | 3.807 | 3.333 | 4.124 | 3.574 |
| overlap_pct | 35.2 | 38.3 | 36.1 | 40.7 | 34.3 | 36.3 |
| rid_null_ghz | 7.87 | 6.32 | 7.75 | 6.26 | 8.00 | 6.40 |

The extraction lowers the top of the range by about 13% and the bottom by 6 to 8%, because the added tank
capacitance weighs most with every bank off. The schematic alone misses band_low at ff (3.306 GHz against at most
3.08) and the RID null at every corner: the core is sized for its drawn parasitics, so its schematic is not a
design point on its own. The null's shift from 7.87 to 6.32 GHz at tt puts (7.87 / 6.32)^2 = 1.55 times the
schematic's capacitance on the tail's source, 0.42 pF with the 1.51 nH coil. `doc/plots/tuning.png` draws both
tables at each corner.

## What we changed

| Part | Before | Now | Reason |
|---|---|---|---|
| c_fix | 15.8 x 15.8 um (0.50 pF) | 11.6 x 11.6 um (0.27 pF) | takes back the extracted tank capacitance, 1.151 and 0.982 pF at ss and ff |
| coil_rid | 2.32 nH, 8.36 ohm | 1.51 nH, 5.43 ohm | null at 6.3 GHz with 0.42 pF, same Q of 11 |
| r_ref | 0.69 x 6.39 um (3.53 kOhm) | 0.69 x 6.14 um (3.41 kOhm) | 40 x (coil DC + r_deg) |
| coarse driver, bit 0 | 0.6 and 1.2 um | 1.2 and 2.4 um | the extracted g0 line dipped 71 mV under vss at ff |

The div bench's margin run, which has no core, loads ib_dco with a copy of the core's mirror diode and source
resistor. That copy was written by hand and still held r_ref at l = 6.39 um after the change above; it is now
read from the core's schematic (yelka.dco.mirror_lines), and the tank-capacitance deck's stand-in for coil_rid
is held to the coil's winding resistance by a test.

The last row came from the device-voltage row at ff. With the smaller c_fix, dco_device_voltage read 1.961 V
against 1.95 on the pfet of bit 0's output inverter, whose line g0 the tank pulled 71 mV under vss at band 0.
The g0 line carries 50 fF of wiring against the 1 fF estimated, and the tank couples into it through the unit
switch's gate. Twice the driver gives 1.942 V (53 mV under vss), so the line's own capacitance, not the driver,
sets most of the dip at twice the carrier. The row is met with 8 mV to spare. The other bits hold their lines
within 1.91 V.

## Extraction with merged fingers

Magic extracts one transistor a finger, so the 48-finger pair halves and the 40-finger tail come out as 136
instances, and the whole core as 1089 against 519 on the schematic. The dco bench took 1027 CPU s at tt and
-40 C on that netlist, against 308 s on the schematic. layout/merge.py joins fingers of one model and size that
share gate, bulk and both channel nets into one instance with m set to their count and their mean junction
areas, which leaves 684. A pn bench frequency deck at tt on the two netlists gave the same frequency, tail
current and swing to six digits (3.22118 GHz, 3.21515 mA, 0.95966 V), in 5.9 CPU s against 20.2 s. The benches
now simulate build/layout/dco_core.merged.spice, which signoff matches with the schematic.

Six inner nets carry labels in the layout (tail, tail_src and vtg for the dco and pn benches, det and tmr for
the div bench's operating point, shut for the gate bench), so that the benches can reach them by name. The first clean-clone CI on the
extracted core stopped the div bench on a missing det and tmr, which only the schematic had named. The dco and pn benches find the pair and tail devices by their nets in the netlist under test, and sum
their operating-point figures, since ngspice gives id, gm, gds and cgg the same for a finger drawn either way
round. The pn bench reads the tail's current at a 0 V source before coil_rid, and picks its band from the
frequencies of bands 0 and 31, because the extracted table sits at other bands than the schematic's.

## Results on the extracted core

From `signoff sim signoff/yelka.toml dco --corner C --samples 0` and the same for pn, on the working tree
before the driver change (the dco bench at ff after it), extracted layout:

| Figure | tt | ss | ff | slow-cold | Limit |
|---|---|---|---|---|---|
| fmin_ghz | 2.857 | 2.659 | 3.050 | 2.670 | at most 3.08 |
| fmax_ghz | 3.456 | 3.333 | 3.574 | 3.365 | at least 3.22 |
| overlap_pct | 38.3 | 40.7 | 36.3 | 40.3 | at least 20 |
| fine_lsb_khz | 577 | 700 | 509 | 771 | |
| loop_gain | 3.27 | 2.36 | 4.40 | 2.91 | |
| rid_null_ghz | 6.32 | 6.26 | 6.40 | 6.24 | 6.2 to 6.4 at tt |
| device_v_max | 1.870 | 1.774 | 1.942 | 1.764 | at most 1.95 (project) |
| pn_1mhz_dbc | -118.45 | -119.26 | -116.93 | | at most -106 |
| rid_gain_db | 0.60 | 1.15 | 0.59 | | at least 4 (stretch) |

The band rows keep their margins (30 MHz at ff for the low end, 113 MHz at ss for the high end), and the
overlap is 36.3% or more everywhere, against 28.1 to 33.3% on the schematic. The
phase noise lost 0.75 dB at tt against the schematic with wire loads and gained 0.8 dB at ss. The dco bench
took 297, 273 and 290 CPU s at tt, ss and ff with nine to eleven other simulations on the eight cores.


The loop bench locks on the extracted core at every corner (`signoff sim signoff/yelka.toml loop --corner C`):
model_agreement 14.16, 12.51 and 12.59% at tt, ss and ff, settling runs of 261, 288 and 282 cycles that
settled after 1.97, 2.24 and 2.18 us, and ten transistor cycles with 32 DCO cycles each and a correction of
the right sign. It took 2598, 2655 and 4556 CPU s. At ff the pilot's and the transistor run's own operating
points fail gmin stepping and end by source stepping, 1022 and 1650 CPU s for runs that take about 200 and
700 s at the other corners.

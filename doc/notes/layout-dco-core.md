# DCO core layout

## Floorplan

The core is drawn by layout/dco_core.tcl with the kit's Magic generators and hand-placed wiring. It measures 193.6 x 738.3 um (0.143 mm2). The tank is symmetric about a vertical axis: every outp part lies left of it, every outn part right of it, and the switches sit on it. From the bottom up:

- c_mid (three 28.8 um MIMs in one generator array) under the fine bank, its top plates on the vmid bar.
- The fine bank, 64 rows at a 4.6 um pitch. A row holds the unit switch on the axis and, on each side, the unit MIM, the divider MIM and the 60 um bias resistor. The code line f runs on metal 1 to the left edge.
- The coarse drivers, with r_mid_hi and r_mid_lo to the right of the axis.
- The coarse bank, 31 rows at a 6.3 um pitch, bit 4 at the bottom next to its drivers. Each row repeats the unit switch, both unit MIMs (turned across the row) and both bias resistors. The five gate lines g0 to g4 run on metal 3 along the axis.
- c_fix, then the pair as a cross-quad of four 24-finger devices (pair_p at top left and bottom right) inside a substrate ring.
- The tail inside its own ring, with r_deg and the mirror reference to its left and the bypass logic to its right.
- c_deg (3 x 2 units), c_gate (3 x 1) and c_tmr (3 x 1) as generator arrays on the upper left, with the timer's sink, three 20 um long nfets in series, to their right above the bypass logic.

The 48-bar r_gate serpentine (400 um bars) stands to the right of both banks, with both of its ends at its top, next to the bypass logic.

| Layer | Use |
|---|---|
| li, metal 1 | devices, gate rows and ties, fine code lines |
| metal 2 | source and drain straps, unit nodes across the rows |
| metal 3 | MIM bottom plates, coarse gate lines, vmid buses at x = +-73.3 um, supply rails |
| metal 4 | MIM top plates, the tank straps along the fine bank, vbias, tmr, vdda and vss spines |
| metal 5 | tank buses from the top of the fine bank up (8 um over the coarse bank), vtg, vss return |

Every device keeps a tie within the latch-up distance. The unit switches and resistors keep their generator rings, a substrate ring runs around each bank, the pair and the tail have rings of their own, and the driver and bypass rows have tap strips under their rails. Each tie that a device terminal uses is joined to the vss pin in metal, since signoff refuses a terminal that reaches its net only through the substrate.

## Build and checks

`make layout` runs layout/make.sh, which draws the core, runs Magic's full DRC on the written GDS, extracts from the saved cells, compares with Netgen and merges the parallel fingers of the extraction for the benches (layout/merge.py, the note on the DCO core on its extracted layout). The schematic's trailing comments are dropped for Netgen, because it reads an "=" inside a comment as a property. `layout/make.sh gds` stops after the drawing, for the layout fault.

| Step | Result | Time |
|---|---|---|
| drawing | build/layout/dco_core.gds | 3 s |
| DRC, drc(full) on the GDS | 0 errors | 8 to 11 s |
| extraction | dco_core.spice (LVS), dco_core.pex.spice (C only, flat, port order of the schematic), 1080 devices and 1670 capacitors | 5 to 7 s |
| LVS, Netgen | 521 devices and 235 nets after parallel merging, no property errors | 1 s |
| merging | dco_core.merged.spice, 687 devices | under 1 s |

`signoff run signoff/dco_core.toml` passes drc (the kit's KLayout deck and Magic's rules), lvs (713 devices and 75 ports), pex, the row dco_core_tank_cap and the layout fault. Labels name the inner nets that the benches probe (tail, tail_src, vtg, det, tmr and shut) and the sink's sink1 and sink2.

## Extracted wiring

Total capacitance on each net in signoff's extracted netlist (build/signoff/dco_core/netlists/dco_core.spice) of the core as first drawn, with c_fix at 15.8 um, against the schematic's wire-load estimates of that time:

| Net | cw_ estimate (fF) | Extracted (fF) |
|---|---|---|
| outp, outn | 48 | 399, 401 |
| tail | 6 | 126 |
| tail_src | 4 | 520 |
| xp4, xn4 | 32 | 285, 272 |
| g4 | 16 | 91 |
| g0 | 1 | 50 |
| fp0, fn0 | 0.5 | 3.8, 3.7 |
| f0 | 6 | 7.5 |

Two parts of this are not wiring. Magic extracts a capacitor between the plates of every bare MIM cell, beside the device itself: 3.6 fF on a 1 x 20.3 um coarse unit, 0.14 fF on a 1 um fine unit and 73 fF on a 28.8 um square (an isolated cell of each, extracted alone). It makes up most of the 175 fF between outp and the coarse unit nodes and of the 445 fF between tail_src and src. Each MIM's bottom plate also carries its own capacitance to the substrate, 3.5 fF on a coarse unit and 0.5 fF on a fine one.

Of the rest on outp, 62 fF go to vss (the metal 5 bus and the top plates), 62 fF to outn (the cross-quad's crossing lines and c_fix's edges), 49 fF to tail (the pair's finger columns and straps) and 35 fF to the fine unit nodes. A metal 5 bus over the fine bank had put 43 fF on the fine unit nodes and 26 fF more on vss, so the fine bank keeps its tank straps on metal 4, 2 um wide between the rows.

The one row of signoff/dco_core.toml, dco_core_tank_cap, reads the capacitance across outp and outn at 3.2 GHz with every bank off and the tail fed 80 uA (trim code 0). `signoff sim signoff/dco_core.toml op --corner tt,ss,ff` gave 1.31, 1.43 and 1.20 pF on the core as first drawn and, with `--schematic`, 1.08, 1.18 and 0.97 pF on the schematic with its wire loads. The schematic's band top at ss was 3.307 GHz, so 3.22 GHz leaves the core about 1.24 pF, which the row holds. With c_fix at 11.6 um, `signoff run signoff/dco_core.toml` reads 1.151 pF at ss and 0.982 pF at ff.

## Problems met on the way

- Poly resistors drawn without their generator ring extract as no device, because the cell then holds no well for the body terminal. We keep the ring.
- A resistor extracts as nothing when the GDS was written earlier in the same Magic session. The build writes the cells and the GDS, and a separate session extracts from the cells.
- Metal 4 painted over a MIM's top contact is flagged as a partial overlap between cells. Every wire to a generator's contact only touches its edge.
- The MIM generator draws its bottom-plate via 3 strip even with bconnect 0. A metal 4 strap across the turned coarse units shorted outp to every unit node. The coarse top plates now go up to metal 5 through a via 4 beside the contact's end.
- Tcl's integer division halved w = 5 to 2, which put the pair's straps off their contacts. The script divides by 2.0.

# Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project. The fault check then reruns one row or check on that copy, which must fail there and pass on the clean project. None of them changes the product. The first three sit in signoff/yelka.toml, the layout fault in signoff/dco_core.toml.

| Fault | Patch | Row it must fail | What it does |
|---|---|---|---|
| logic_dither_sign | `logic_dither_sign.patch` | logic_bench | adds the TDC dither word to the error where the logic must subtract it |
| dco_gate_filter | `dco_gate_filter.patch` | phase_noise | places the via stack to vtg on the fourth bar of the tail gate resistor's serpentine instead of the last, in the layout and in the schematic alike (its build is `make layout`, since the benches simulate the extraction), so the bias noise filter is four 400 kOhm bars and its pole moves from 1.7 kHz to about 20 kHz |
| divider_load_bit | `divider_load_bit.patch` | divider_top_cold (ss, -40 C) | loads program counter bit 2 from code line p1 in place of p2 |
| layout_coarse_via | `layout_coarse_via.patch` | lvs of dco_core | leaves out, in layout/dco_core.tcl, the via 2 that joins each coarse switch's metal 2 strip to its MIM's bottom plate, so every coarse unit capacitor has an open bottom plate; its build draws the GDS alone (`layout/make.sh gds`), so that signoff's own LVS judges it |

## Runs on the patched copies

We applied each circuit patch to an archive of commit 9940d20 and ran one bench at the row's corner, on the schematic.

- dco_gate_filter on the extracted core, `signoff sim signoff/yelka.toml pn --corner ff` on a clone of a commit of this change (made in the stop before the one that committed it; that commit did not land) with the patch applied and `make layout` run (DRC 0, LVS match), with yelka/dco.py of a later working tree of this change: pn_1mhz_dbc -98.27 against the limit of -106 dBc/Hz, where the clean extracted core reads -116.93. The tail term alone is -98.29.
- dco_gate_filter as it was before the core was simulated from its layout (the first bar joined to vtg in the schematic alone; on the extracted core signoff refused the patched schematic as no longer matching the layout), `signoff sim signoff/yelka.toml pn --corner ff` on a clone of commit 8391d98 with the patch applied: pn_1mhz_dbc -89.24 against the limit of -106 dBc/Hz, where the clean core reads -116.58 (the note on the DCO core retuned before layout). The tail term alone is -89.24.
- dco_gate_filter, before the core's retune, when the patch drew the single 6.4 MOhm resistor 64 um long and the model's jitter row caught it, `signoff sim signoff/yelka.toml model --corner ss`: jitter_ps 4.10 to 4.41 (N = 31 and 32) against the limit of 2 ps, where the clean model gave 0.84 to 0.86 ps. The model also found no bandwidth from its tones there. The same run on a patched archive of commit fa4f39b, with the model bench that takes its TDC thresholds from the tdc bench's sweep, gave 3.41 to 3.56 ps, a bandwidth of 1.77 MHz and a slowest cold start of 30 us. The model bench takes the DCO noise from the pn bench's runs at the corner, so the fault reaches the model through the measured slow tail noise.
- divider_load_bit, `signoff sim signoff/yelka.toml div --corner ss`: count_errors 4 at ss and 4 at ss, -40 C (2 at the top frequency and 2 at 1.05 times it). The clean bench at commit 9940d20 gave 0 at both.
- divider_load_bit on the extracted core, in the clean-clone CI of commit f5a157b (`signoff run`'s faults check): caught by divider_top_cold with count_errors 4 at ss and -40 C, where the clean bench reads 0; the same CI's faults check caught dco_gate_filter with pn_1mhz_dbc -98.27 at ff.

The divider fault leaves N = 31 and 32 intact because P = 15 and P = 16 have equal bits p1 and p2. Only N = 8, the band search's count, loads a different value, so the div bench's N = 8 step is the one that can catch it.

`signoff run signoff/dco_core.toml` on the working tree with the layout fault: "caught by lvs:dco_core: nfet_01v8_lvt: 98 in the layout, 72 in the schematic (parallel ones as one); res_high_po: 195 in the layout, 143 in the schematic (parallel ones as one); 295 nets in the layout". The 62 extra nets are the open bottom plates, one for each coarse unit MIM.

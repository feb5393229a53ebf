# Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project. The fault check then reruns one row on that copy, which must fail there and pass on the clean project. None of them changes the product.

| Fault | Patch | Row it must fail | What it does |
|---|---|---|---|
| logic_dither_sign | `logic_dither_sign.patch` | logic_bench | adds the TDC dither word to the error where the logic must subtract it |
| dco_gate_filter | `dco_gate_filter.patch` | phase_noise | joins the first bar of the tail gate resistor to vtg instead of the next bar, so the bias noise filter is one 400 kOhm bar and its pole moves from 1.7 kHz to about 80 kHz |
| divider_load_bit | `divider_load_bit.patch` | divider_top_cold (ss, -40 C) | loads program counter bit 2 from code line p1 in place of p2 |

## Runs on the patched copies

We applied each circuit patch to an archive of commit 9940d20 and ran one bench at the row's corner, on the schematic.

- dco_gate_filter, `signoff sim signoff/yelka.toml pn --corner ff` on a clone of commit 8391d98 with the patch applied: pn_1mhz_dbc -89.24 against the limit of -106 dBc/Hz, where the clean core reads -116.58 (the note on the DCO core retuned before layout). The tail term alone is -89.24.
- dco_gate_filter, before the core's retune, when the patch drew the single 6.4 MOhm resistor 64 um long and the model's jitter row caught it, `signoff sim signoff/yelka.toml model --corner ss`: jitter_ps 4.10 to 4.41 (N = 31 and 32) against the limit of 2 ps, where the clean model gave 0.84 to 0.86 ps. The model also found no bandwidth from its tones there. The same run on a patched archive of commit fa4f39b, with the model bench that takes its TDC thresholds from the tdc bench's sweep, gave 3.41 to 3.56 ps, a bandwidth of 1.77 MHz and a slowest cold start of 30 us. The model bench takes the DCO noise from the pn bench's runs at the corner, so the fault reaches the model through the measured slow tail noise.
- divider_load_bit, `signoff sim signoff/yelka.toml div --corner ss`: count_errors 4 at ss and 4 at ss, -40 C (2 at the top frequency and 2 at 1.05 times it). The clean bench at commit 9940d20 gave 0 at both.

The divider fault leaves N = 31 and 32 intact because P = 15 and P = 16 have equal bits p1 and p2. Only N = 8, the band search's count, loads a different value, so the div bench's N = 8 step is the one that can catch it.

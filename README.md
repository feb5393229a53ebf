# YELKA

YELKA is an all-digital PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by N = 31 or 32 to clock
the command and strobe timing of an LPDDR-class DRAM PHY at 3.1 and 3.2 GHz. Its LC DCO has an NMOS tail with
resonant-inductive degeneration (RID): a source coil resonates with the tail's gate-source capacitance at twice
the carrier, so tail noise stays out of the phase noise. A vernier TDC measures the reference-to-divider time,
and a PI filter in the logic turns that error into the DCO's fine code through a first-order sigma-delta.

```
ref ──► refbuf ─┬─────────────────────────────► tdc ──q[16:0]──► pll_ctrl (SV, clocked by ref)
                │                                ▲ div            │ coarse[4:0] fine[63:0] p s trim
                │                                │                ▼
                │   bias ──► dco_core + coil_tank + coil_rid ──► clkbuf ──► clk_out (PHY spine)
                │                                                  └──► divider ──► div ──► pll_ctrl
```

## Results

Every figure below comes from the transistor schematics with estimated wire loads (no layout is drawn yet), in
one run of `signoff run signoff/yelka.toml` on a clean clone of commit 482d5d7, the run that `.ci/run` makes. The
loop figures come from the loop bench's two runs, named in the table. Limits are the specification's.

| Figure | Bench and run | tt | ss | ff | Limit | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, band 31 with every fine line on (GHz) | dco | 2.813 | 2.607 | 3.015 | at most 3.08 | met |
| Highest frequency, band 0 fine 0 (GHz) | dco | 3.443 | 3.295 | 3.597 | at least 3.22 | met |
| Least overlap of adjacent bands (%) | dco, all 31 pairs | 35.9 | 38.3 | 33.1 | at least 20 | met |
| Fine LSB, largest band mean (kHz) | dco | 628 | 682 | 575 | 650 (architecture) | over at ss |
| Amplitude, a side, band 0 (V) | dco | 0.61 | 0.56 | 0.64 | 0.9 at ff (architecture) | met |
| Peak voltage across any two terminals (V) | dco, bands 0 and 31 | 2.44 | 2.30 | 2.55 | 1.95 (architecture) | not met, drain-bulk of the pair |
| Wrong divider periods, N = 8, 31 and 32 at the top frequency | div | 0 | 0 | 0 | 0 | met |
| Wrong periods at 1.05 times the top frequency | div, kit-buffered clock | 0 | 0 | 0 | 0 (architecture) | met |
| Divider delay, clk to div (ps) | div | 446 | 569 | 354 | | |
| TDC step, mean of 16 (ps) | tdc | 9.60 | 12.70 | 7.74 | at most 18 | met |
| TDC step, largest (ps) | tdc | 12.53 | 15.21 | 8.20 | | |
| Middle threshold from zero error (ps) | tdc | 1.25 | 1.90 | 1.04 | half a step (architecture) | met at the corners; not in mismatch samples (up to 18.7) |
| Missing codes over +-8 steps | tdc | 0 | 0 | 0 | 0 | met |
| Missing codes with mismatch, 10 samples each | tdc samples | 0 | | 0 | 0 | met |
| Inputs beyond the range that miss the end code | tdc, a whole period each way and a missing edge | 0 | 0 | 0 | 0 | met |
| Locked: settling run settles and ten transistor cycles hold N and correct | loop | 1 | 0 | 0 | at least 1 (tt); at every corner | met at tt; not at ss and ff |
| Settling run, behavioural DCO and divider around the transistor TDC and the RTL, settled after (us) | loop, settling run | 0.06 from e = 3 | 0.20 from e = 9 | 0.13 from e = 1 | | settles at every corner |
| Ten transistor cycles: every cycle holds exactly 32 DCO cycles | loop, transistor run | yes | yes | yes | | met |
| Ten transistor cycles: drift change of t_ref - t_div after the code moves, measured against predicted (ps a cycle) | loop, transistor run | -3.31 / -2.64 | -0.88 / -2.70 | -0.56 / -2.46 | at least half the prediction, same sign | met at tt only |
| MOSFETs in the whole transistor loop | loop | 1562 | | | | |
| Loop gains designed for 1.1 MHz, four cycles of latency (Kp, Ki) | loop, model | 0.127, 0.00117 | 0.102, 0.00095 | 0.158, 0.00146 | | peaking 1.25 dB (model) |

Phase noise, reference spur, power, jitter, bandwidth, peaking and lock time are not measured yet: their benches
and the model bench are not built, and `signoff/pending` lists them with every other open item. The whole
transistor loop was run once at tt with `make loop` and did not settle in the 44 cycles it ran before a time-out
(`doc/runs/loop-full-tt.md`). The tuning curves of all three corners are in `doc/plots/tuning.png`, made by
`python3 -m yelka.plots tuning` from the dco bench's band tables.

## Blocks

Every leaf block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the
device. The levels in `levels/` (`dco`, `pll_analog`, `pll_top`) only connect blocks. The logic is in `rtl/`.

| Block | File | Design | MOSFETs |
|---|---|---|---|
| DCO core | `cells/dco_core.spice` | NMOS cross-coupled pair, 120/0.3 um tail mirrored 40 times from ib_dco, 5-bit coarse bank of unit MIM cells, 64-unit thermometer fine bank | 119 |
| Tank coil | `cells/coil_tank.spice` | pi model, 2 nH differential with centre tap, Q = 11 at 25 C | none |
| RID coil | `cells/coil_rid.spice` | pi model, 3.24 nH and 10.1 ohm, resonates with the tail's Cgs + Csb at 6.3 GHz | none |
| Bias | `cells/bias.spice` | beta multiplier on res_high_po with start-up, ib_dco 100 uA with a 2-bit trim, ib_buf 50 uA | 30 |
| Clock buffer | `cells/clkbuf.spice` | AC-coupled CML stage, CML-to-CMOS with duty-cycle correction, spine driver, divider tap | 25 |
| Divider | `cells/divider.spice` | TSPC 2/3 prescaler, 5-bit program and 3-bit swallow counters, N = 2P + S | 393 |
| TDC | `cells/tdc.spice` | edge capture, two 8-stage vernier half-lines, 17 NOR-latch arbiters, retiming on the falling reference edge | 665 |
| Logic | `rtl/pll_ctrl.sv` | TDC error e = 2q - 17, PI filter with G inside the increments, first-order sigma-delta, thermometer decoder, Gray counter on div, APB3 registers | synthesised |

The design notes in `doc/notes/` give each block's sizing, its results and the failures met on the way. The
registers are in `doc/registers.md` and the review findings, with the test that covers each, in
`doc/design_review.rst`. The loop model is in `model/` and the measurements that the benches use, with their
tests, in `yelka/`.

## Using it

```
make loop CORNER=tt    # the whole transistor loop from preset codes, outside CI
make test              # pytest, then signoff run on each configuration in signoff/
```

Both install the Python packages they need (`requirements.txt`). `make dco`, `make div` and `make tdc` run one
block bench at `CORNER=tt|ss|ff`, and `make loop-ci` runs the two loop runs that CI uses. `make budget`,
`make cocotb`, `make layout` and `make datasheet` are not built yet and fail with that message.

The project needs these tools on the machine: ngspice 45 (with XSPICE and the Icarus d_cosim bridge), Icarus
Verilog, Yosys, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest and matplotlib, and
`signoff`, the sign-off command. `signoff run signoff/yelka.toml` judges every row of the specification at the
typical, slow and fast corners; its last line is the verdict, and only SIGNOFF PASS is signed off. Until then
the open items stand in `signoff/pending`, which CI prints.

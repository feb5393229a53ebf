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

RESULTS_TABLE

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

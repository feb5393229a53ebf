# YELKA

YELKA is an all-digital PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by N = 31 or 32 to clock
the command and strobe timing of an LPDDR-class DRAM PHY at 3.1 and 3.2 GHz. Its LC DCO has an NMOS tail with
resonant-inductive degeneration (RID): a source coil resonates with the tail's gate-source capacitance at twice
the carrier, so tail noise stays out of the phase noise. A vernier TDC with a subtractive dither measures the
reference-to-divider time, and the logic calibrates the loop from cold start (band search, pull-in, gain
normalisation) and then tracks with a PI filter that drives the DCO's fine code through a first-order sigma-delta.

```
ref ──► refbuf ─┬─────────────────────────────► tdc ──q[16:0]──► pll_ctrl (SV, clocked by ref)
                │                    d[2:0] ──►  ▲ div            │ coarse[4:0] fine[63:0] p s trim
                │                                │                │ dither[2:0] div_rst_n
                │                                │                ▼
                │   bias ──► dco_core + coil_tank + coil_rid ──► clkbuf ──► clk_out (PHY spine)
                │                                                  └──► divider ──► div ──► pll_ctrl
```

## Results

The rows below are every row of the specification and every row of the project's own configuration, at tt, ss
and ff. They come from one bench at a time, each run with `signoff sim signoff/yelka.toml BENCH
--corner C` on the commit that its run names, or from the clean-clone CI of run V, so they are not one
`signoff run`. The DCO core's figures come from
its extracted layout (runs G, K, M, N and O), the other transistor figures from the schematics with estimated wire loads,
the model figures from the edge-by-edge model
around the RTL with blocks measured at the same corner, and the noise figures are estimates. Limits are the
specification's unless the row is marked as the project's.

| Row | Figure | tt | ss | ff | Limit | Run | Source | Status |
|---|---|---|---|---|---|---|---|---|
| band_low | dco.fmin_ghz | 2.857 | 2.659 | 3.050 | at most 3.08 | K | extracted core | met |
| band_high | dco.fmax_ghz | 3.456 | 3.333 | 3.574 | at least 3.22 | K | extracted core | met |
| band_overlap | dco.overlap_pct | 38.3 | 40.7 | 36.4 | at least 20 | K | extracted core | met |
| dco_startup, dco_startup_slow_cold (project) | dco.startup_ns | 0 | 0 (slow-cold 25) | 0 | at most 500 | K | extracted core | met |
| bias_start_op, bias_start_op_slow_cold (project) | dco.bias_start_op_ns | 0 | 0 (slow-cold 0) | 0 | at most 500 | K | extracted core | met |
| dco_gate_error, dco_gate_error_hot (project) | gate.error_mv | 1.14 | 0.81 | 1.38 (105 C: 1.17) | at most 3 | G | extracted core | met |
| dco_device_voltage (project) | dco.device_v_max | 1.856 | 1.767 | 1.942 | at most 1.95 | K | extracted core | met |
| rid_null (project, tt) | dco.rid_null_ghz | 6.32 | 6.26 | 6.40 | 6.2 to 6.4 at tt | K | extracted core | met |
| divider_top | div.count_errors | 0 | 0 | 0 | 0 | P | extracted core | met |
| divider_top_cold (project, ss at -40 C) | div.count_errors | | 0 | | 0 | P | extracted core | met |
| phase_noise | pn.pn_1mhz_dbc | -118.45 | -119.26 | -116.93 | at most -106 | M | extracted core, estimate | met |
| rid_gain (stretch) | pn.rid_gain_db | 0.60 | 1.15 | 0.59 | at least 4 | M | extracted core, estimate | not met, gates nothing |
| tdc_step | tdc.step_ps | 9.614 | 12.383 | 7.495 | at most 18 | I | schematic | met |
| tdc_missing | tdc.missing_codes | 0 | 0 | 0 | 0 | I | schematic | met |
| tdc_missing_mismatch | tdc.missing_codes, 10 samples | 0 | | 0 | 0 | I | schematic | met |
| tdc_saturation | tdc.saturation_errors | 0 | 0 | 0 | 0 | I | schematic | met |
| tdc_dither (project) | tdc.dither_ratio | 0.970 | 1.016 | 0.961 | 0.9 to 1.1 | I | schematic | met |
| tdc_dither_mismatch (project) | tdc.dither_ratio, 10 samples | 0.914 to 1.048 | | 0.907 to 1.038 | 0.9 to 1.1 | I | schematic | met |
| jitter | model.jitter_ps, N = 31 and 32 | 0.70, 0.72 | 0.90, 0.92 | 0.55, 0.59 | at most 2 at ss | V | model, estimate | met |
| bandwidth | model.bw_mhz, N = 31 and 32, the tones' own reading | 1.21, 1.18 | 1.10, 1.21 | 1.21, 1.16 | 0.8 to 1.5 | V | model | met |
| peaking | model.peaking_db, N = 31 and 32, the tones' own reading | 0.89, 0.83 | 0.86, 1.14 | 0.91, 0.89 | at most 1.5 | V | model | met |
| lock_time | model.lock_us, slowest cold start | 18.48 | 16.56 | 18.18 | at most 20 | V | model | met |
| lock_after_gate (project) | model.gate_lock_drops, N = 31 and 32 summed | 0 | 0 | 0 | 0 | V | model, plant moving with the tail gate | met |
| ref_spur | spur.ref_spur_dbc | -75.64 | -72.83 | -73.70 | at most -40 | N (tt), E | extracted core (tt), schematic | met |
| power | power.total_mw | 20.46 | | | at most 50 at tt | N | extracted core | met |
| lock_typical, lock | loop.locked | 1 | 1 | 1 | at least 1 | V | extracted core, schematics and RTL | met |
| model_agreement | loop.model_error_pct | 11.03 | 11.73 | 12.30 | at most 20 | V | model against extracted core and schematics | met |
| logic_bench | logic.failures | 0 | | | 0 | V | RTL around the model | met |
| logic_reset | logic.reset_unknowns | 0 | | | 0 | V | RTL | met |
| flow_routing | flow.route_violations | 0 | | | 0 | V | routed flow | met |
| flow_setup | flow.setup_slack_ns, worst of ss and ff | -7.03 (ss -7.03, ff 1.467) | | | at least 0 | V | routed flow | not met, pending |
| flow_hold | flow.hold_slack_ns, worst of ss and ff | 0.077 (ss 0.337, ff 0.077) | | | at least 0 | V | routed flow | met |

The runs:

- M: dco and pn benches on the extracted core, one corner at a time (`--corner tt`, `ss`, `ff` with `--samples
  0`; the dco run at ss also runs slow-cold, ss devices at -40 C and 1.71 V), run while commit ec3ff9b was
  built: at tt and ss before bit 0's coarse driver was doubled, a state that no commit holds, and for the dco
  bench at ff on the core of commit ec3ff9b.
- G: gate bench on the extracted core, `signoff sim signoff/yelka.toml gate --corner tt`, `ss` and `ff` (the ff run
  also at 105 C) at commit 79618cf. The bias is enabled from the DC operating point with the tank held at vdda,
  and the start-up bypass opened 16.5, 16.9 and 16.2 us after the enable (12.7 us at ff and 105 C).
- K: dco bench on the extracted core, `signoff sim signoff/yelka.toml dco --corner tt`, `ss` and `ff` at commit
  79618cf (the ss run also runs slow-cold).
- H: dco and pn benches on the schematic with the wire loads in dco_core, at commit 9ee6cc8.
- Q: dco bench on the final core's schematic, without wire loads (`signoff sim signoff/yelka.toml dco --corner C
  --schematic --samples 0` at tt, ss and ff), on the core and benches of commit f5a157b, whose plot and README
  edits came after the run.
- I: tdc bench with its wire loads at reltol 1e-4, thresholds from the arbiters' tap skews: `--corner tt`, `ss`
  and `ff` with `--samples 0` and `--corner ff --samples 10` on commit 19e8559, `--corner tt --samples 10` on
  commit cf5cc3a.
- N: spur and power benches at tt on the extracted core, run while commit ec3ff9b, which drew the core, was built.
- E: spur bench at ss and ff at commit f447a16, before the DCO's retune and the wire loads.
- O: loop bench on the extracted core, `signoff sim signoff/yelka.toml loop --corner tt`, `ss` and `ff`, run while
  commit ec3ff9b was built: at tt before bit 0's coarse driver was doubled, at ss and ff after it. Its settling runs took 261, 288 and 282 cycles and
  settled after 1.97, 2.24 and 2.18 us; its ten transistor cycles held 32 DCO cycles a reference cycle with a
  correction of the right sign.
- P: div bench on the extracted core, `signoff sim signoff/yelka.toml div --corner tt`, `ss` and `ff` (each with
  its -40 C case) with rst_n released at 16 ns, on the benches of commit f5a157b, which made that change. Released
  at 6 ns, the first N = 8 period at ss and -40 C counted 9 (note on the divider bench's failures).
- F2: flow bench (`signoff sim signoff/yelka.toml flow`) at commit 6202673 on the RTL of commit 282a65e, the
  logic through the stock OpenROAD flow and timed at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate (note on the
  logic through the stock flow).
- F3: flow bench (`signoff sim signoff/yelka.toml flow`) on the code of merge commit 9d6d312 (the datapath
  and sequencer rework), the same flow (note on the logic through the stock flow). The logic holds 228263 um2 of cells
  after routing, and the flow's power estimate at ss with default activity is 40.8 mW (pessimistic, div at 500 MHz).
  Runs F4 to F6 of that note tried the flow's arithmetic choices and a further restructured RTL on a branch, which
  reached -0.780 ns at ss (F5) but is not in the product; the note gives why.
- S: model bench (`signoff sim signoff/yelka.toml model --corner tt` and `--corner ff`) on the code of merge
  commits 9d6d312 and 46f5805 (the datapath, sequencer and TDC changes) (note on the loop gain in lock).
- T: loop bench (`signoff sim signoff/yelka.toml loop --corner tt`) on the code of the TDC
  change's merges (46f5805, 54bbe94), with its settling run at reltol 1e-4 (since set back to trtol 1): locked, model_agreement 9.41%,
  2973.6 CPU s.
- V: the clean-clone CI of commit 42e3280 (`bash .ci/run` with CI=true, an empty HOME and a read-only copy of
  the shared folder beside the clone; 79 minutes on 8 cores, alone on the machine, exit 0), whose tracking gains
  are designed for zeta 1.3 (note on the loop's peaking margin). Bandwidth and peaking are the model's tones' own
  reading in lock with noise and dither on, the mean of two seeds that read at most 0.15 dB apart in peaking
  there. Two 300 us cold starts at N = 31 and 32 on a plant that moves with the gate bench's waveform locked and
  held, and lock_time includes the divider's restart measured at each corner. The loop bench's settling runs took
  331, 337 and 338 cycles and its ten transistor cycles held 32 DCO cycles a reference cycle with a correction of
  the right sign. The logic holds 230185 um2 of cells after routing, with 40.7 mW at ss by the flow's estimate
  with default activity.

Runs of the DCO core other than G, K and V were made before its start-up hold was lengthened and its bypass switches
narrowed (commits d9d3547 and 79618cf), and CI reruns every row on the present core.

Runs M, N and O were made while commit ec3ff9b was built; the states they ran are in no commit, so they name the
step of that change instead.

Every figure that misses, and every part not built yet, stands in `signoff/pending` with its reason, which CI
prints. The tuning curves of the extracted core and of its schematic at each corner are
in `doc/plots/tuning.png` (`python3 -m yelka.plots tuning` from the dco bench's band tables of the clean-clone
CI of commit f5a157b and of run Q), the
phase noise by source in `doc/plots/phase_noise.png` (`python3 -m yelka.noise plot` from the pn bench's tables
of run M, estimates on the extracted core) and the first transistor lock transient, from a core before its
retune, in `doc/plots/lock_transistor_tt.png`.

## Blocks

Every leaf block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the
device. The levels in `levels/` (`dco`, `pll_analog`, `pll_top`) only connect blocks. The logic is in `rtl/`.

| Block | File | Design | MOSFETs |
|---|---|---|---|
| DCO core | `cells/dco_core.spice`, drawn by `layout/dco_core.tcl` | NMOS cross-coupled pair, 120/0.3 um lvt tail mirrored 40 times from ib_dco with 80 ohm degeneration bypassed at twice the carrier, 1.7 kHz tail gate filter with a start-up bypass held 12 to 19 us after vbias rises, 5-bit coarse bank of unit MIM cells, 64-unit thermometer fine bank | 133 |
| Tank coil | `cells/coil_tank.spice` | pi model, 2 nH differential with centre tap, Q = 11 at 25 C | none |
| RID coil | `cells/coil_rid.spice` | pi model, 1.51 nH and 5.43 ohm at the tail's source, null of the tail's drain current at 6.3 GHz with the extracted core | none |
| Bias | `cells/bias.spice` | beta multiplier on res_high_po with start-up, ib_dco 100 uA with a 2-bit trim, ib_buf 50 uA | 30 |
| Clock buffer | `cells/clkbuf.spice` | AC-coupled CML stage, CML-to-CMOS with duty-cycle correction, split-gate spine driver, divider tap | 30 |
| Divider | `cells/divider.spice` | TSPC 2/3 prescaler, 5-bit program and 3-bit swallow counters, N = 2P + S, reset line from the logic | 393 |
| TDC | `cells/tdc.spice` | edge capture latches, two 8-stage vernier half-lines, 17 NOR-latch arbiters, dither stage of d/8 of a step on the reference path, retiming on the falling reference edge | 721 |
| Logic | `rtl/pll_ctrl.sv` and the files beside it | sequencer (band search at N = 8 with the nearer-band count, pull-in with the rail rule, normalisation, track, lock detector, CAL_FAIL with its cause), TDC error with the dither subtracted, PI filter with two cycles from compare to the fine lines, first-order sigma-delta, thermometer decoder, 15-bit LFSR dither, Gray counter on div, APB3 registers | synthesised |

## Layout

The DCO core is the one drawn block. `layout/dco_core.tcl` places the kit's device generators and wires them by
hand: a cross-quad pair in a substrate ring, the coarse and fine banks mirrored about the tank's axis with their
switches on it, and the tail, its degeneration and the 48-bar gate resistor beside them. The coils stay pi models
outside the cell. `make layout` writes the GDS, runs Magic's full DRC (0 errors), extracts the cell and matches it
with Netgen against the schematic (521 devices and 235 nets), and writes a capacitance-only netlist with the
parallel fingers merged, which every bench that holds dco_core simulates. `signoff run signoff/dco_core.toml`
judges its DRC, LVS, extraction and tank capacitance, and catches the layout fault. The core measures 193.6 by
738.3 um (0.143 mm2). The extraction added about 0.23 pF across the tank and 0.15 pF at the tail's source, so
c_fix, coil_rid and the mirror's reference resistor were resized for it (the note on the DCO core on its
extracted layout). A picture is in `doc/plots/dco_core_layout.png` (`python3 layout/plot.py`).

The design notes in `doc/notes/` give each block's sizing, its results and the failures met on the way. The
planted faults are described in `doc/notes/faults.md`. The registers are in `doc/registers.md` and the review
findings, with the test or run that covers each, in `doc/design_review.rst`. The loop model is in `model/`, and
the measurements that the benches use, with their tests, in `yelka/`.

## Using it

```
make test              # pytest beside signoff run on each configuration in signoff/, and the CPU it took
make cocotb            # the logic bench: the RTL around the model in cocotb and Icarus
make loop CORNER=tt    # the whole transistor loop from preset codes, outside CI
flow/run.sh /tmp/flow  # the logic through the stock OpenROAD flow, timed at ss and ff on the routed layout
```

Each installs the Python packages it needs (`requirements.txt`). `make dco`, `make div` and `make tdc` run one
block bench at `CORNER=tt|ss|ff`, and `make loop-ci` runs the two loop runs that CI uses. `make budget`,
`make layout` draws the DCO core and runs its DRC, LVS and extraction, and `make budget` and `make datasheet`
are not built yet and fail with that message.

The project needs these tools on the machine: ngspice 45 (with XSPICE and the Icarus d_cosim bridge), Icarus
Verilog, Yosys, Magic, Netgen, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest, matplotlib and cocotb,
and `signoff`, the sign-off command. `signoff run signoff/yelka.toml` judges every row of the specification at
the typical, slow and fast corners, the mismatch samples and the planted faults. Its last line is the verdict,
and only SIGNOFF PASS is signed off. Until then the open items stand in `signoff/pending`.

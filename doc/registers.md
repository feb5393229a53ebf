# Loop controller registers

The loop controller `pll_ctrl` is an APB3 slave in the reference domain. Data are 32 bits wide and addresses 8 bits. Every transfer completes without wait states (pready is tied high), and pslverr is asserted in the access phase of any transfer to an address that is not in the map below, unaligned addresses included. Writes to the read-only registers are ignored without an error, and reserved bits read as 0.

The registers, the sequencer and the loop datapath are clocked by the rising edge of `clk_ref`. The divider ratio outputs `p` and `s` and the dither word change on the falling edge, and the 8-bit twisted-ring counter (a Gray code of 16 states) runs on the rising edge of `div`. Every flop is reset asynchronously by `rst_n`.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | in | 1 | Reference clock, 100 MHz |
| rst_n | in | 1 | Asynchronous reset, active low, released in step with `clk_ref` |
| q | in | 17 | TDC thermometer q0 to q16, retimed by the TDC on the falling reference edge |
| div | in | 1 | Divider output |
| psel, penable, pwrite | in | 1 | APB3 control |
| paddr | in | 8 | APB3 address |
| pwdata | in | 32 | APB3 write data |
| prdata | out | 32 | APB3 read data, 0 when `psel` is low |
| pready | out | 1 | Always 1 |
| pslverr | out | 1 | Unmapped address in the access phase |
| coarse | out | 5 | Coarse band, c0 to c4 |
| fine | out | 64 | Fine lines f0 to f63, thermometer of the fine code 0 to 64 |
| p | out | 5 | Program counter value P |
| s | out | 3 | Swallow counter value S |
| trim | out | 2 | Tail current trim, trim1 trim0 |
| bias_en | out | 1 | Bias enable |
| locked | out | 1 | Lock flag |
| cal_fail | out | 1 | Calibration failure, held until restart |
| dither | out | 3 | TDC dither d2 d1 d0, changes on the falling reference edge |
| div_rst_n | out | 1 | Divider reset, active low, released on a rising reference edge |

The fine code runs from 0 to 64 on the 64 lines of `fine`, and code c drives f0 to f(c-1) high, so every unit of the bank is used. `div_rst_n` is 0 in reset and rises on the first rising edge of `clk_ref` after `rst_n` is released. It is taken low again only by the sequencer, for two cycles on entry to PULL_IN from the band search. A bench whose TDC has its dither inputs tied low must set CTRL.dither_off, as the loop bench wrapper (`benches/loop/loop_ctrl.sv`) does.

## Register map

| Offset | Name | Access | Bits | Reset | Content |
|---|---|---|---|---|---|
| 0x00 | CTRL | RW | [4:0] | 0x0 | Control bits, below |
| 0x04 | PRESET_COARSE | RW | [4:0] | 16 | Coarse band in RESET and in start-in-track mode |
| 0x08 | PRESET_FINE | RW | [22:0] | 0x200000 (32.0) | Fine code preset, unsigned 7.16 in fine LSB, values above 64.0 read as 64.0 by the filter |
| 0x0C | KP | RW | [15:0] | 8561 (0.131) | Tracking proportional gain, unsigned 0.16 |
| 0x10 | KI | RW | [15:0] | 66 (0.00101) | Tracking integral gain, unsigned 0.16 |
| 0x14 | GAIN | RW | [15:0] | 4096 (1.0) | Loop gain G, unsigned 4.12, loaded by gain normalisation |
| 0x18 | TRIM | RW | [1:0] | 0 | Tail current trim, driven on `trim` |
| 0x1C | STATUS | RO | [31:0] | 0x0 | Status fields, below |
| 0x20 | FINE_NOW | RO | [22:0] | 0x200000 | Filter output y, unsigned 7.16 |
| 0x24 | CODE_NOW | RO | [12:0] | 0x1020 | [6:0] fine code on the lines, [12:8] coarse band |
| 0x28 | KP_ACQ | RW | [15:0] | 22282 (0.34) | Acquisition proportional gain, unsigned 0.16 |
| 0x2C | KI_ACQ | RW | [15:0] | 400 (0.0061) | Acquisition integral gain, unsigned 0.16 |
| 0x30 | K_DESIGN | RW | [15:0] | 13107 (0.2) | Design value of G K, TDC steps a cycle per fine LSB, unsigned 0.16 |
| 0x34 | COUNT_LSB | RW | [15:0] | 2560 (10.0) | Fine LSB per count of a 128-cycle window, unsigned 8.8 |
| 0x38 | BAND_LSB | RW | [5:0] | 32 | Fine LSB that one coarse step stands for, used when the band steps |
| 0x3C | NORM_AMPLITUDE | RW | [2:0] | 4 | Square wave amplitude A in fine LSB |
| 0x40 | SEARCH_COUNT | RO | [15:0] | 0 | 128-cycle count of the band kept by the band search |

| CTRL bit | Name | Meaning |
|---|---|---|
| 0 | enable | Sequencer runs. Clearing it returns to RESET, which is the only way out of CAL_FAIL short of `rst_n` |
| 1 | track | Start in track: the filter runs from the presets in TRACK, with no calibration |
| 2 | n_sel | 0 selects N = 31 (P = 15, S = 1), 1 selects N = 32 (P = 16, S = 0) |
| 3 | bias_en | Drives `bias_en` in RESET (the sequencer enables the bias in every other state) |
| 4 | dither_off | Holds `dither` at 0 and subtracts nothing |

| STATUS bits | Field | Meaning |
|---|---|---|
| 0 | locked | Lock flag |
| 1 | cal_fail | Calibration failure |
| 7:4 | state | Sequencer state, codes below |
| 10:8 | cause | Cause of the failure, codes below |
| 12:11 | band_steps | Band steps taken by the rail rule since BAND_SEARCH, time-out steps included |
| 31:16 | edge_count | Divider edges counted since reset, modulo 65536 |

| State code | State | Cause code | Cause |
|---|---|---|---|
| 0 | RESET | 0 | none |
| 1 | BIAS_WAIT | 1 | band 0 still slow |
| 2 | BAND_SEARCH | 2 | band 31 still fast |
| 3 | PULL_IN | 3 | 1500 cycles without lock, other than the first pull-in time-out at a rail |
| 4 | NORMALISE | 4 | a third band step was needed |
| 5 | TRACK | 5 | K below 0.4 of its design value, or not positive |
| 6 | LOCKED | 6 | K above 2.5 of its design value, or the square wave drove the phase out of the TDC range twice |
| 7 | CAL_FAIL | | |

## Operation

With enable low the sequencer sits in RESET. `coarse` follows PRESET_COARSE and the fine lines show the thermometer of the integer part of PRESET_FINE, one edge after a write, and the accumulator follows the preset.

With enable and track set together (start in track), the filter runs from the edge after the one that wrote CTRL, with the accumulator starting from PRESET_FINE and the tracking gains KP and KI. The state reads TRACK, then LOCKED once the lock detector fires, and returns to TRACK on a loss of lock. There is no calibration, band step or time-out in this mode.

Set CTRL.enable or CTRL.bias_en only once vdda is within its range. With the bias enabled while vdda ramps, the DCO core's start-up bypass is not armed at every ramp rate (a fast and a slow ramp fail), and the DCO may not have started when the band search begins.

With enable set and track clear, the sequencer runs the whole start-up:

| State | What happens | Leaves for |
|---|---|---|
| BIAS_WAIT | bias enabled, codes at the presets, 100 cycles | BAND_SEARCH |
| BAND_SEARCH | divider at N = 8 (P = 4, S = 0), fine code 32. Successive approximation from band 16 down to bit 0, each trial counted over 64 cycles after 8 discarded ones, target 8 N. Then 128-cycle counts (target 16 N) of the chosen band and of its neighbour on the target's side, and the nearer count wins | PULL_IN, or CAL_FAIL (cause 1 or 2) |
| PULL_IN | preset 32 + (count - 16 N) COUNT_LSB / 256, divider restarted, acquisition gains, frequency aid, rail rule | NORMALISE after 32 cycles in a row with abs(e) <= 3, PULL_IN in the next band, CAL_FAIL |
| NORMALISE | band check, then 256 cycles of a +-A square wave with the integrator frozen and the acquisition KP, regression, G loaded into GAIN | TRACK, PULL_IN, CAL_FAIL (cause 5 or 6) |
| TRACK | acquisition gains for 64 cycles, then KP and KI | LOCKED, CAL_FAIL (cause 3) |
| LOCKED | locked high, rail rule still watched | PULL_IN on a loss of lock or a band step |
| CAL_FAIL | codes held, cause in STATUS | RESET when enable is cleared |

A change of n_sel in any state from BAND_SEARCH to LOCKED restarts the band search. The 1500-cycle time-out counts from the divider restart, the last loss of lock or the last band step, until LOCKED.

Band 0 still slow, or band 31 still fast, means a 128-cycle count that puts the preset below 0 or above 64. A target that band 0 reaches below fine code 32 is therefore kept.

On every running edge the filter computes, with e in half steps,

- y = clamp(acc + G KP e)
- acc = clamp(acc + G KI e)

in fine LSB, y from the accumulator as it stood before this edge's step, so the integral step reaches the code one edge after the proportional one. A first-order sigma-delta turns y into the code, which dithers between the integer part of y and the code above it. Both clamps are at 0 and 64, and at a rail of y the code sits on the rail while the residue holds. Because G multiplies both increments, loading a new GAIN rescales nothing held in the accumulator. A higher code lowers the frequency.

The products G KP and G KI keep 16 fractional bits and saturate at 2 - 2^-16. They are formed over four pipeline stages, and each is then held multiplied by every error that a compare can give. The accumulator, y and the residue carry 19 fractional bits, of which FINE_NOW shows 16.

The error is e = 2q - 17 - (2d - 7)/8, where q is the number of ones in the TDC word and d the dither word that the TDC added to that compare. A word that is not a thermometer reads as its run of ones from q0 up to the first zero, so a one above the transition is ignored and a zero below it ends the count. Without dither the last term is left out. e > 0 means the divider edge came first. Dither runs in NORMALISE, TRACK and LOCKED unless CTRL.dither_off is set, and the word comes from a 15-bit LFSR (x^15 + x^14 + 1, fixed seed) stepped three times a cycle.

During PULL_IN an end code reads as e = +17 or -17 with the sign of the divider slips counted since the TDC last read inside its range, and as the end code itself while no slip is counted. The aid and the slip sign are those of the cycle in which q arrives. The band steps (saturated at 0 and 31, with the fine code shifted by BAND_LSB toward the middle) only when the integrator is clamped at a rail and either the phase moved outward by 4 half steps over at least 16 clamped cycles inside the TDC range, or a slip outward was counted while clamped. A third step sets cause 4.

A pull-in that times out with the integrator clamped at a rail, or released from it fewer than 255 cycles before, steps once to the overlapping band on that side, with the same code shift, and pulls in again. This covers a target just past the rail, where the phase can sit at an end code with too small a residual to slip or to come back into the TDC range. A target further past the rail slips, and each slip brings the phase through the TDC range, which takes the integrator off the rail for some tens of cycles. A second time-out before the loop locks again, a time-out in NORMALISE or TRACK or away from the rails, and one at the outer rail of band 0 or 31 set cause 3. The time-out step counts as a band step, so a time-out that would need a third step sets cause 4.

NORMALISE first steps to the overlapping band once if the code lies within 12 LSB of a rail, and pulls in again. It then adds the square wave to y, regresses the TDC slope on the code actually on the lines, and sets G = K_DESIGN var(code) / (-cov(code, slope)) with the slope in sixteenths of a step. G below 0.4 or above 2.5 fails. An end code during the square wave returns to PULL_IN and the next square wave runs at half the amplitude. A second end code fails with cause 6. The sign of each square-wave period comes from the oldest bit of the dither LFSR.

The lock detector sets lock after 64 cycles in a row with abs(e) <= 1.5, and loss after 8 of the last 16 cycles with abs(e) >= 9.

## Timing

| Event | Follows on |
|---|---|
| TDC compare | rising edge k, with the dither word set on the falling edge before it |
| q retimed by the TDC | falling edge after k |
| q sampled (as the position of its first zero) | rising edge k + 1 |
| accumulator, fine lines, CODE_NOW and FINE_NOW updated | rising edge k + 2 |
| the accumulator's step on the fine lines | rising edge k + 3 |
| G KP and G KI after a write of KP, KI, GAIN, a change of gain set or a normalisation load on edge w | the fine lines on edge w + 7 |
| p and s after a change of N | the next falling edge |
| STATUS edge_count after a divider edge | within four rising edges |

The proportional path takes two reference cycles from the compare to the fine lines and the integral path three, and the loop model must use both. The RTL testbench `tb_pll_ctrl` measures them (proportional_latency_cycles = 2, integral_latency_cycles = 3) together with a KP write, a change of gain set and a normalisation load (gain_write_cycles, gain_set_cycles and gain_load_cycles, each 7, counted from the edge of the event to the change of y).

## Simulation

The reset is asynchronous, so a bench must give `rst_n` a falling edge (or hold it low across a rising edge of `clk_ref` and of `div`) for the flops to take their reset values. A declaration initializer such as `logic rst_n = 1'b0` raises no event. The RTL compiles with `iverilog -g2012` and has plain scalar and vector ports, so it can run inside ngspice through d_cosim.


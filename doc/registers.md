# Loop controller registers

The loop controller `pll_ctrl` is an APB3 slave in the reference domain. Data are 32 bits wide and addresses 8 bits. Every transfer completes without wait states (pready is tied high), and pslverr is asserted in the access phase of any transfer to an address that is not in the map below, unaligned addresses included. Writes to the read-only registers are ignored without an error, and reserved bits read as 0.

The registers, the sequencer and the loop datapath are clocked by the rising edge of `clk_ref`. The divider ratio outputs `p` and `s` and the dither word change on the falling edge, and the 4-bit Gray counter runs on the rising edge of `div`. Every flop is reset asynchronously by `rst_n`.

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

`dither` and `div_rst_n` are new in this round. `fine` keeps its 64 lines, but the fine code now runs from 0 to 64, and code c drives f0 to f(c-1) high, so every unit of the bank is used. `div_rst_n` is 0 in reset and rises on the first rising edge of `clk_ref` after `rst_n` is released. It is taken low again only by the sequencer, for two cycles on entry to PULL_IN. A bench whose TDC has its dither inputs tied low must set CTRL.dither_off.

## Register map

| Offset | Name | Access | Bits | Reset | Content |
|---|---|---|---|---|---|
| 0x00 | CTRL | RW | [4:0] | 0x0 | Control bits, below |
| 0x04 | PRESET_COARSE | RW | [4:0] | 16 | Coarse band in RESET and in start-in-track mode |
| 0x08 | PRESET_FINE | RW | [22:0] | 0x200000 (32.0) | Fine code preset, unsigned 7.16 in fine LSB, values above 64.0 read as 64.0 by the filter |
| 0x0C | KP | RW | [15:0] | 11141 (0.17) | Tracking proportional gain, unsigned 0.16 |
| 0x10 | KI | RW | [15:0] | 131 (0.002) | Tracking integral gain, unsigned 0.16 |
| 0x14 | GAIN | RW | [15:0] | 4096 (1.0) | Loop gain G, unsigned 4.12, loaded by gain normalisation |
| 0x18 | TRIM | RW | [1:0] | 2 | Tail current trim, driven on `trim` |
| 0x1C | STATUS | RO | [31:0] | 0x0 | Status fields, below |
| 0x20 | FINE_NOW | RO | [22:0] | 0x200000 | Filter output y, unsigned 7.16 |
| 0x24 | CODE_NOW | RO | [12:0] | 0x1020 | [6:0] fine code on the lines, [12:8] coarse band |
| 0x28 | KP_ACQ | RW | [15:0] | 22282 (0.34) | Acquisition proportional gain, unsigned 0.16 |
| 0x2C | KI_ACQ | RW | [15:0] | 524 (0.008) | Acquisition integral gain, unsigned 0.16 |
| 0x30 | K_DESIGN | RW | [15:0] | 13107 (0.2) | Design value of G K, TDC steps a cycle per fine LSB, unsigned 0.16 |
| 0x34 | COUNT_LSB | RW | [15:0] | 2560 (10.0) | Fine LSB per count of a 128-cycle window, unsigned 8.8 |
| 0x38 | BAND_LSB | RW | [5:0] | 32 | Fine LSB that one coarse step stands for |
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
| 12:11 | band_steps | Band steps taken by the rail rule since BAND_SEARCH |
| 31:16 | edge_count | Divider edges counted since reset, modulo 65536 |

| State code | State | Cause code | Cause |
|---|---|---|---|
| 0 | RESET | 0 | none |
| 1 | BIAS_WAIT | 1 | band 0 still slow |
| 2 | BAND_SEARCH | 2 | band 31 still fast |
| 3 | PULL_IN | 3 | 1500 cycles without lock |
| 4 | NORMALISE | 4 | a third band step was needed |
| 5 | TRACK | 5 | K below 0.4 of its design value, or not positive |
| 6 | LOCKED | 6 | K above 2.5 of its design value |
| 7 | CAL_FAIL | | |

## Timing

| Event | Follows on |
|---|---|
| TDC compare | rising edge k, with the dither word set on the falling edge before it |
| q retimed by the TDC | falling edge after k |
| q sampled (as its count of ones) | rising edge k + 1 |
| accumulator, fine lines, CODE_NOW and FINE_NOW updated | rising edge k + 2 |
| G KP and G KI after a write of KP, KI, GAIN or a change of gain set | the next rising edge, so a write on edge w acts on the fine lines on edge w + 2 |
| p and s after a change of N | the next falling edge |
| STATUS edge_count after a divider edge | within four rising edges |

The loop latency is therefore two reference cycles from the compare to the fine lines, and the loop model must use two.

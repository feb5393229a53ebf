# Loop controller registers

The loop controller `pll_ctrl` is an APB3 slave in the reference domain. Data are 32 bits wide and addresses 8 bits. Every transfer completes without wait states (pready is tied high), and pslverr is asserted in the access phase of any transfer to an address that is not in the map below, unaligned addresses included. Writes to the read-only registers are ignored without an error, and reserved bits read as 0.

All registers and the loop datapath are clocked by the rising edge of `clk_ref`. The divider ratio outputs `p` and `s` change on the falling edge, and the 4-bit Gray counter runs on the rising edge of `div`. Every flop is reset asynchronously by `rst_n`.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | in | 1 | Reference clock, 100 MHz |
| rst_n | in | 1 | Asynchronous reset, active low, released in step with `clk_ref` |
| q | in | 17 | TDC thermometer, retimed by the TDC on the falling reference edge |
| div | in | 1 | Divider output |
| psel, penable, pwrite | in | 1 | APB3 control |
| paddr | in | 8 | APB3 address |
| pwdata | in | 32 | APB3 write data |
| prdata | out | 32 | APB3 read data, 0 when `psel` is low |
| pready | out | 1 | Always 1 |
| pslverr | out | 1 | Unmapped address in the access phase |
| coarse | out | 5 | Coarse band, c0 to c4 |
| fine | out | 64 | Fine lines f0 to f63, thermometer |
| p | out | 5 | Program counter value P |
| s | out | 3 | Swallow counter value S |
| trim | out | 2 | Tail current trim, trim1 trim0 |
| bias_en | out | 1 | Bias enable |
| locked | out | 1 | Lock flag, 0 in this round |
| cal_fail | out | 1 | Calibration failure, 0 in this round |

## Register map

| Offset | Name | Access | Bits | Reset | Content |
|---|---|---|---|---|---|
| 0x00 | CTRL | RW | [3:0] | 0x0 | Control bits, below |
| 0x04 | PRESET_COARSE | RW | [4:0] | 16 | Coarse band while the sequencer does not drive it |
| 0x08 | PRESET_FINE | RW | [21:0] | 0x200000 (32.0) | Fine code preset, unsigned 6.16 in fine LSB |
| 0x0C | KP | RW | [15:0] | 11141 (0.17) | Proportional gain, unsigned 0.16 |
| 0x10 | KI | RW | [15:0] | 131 (0.002) | Integral gain, unsigned 0.16 |
| 0x14 | GAIN | RW | [15:0] | 4096 (1.0) | Loop gain G, unsigned 4.12 |
| 0x18 | TRIM | RW | [1:0] | 2 | Tail current trim, driven on `trim` |
| 0x1C | STATUS | RO | [31:0] | 0x0 | Status fields, below |
| 0x20 | FINE_NOW | RO | [21:0] | 0x200000 | Filter output y, unsigned 6.16 |
| 0x24 | CODE_NOW | RO | [12:0] | 0x1020 | [5:0] fine code on the lines, [12:8] coarse band |

| CTRL bit | Name | Meaning |
|---|---|---|
| 0 | enable | Loop runs |
| 1 | track | Start in track: the filter runs from the presets on the first enabled edge |
| 2 | n_sel | 0 selects N = 31 (P = 15, S = 1), 1 selects N = 32 (P = 16, S = 0) |
| 3 | bias_en | Drives `bias_en` |

| STATUS bits | Field | Meaning |
|---|---|---|
| 0 | locked | Lock flag |
| 1 | cal_fail | Calibration failure |
| 7:4 | state | Sequencer state, codes below |
| 31:16 | edge_count | Divider edges counted since reset, modulo 65536 |

| State code | State |
|---|---|
| 0 | RESET |
| 1 | BIAS_WAIT |
| 2 | BAND_SEARCH |
| 3 | PULL_IN |
| 4 | NORMALISE |
| 5 | TRACK |
| 6 | LOCKED |
| 7 | CAL_FAIL |

The sequencer, band search, gain normalisation and lock detector are not built in this round. The state reads TRACK while enable and track are both set and RESET otherwise, and locked and cal_fail read 0.

## Operation

With enable low, `coarse` follows PRESET_COARSE and the fine lines show the thermometer of the integer part of PRESET_FINE, one edge after a write. The accumulator follows the preset all the while. When enable and track are set together, the filter runs from the next rising edge, with the accumulator starting from PRESET_FINE. With enable set and track clear, the codes stay at the presets until the sequencer exists.

On every running edge the error e = 2q - 17 is taken from the number of ones in q, so e is odd and never zero, and e > 0 means the divider edge came early. The filter then computes

- acc = clamp(acc + G KI e)
- y = clamp(acc + G KP e)

with y in fine LSB. Because G multiplies both increments, loading a new GAIN rescales nothing already held in the accumulator. A first-order sigma-delta turns y into the 6-bit fine code, so the code dithers between the integer part of y and the code above it with a mean equal to y. Code n drives f0 to f(n-1) high, and a higher code lowers the frequency.

Both y and the accumulator keep 20 fractional bits inside and clamp at 0 and at 64 - 2^-20. FINE_NOW shows y truncated to 16 fractional bits, so it reads 0x3FFFFF on the top rail. The code stops at 63, and y between 63 and 64 gives code 63. As a result f63 is never driven high. At either rail the sigma-delta residue holds its value.

G KP and G KI are made by a serial multiplier that takes one bit a cycle. A write to KP, KI or GAIN restarts it, and the new products reach the filter 18 edges after the write edge. Until then the filter uses the previous products. After reset the products are those of the reset values, so a bench should write the gains at least 20 edges before it sets enable and track if it wants its own gains from the first running edge.

## Timing

| Event | Follows on |
|---|---|
| q sampled | rising edge k (q was retimed by the TDC on the falling edge before) |
| Booth digits of e registered | rising edge k + 1 |
| G KI e and G (KP + KI) e registered in carry-save form | rising edge k + 2 |
| accumulator, fine lines, CODE_NOW and FINE_NOW updated | rising edge k + 3 |
| p and s after a write of n_sel | the next falling edge |
| STATUS edge_count after a divider edge | within four rising edges |
| G KP and G KI after a write of KP, KI or GAIN | 18 edges after the write edge, in the accumulator two edges later |

Counted from the reference edge that the TDC compares, the fine lines therefore change four reference periods later. The loop model must use this latency of four cycles.

The divider edge count samples the Gray counter with two flops on the falling reference edge, which sits half a period from the divider edge in lock, and adds the difference of successive samples. It counts up to 15 divider edges a reference period.

## Simulation

The reset is asynchronous, so a bench must give `rst_n` a falling edge (or hold it low across a rising edge of `clk_ref` and of `div`) for the flops to take their reset values. A declaration initializer such as `logic rst_n = 1'b0` raises no event. The RTL compiles with `iverilog -g2012` and has plain scalar and vector ports, so it can be run inside ngspice through d_cosim.

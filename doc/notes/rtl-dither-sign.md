# Sign of the dither subtraction

The logic draws d = 0 to 7 every cycle, the TDC adds d/8 of a step to the reference path, and the logic takes it out of the error again. The sign follows from the TDC's code map and from where the dither stage sits.

- The TDC reads q_k high when t_ref - t_div > (k - 8) step, so an early divider edge reads high codes (the Vernier TDC note, first paragraph). The measurement code in `yelka.tdc` uses the same convention: `conversions` returns t_ref - t_div, and `saturation_errors` demands 17 ones for an early divider edge.
- In the TDC cell the dither stage (`tdc_dither`) lies between the captured reference edge and the start of both vernier half-lines. The divider side carries the same stage with its loads held off, so d = 0 adds no offset.
- A switched load delays the reference edge, so t_ref grows by d D/8 and t_ref - t_div grows by d/8 of a step. On average q rises by d/8 and 2q - 17 by 2d/8 half steps.

The logic therefore subtracts: e = 2q - 17 - (2d - 7)/8 in half steps, with 3 fractional bits. The constant 7/8 centres the correction, so a dithered and an undithered error have the same mean.

## Alignment

The word changes on the falling reference edge, half a period before the rising edge that the TDC compares. The logic keeps the word of each compare for two rising edges, because the TDC retimes that compare on the next falling edge and the logic counts its ones on the rising edge after. The dither bench checks every cycle against a behavioural TDC that takes the word present at its compare, so a word taken one cycle early or late fails there.

## What the bench shows

`tb_dither` holds the phase at the middle of each eighth of a step from -1.5 to +1.5 steps for 4096 cycles each. The mean of e lies within 0.027 half steps of 2x + 7/8 (x in steps), and every reading lies within 7/8 of a half step of the mean. With the sign reversed the readings spread over almost two steps. Over one LFSR period (32767 cycles) each word is drawn 4095 or 4096 times. These figures come from Icarus runs of the RTL, not from a circuit.

The mean of e is 2x + 7/8 rather than 2x. The mid-riser reads e = +1 just above the middle threshold, and eight discrete dither words take back only 1/8 of that half step. The loop locks where the mean is zero, 7/16 of a step before the middle threshold, which only moves the lock point.

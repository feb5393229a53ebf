# Tail gate sag after the start-up bypass

## Failure

With the ordinary power-up order (vdda and vddd up, then the bias enabled), the tail gate vtg of dco_core fell well under vbias a few microseconds after the enable and stayed there for the rest of calibration. The gate bench (rows dco_gate_error and dco_gate_error_hot) shows it on the extracted core of commit a600a3f, with `signoff sim signoff/yelka.toml gate --corner C`:

| Corner | tt | ss | ff | ff, 105 C |
|---|---|---|---|---|
| bypass opens after the enable (us) | 0.67 | 0.71 | 0.62 | 0.47 |
| largest vbias - vtg (mV) | 31.8 | 44.8 | 22.1 | 34.7 |
| at (us after the enable) | 6.4 | 8.7 | 4.4 | 4.8 |

A low vtg lowers the tail current and raises the DCO's frequency, by 8 to 10 MHz (22 to 25 fine LSB) for 35 mV at ff. The drop decays with r_gate c_gate, about 100 us, so the logic calibrated the loop on a core that then moved, and the fine code walked toward a rail after lock.

None of the earlier benches saw it. Every deck that holds dco_core starts from the DC operating point, where vtg equals vbias, and the dco bench's start-up run ends 90 ns after its supply ramp, before the bypass opened.

## Cause

The 2 pF timer opened the bypass 0.3 to 0.5 us after vbias rose. r_gate is 48 bars of res_high_po_0p35 with about 2 pF to the substrate spread along its 19.2 MOhm. While the bypass shorts its two ends, the inner bars charge from both ends with a time constant of about R C / pi^2, 4 us at tt. When the bypass opened, they were still far below vbias and drew their charge from c_gate.

## Fix

The hold is now long against that time constant. tmr_sink became three 0.6/20 um nfets in series (a single device above 8 um long fails the ss model's parameter check at w=0.42), and c_tmr 5 pF in three units of c_gate's size. The bypass opens 12 to 19 us after the enable. With the hold that long the bypass no longer needs 40 um switches to follow vbias, and at 10 um their channel charge leaves about 1 mV on c_gate when they open, against 3 to 4 mV at 40 um.

Scratch runs of the gate deck on the schematic at tt, ss, ff, ff at 105 C and ss at -40 C (the 20 to 120 pF rows at tt and ss only), with the stack and c_tmr varied, set the sizes:

| Timer and switches | Hold (us) | Largest vbias - vtg (mV) |
|---|---|---|
| 2 pF, 0.42/4, 40 um (before commit d9d3547) | 0.44 to 0.89 | 23.7 to 46.5 |
| 20 pF, 0.42/4, 40 um | 5.8 to 6.0 | 3.9 to 4.8 |
| 60 and 120 pF, 0.42/4, 40 um | 17 to 35 | 2.6 to 3.6 |
| 2 pF, three 0.6/20 in series, 40 um | 4.8 to 8.0 | 2.7 to 5.0 |
| 5 pF, three 0.6/20 in series, 40 um | 11.6 to 19.4 | 2.7 to 4.5 |
| 5 pF, three 0.6/20 in series, 10 um | 11.6 to 19.3 | 0.6 to 1.2 |

A 1 us supply ramp with the bias enabled, as in the dco bench's start-up run, arms the timer only in the short time that det is high before vbias rises. At slow-cold the minimum tmr_set charged the 5 pF c_tmr to only 0.55 V in that time, the bypass stayed open, and the DCO did not start on the extracted core of commit d9d3547 (`signoff sim signoff/yelka.toml dco --corner ss`). tmr_set is now four times the minimum (3.36/0.15 um), which fills c_tmr to 1.48 V there, and the dco bench reads a start-up of 25 ns at slow-cold on the extracted core of commit 79618cf.

The long holds show a floor of 3 to 4 mV with 40 um switches, which is their channel charge, and the smaller switches remove it. At slow-cold the 10 um switches let vtg lag vbias by 7 mV 0.3 us after the enable against 0.5 mV at 40 um, and the dco bench's start-up at slow-cold still reads 26 ns on the schematic (`signoff sim signoff/yelka.toml dco --corner ss --schematic`).

The repair does not arm the timer when the bias is enabled while vdda ramps, because tmr is still charged only while vbias is below the trip point of det. Scratch runs of the gate deck at tt on the extracted core of commit 79618cf, with en high while both supplies ramp, left vtg at 0.18 V against 1.10 V of vbias 20 us after a 1 ns ramp, and 21 mV under vbias 20 us after a 20 us ramp, while a 1 us ramp armed the timer. The bias is therefore enabled after vdda is up, as the register description says.

## Results

On the extracted core of commit 79618cf, with `signoff sim signoff/yelka.toml gate --corner C`:

| Corner | tt | ss | ff | ff, 105 C |
|---|---|---|---|---|
| bypass opens after the enable (us) | 16.5 | 16.9 | 16.2 | 12.7 |
| largest departure of vtg from vbias (mV) | 1.14 | 0.81 | 1.38 | 1.17 |

The rows dco_gate_error and dco_gate_error_hot hold this to 3 mV.

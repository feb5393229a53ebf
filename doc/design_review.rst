Design review findings
======================

The plan was reviewed once, before design work, by readers who worked concrete cases through it. Every fix
below is in the architecture. The last column names the test or run that covers the finding today, or says
plainly that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search windows of 16 and 32 cycles miscount a 3.1 GHz DCO at N = 32, so 30 to 80% of cold starts end
       4 to 5 bands off
     - high
     - Divider at N = 8 during the search, 4-bit Gray counter on div, 64-cycle windows, first window after a
       change discarded
     - div bench: count at N = 8 with the DCO at its top frequency (count_errors). Gray counter: RTL testbench.
       Model bench: lock_us over 16 start phases, N = 31 and 32 and scaled band tables. Logic bench: cold_start_n31
       and cold_start_n32
   * - R2
     - Pull-in through a +-8-step TDC flips the end code at each slip and triggers false band steps
     - high
     - Frequency-aided pull-in from the Gray counter, confirmed band steps, TDC window of half a reference
       period each way
     - tdc bench: saturation_errors over a whole reference period and a missing edge, on the transistor
       divider's own pulse. Model bench cold starts (lock_us); logic bench rail and overshoot cases
   * - R3
     - A mid-tread TDC at ss lets the loop wander across the zero bin, 3.5 to 5.5 ps rms
     - high
     - Mid-riser error e = 2q - 17 and a first-order sigma-delta on the fine code
     - RTL testbench: e is never zero, sigma-delta mean. tdc bench: offset_ps of the middle threshold, 1.0 to
       1.9 ps at tt, ss and ff, but up to 18.7 ps (about two steps) in the tt mismatch samples, so the mid-riser
       premise does not hold under mismatch yet. Model bench: jitter_ps at ss with the measured thresholds and
       pn-bench noise, and the wander of a noiseless run (wander_ps) reported apart. Logic bench: e_never_zero
   * - R4
     - A +-8 LSB normalisation square wave clips near a rail and sets G up to twice too high
     - high
     - Band step within 12 LSB of a rail, 4-cycle half period, regression on the applied code, 128 cycles
     - Logic bench case normalise_near_rails (entry near both rails, G within 10% of the mid-code value).
       Sequencer testbench at K = 0.6, 1.7 and 2.4 of design
   * - R5
     - G outside the integrator rescales the stored code when loaded
     - high
     - acc += G Ki e, y = acc + G Kp e
     - RTL testbench tb_pll_ctrl: loading G moves no code. Sequencer testbench at K = 0.6 and 1.7
   * - R6
     - Sequencer dead ends: wrap from band 0 to 31, no time-out, repeated loss of lock at a rail
     - medium
     - Saturating band arithmetic, defined no-band case, pull-in time-out, one rail rule
     - Logic bench cases out_of_range_fast and out_of_range_slow (cal_fail with its cause, codes held). Sequencer
       testbench: drift past band 0 ends in CAL_FAIL with no wrap to band 31
   * - R7
     - Coarse step follows the MIM corner while MOS fine units do not, so overlap falls to 7% at a crossing
     - high
     - Fine span at least 2 coarse steps at tt, coarse bits from unit MIM cells
     - dco bench at tt, ss and ff over all 31 pairs (overlap_pct). Crossings: not run yet
   * - R8
     - A 5 mA tail swings 1.1 V a side and overstresses the pair
     - medium
     - About 4 mA with a 2-bit trim, at most 0.9 V a side at ff, every device within 1.95 V
     - dco bench: amplitude_v, device_v_max (row dco_device_voltage) and junction_v_max
   * - R9
     - The whole transistor loop takes 29 to 38 minutes a corner and CI would exceed its time
     - high
     - Two runs in CI (behavioural settling run and ten transistor cycles), make loop records the whole run
     - Every bench prints cpu_s, and CI prints the sum and the longest. The MOSFET count of the loop (1562) is
       printed by the loop bench. The tdc bench (12 to 14 CPU minutes a corner and 7 a mismatch sample) and the
       loop bench (20 to 29 a corner) are over their budgets, and CI took about 45 minutes on 8 cores, 279 CPU
       minutes over 32 runs (listed in signoff/pending)
   * - R10
     - A change of N lands on the divider's terminal-count load and loses or gains an edge
     - medium
     - p and s change on the falling edge, first window after a change discarded
     - RTL testbench: p and s change on the falling edge only. Logic bench case change_of_n. div bench: N changed
       on falling reference-like edges (load_errors)
   * - R11
     - Trap at 50 steps a cycle runs the tank 0.13% slow, so presets from elsewhere delay lock
     - medium
     - Preset codes come from a run at the same time step
     - loop bench: the preset comes from its own fitted run of the DCO fixture at the loop's time step. In the
       whole transistor loop that preset ran about 1.7 LSB fast (the fixture's loads differ from pll_top's), which
       the ten transistor cycles show as a drift of about 3.5 ps a cycle before the code moves
   * - L1
     - Found after the review, in synthesis of the first RTL: the single-cycle path from q to the fine lines took
       31 ns against a 10 ns period (estimate at ss_100C_1v60 without placement)
     - medium
     - The logic is pipelined, so the code changes four reference cycles after the TDC compare instead of one. The
       loop gains are designed for four, which the model puts at 1.25 dB of peaking against 1.13 dB for one. This
       changes the architecture and has not had the review that such a change needs
     - Superseded by R17: the logic now takes two cycles, and the model bench measures bandwidth and peaking in
       lock with the measured latency

Second round
============

The second round holds the design review's findings on the first landed loop and on the revised plan (R12 to
R26), and three cases raised from the plan before it (C1 to C3 below, which R12 to R14 take up). Every fix is in
the architecture, and no requirement was eased. Figures below are from the schematic unless they
name the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - In lock the undithered TDC is a bang-bang detector, so a 1.1 MHz design runs at 3 to 8 MHz
     - high
     - Subtractive dither of d/8 of a step from a 15-bit LFSR on TDC ports d0 to d2, subtracted in the logic
     - model bench: bw_mhz and peaking_db in lock with noise and dither on, beside bw_mhz_nodither (8.0 to 8.7 MHz
       at tt). tdc bench: dither_ratio (rows tdc_dither and tdc_dither_mismatch). RTL testbench tb_dither: mean
       error unbiased at every phase
   * - R13
     - A target just past one band's fine range cannot be confirmed by a slip within pull-in, so a good part ends
       in CAL_FAIL
     - high
     - 128-cycle count of the chosen band and its neighbour keeps the nearer; rail rule steps the band on evidence
     - logic bench cases rail_target_n31 and rail_target_n32 (target 1 to 3 MHz past a rail). Model cold starts over
       16 start phases, N = 31 and 32 and scaled band tables (lock_us)
   * - R14
     - A divider pulse narrower than the time error reads early edges as late
     - medium
     - Each TDC input latches its rising edge until retiming
     - tdc bench: saturation_errors with the transistor divider's own output, 3 ns early, 3 ns late and missing
   * - R15
     - The ten transistor cycles showed a third (ss) and a quarter (ff) of the predicted correction
     - high
     - Preset from a pilot run of the whole loop deck at the same step, reference after the tank has settled
     - loop bench: locked at tt, ss and ff, with the plain op leaving the tank balanced and the start skew measured
       at each corner
   * - R16
     - The settling run started 3 half steps off, so only the proportional path acted
     - medium
     - Start at least 6 TDC steps and 2 fine LSB off
     - loop bench settling run: start_error_ps_behavioural, t_ref - t_div at the compare that the filter reads
       first (6.47, 6.56 and 6.38 TDC steps at tt, ss and ff in the CI of 4182ba1), initial_e_behavioural, and
       the preset 2 fine LSB below the fitted lock code
   * - R17
     - Four cycles of latency and hand-built Booth products where the plan had one cycle
     - medium
     - At most 2 cycles from compare to the fine lines, plain arithmetic, gain writes acting within 2 cycles
     - RTL testbench tb_pll_ctrl: latency_cycles = 2 and gain_write_cycles = 2. Timing at ss: a synthesis estimate
       without placement misses by 12.1 ns (logic_timing in signoff/pending); the flow bench is not built yet
   * - R18
     - Current above about 3 mA buys no amplitude, so the default trim must sit at the knee
     - medium
     - Default trim at the knee of amplitude and phase noise against current
     - pn bench: amp_trimK_v and pn_trimK_dbc at each trim code and corner. The knee reads at code 0 while the
       default is code 2 (trim_default in signoff/pending)
   * - R19
     - The device-voltage figure mixed junction bias with oxide and channel voltages
     - medium
     - Peak Vgs, Vgd and Vds at most 1.95 V for every device, junction bias apart
     - dco bench: device_v_max (row dco_device_voltage) and junction_v_max, at band 0 and band 31
   * - R20
     - The bias had a zero-current state and the div bench forced its nodes by .ic
     - high
     - Start-up that leaves no such state, from a ramp and from the operating point
     - dco bench: startup_ns and bias_start_op_ns at every corner and at slow and cold (rows dco_startup,
       dco_startup_slow_cold, bias_start_op, bias_start_op_slow_cold). The div deck with the divider still needs
       an .ic on the bias from the fixture's own operating point (bias_operating_point in signoff/pending)
   * - R21
     - CI took 279 CPU minutes, over 140 minutes on a 2-core machine
     - high
     - 180 CPU minutes for the whole CI, with a budget per bench
     - Every bench prints cpu_s, signoff's run folder gives the sum and the longest, and CI prints the CPU of
       every process it waited for, samples and faults included. The whole CI is still over 180 CPU minutes, and
       the tdc, loop, model, spur, dco and div benches over their budgets (ci_time and the rows by bench in
       signoff/pending). The note on the CI's CPU against 180 minutes records seven attempts that did not land,
       and why the limit is out of reach with this converter
   * - R22
     - The clkbuf dropped pulses above 3.2 GHz at ss, -40 C, 1.71 V
     - medium
     - Works to the top frequency plus 5% at every corner and crossing
     - div bench at ss, -40 C (row divider_top_cold), with the margin run at 1.05 times the tank frequency;
       its DCO run releases the divider at 16 ns, after the clkbuf's bias settles, since before that the
       duty cycle at clk_div reached 73% and the prescaler dropped edges (note on the divider bench's
       failures); the clkbuf's divider path has no duty-cycle correction (not built)
   * - R23
     - A dither step at 0.8 of nominal puts the loop at 1.54 MHz at ff
     - high
     - Dither step within 0.9 to 1.1 of an eighth of the mean vernier step, at every corner and sample
     - tdc bench: dither_ratio at tt, ss and ff and in the mismatch samples (rows tdc_dither and
       tdc_dither_mismatch). Model: bandwidth with the measured dither step. Not met in one ff sample (1.117,
       listed in signoff/pending)
   * - R24
     - Pull-in on end codes takes 5.4 us from a 4 ns start phase, so cold starts exceed 20 us
     - high
     - Fine code preset from the nearer-band count, divider restarted on a reference edge by div_rst_n
     - model bench: lock_us over 16 start phases and scaled tables. div bench: restart_delay_ps and restart_errors.
       The first div edge comes 2P + 4 clk cycles after the release rather than one divider delay
       (divider_restart in signoff/pending)
   * - R25
     - The rail rule stepped the band during ordinary overshoot
     - high
     - Step only on evidence that the DCO at the rail cannot reach the target
     - logic bench cases overshoot_at_rail (locks with no band step) and drift_while_locked; RTL fault 14 (steps on
       end codes alone) caught by tb_sequencer
   * - R26
     - The CPU table summed to 181 minutes and a spur bench with the divider would cost 50 to 75 minutes a corner
     - high
     - Table rebuilt from measured costs, spur bench without the divider
     - spur bench (DCO, TDC and retiming flops, div from a kit-buffered source): 405 to 445 CPU s a corner with
       other simulations on the machine, against 300 (spur_cpu in signoff/pending)
   * - C1
     - In lock the TDC acts as a bang-bang detector, so the bandwidth is several times its design
     - high
     - As R12
     - As R12
   * - C2
     - A target just beyond the fine range cannot be confirmed by count, and cold start ends in CAL_FAIL
     - high
     - As R13
     - As R13
   * - C3
     - The div pulse width is undefined, and a short pulse makes early edges read as late
     - medium
     - As R14
     - As R14

Third round
===========

The third round was held on the calibrated loop at every corner. Its findings R27 to R38 are fixed in the
architecture, and no requirement was eased. The last column names what covers each today, or says plainly that
it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The RID null sat at 5.17 GHz at tt, and rid_gain_db compared against a core with a different tail current
     - high
     - Coil near 2.2 nH, the bench reads the null of the tail's drain current, rid_gain against the coil's DC
       resistance
     - dco bench: rid_null_ghz at every corner and the project's row rid_null at tt (6.32 GHz on the extracted
       core with coil_rid at 1.51 nH). pn bench: rid_gain_db against the coil replaced by its DC resistance, at
       the same tail current (stretch row, 0.6 to 1.2 dB). The notes on the DCO core retuned before layout and
       on the DCO core on its extracted layout
   * - R28
     - The logic misses setup at the flow's slow corner by about 12 ns
     - high
     - Shorter cycle in the filter, the gain products and the sequencer
     - RTL testbench tb_pll_ctrl: proportional path 2 cycles, integral path 3, a gain write, a change of gain set
       and a normalisation load act in 7. The flow bench times the routed logic at ss and ff: setup -7.138 ns at
       ss (run F3, from -13.671 in F2). Runs F4 to F6 tried the flow's arithmetic choices and a further
       restructured RTL on a branch (-0.780 ns in F5, -1.633 in F6), not taken into the product, so flow_setup and
       logic_timing stand in signoff/pending with five attempts. Hold is met on the product's RTL, +0.171 and
       +0.074 ns at ss and ff in the clean-clone CI of 91ff486 (the notes on the loop filter's
       timing and on the logic through the stock flow)
   * - R29
     - No estimated wire loads in dco_core, tdc or divider
     - high
     - ``cw_`` capacitors on every inter-stage, clock, clear and bus net, and the core simulated from its extraction
       once drawn
     - ``cw_`` capacitors in tdc and divider, with the div and tdc rows rerun at tt, ss and ff. The core is drawn
       (make layout: DRC and LVS), signoff/dco_core.toml judges its DRC, LVS and extraction, and every bench
       that holds dco_core simulates its extraction (signoff/yelka.toml), with c_fix, coil_rid, r_ref and bit
       0's driver mended for it. Band rows, phase noise, the RID null and lock met on it at tt, ss and ff (the
       note on the DCO core on its extracted layout)
   * - R30
     - Bandwidth and peaking read from a fitted linear loop rather than the model's own response
     - high
     - Tones' own reading, the fit printed beside it
     - model bench at tt, ss and ff, N = 31 and 32: bw_mhz and peaking_db are the tones' own reading, two seeds
       of sign-paired tone runs after one lock with four tones between 0.3 and 1 MHz, with the seeds'
       spread printed and checked against 5% and 0.2 dB (a spread beyond it is a note and the listed miss
       tones_seed_agreement, after three attempts at longer tones). 1.08 to 1.24 MHz
       and 1.06 to 1.28 dB (runs M9 to M11 on commit 7d32833), with the loop fitted with both path scales free
       beside them, 2.0 to 5.7% misfit (the note on the model's own tones)
   * - R31
     - Gain in lock 1.18 to 1.38 times design at ss and ff while normalisation reports it within 10%
     - high
     - Find the cause and hold the gain in lock within 15% of design
     - model bench at tt, ss and ff: gain_in_lock_ratio, read from the slope of e on the TDC's input, 1.066 and
       1.100 at tt, 0.989 and 1.022 at ss, 1.114 and 1.090 at ff (runs M9 to M11 of the note on the model's own
       tones). The cause, normalisation's
       ramp on the two wide middle codes and the dither step setting the TDC's gain in lock, is in the note on
       the loop gain in lock after normalisation
   * - R32
     - The model restarts its divider one DCO cycle after the release
     - medium
     - Restart delay taken from the div bench
     - The model bench measures the restart at its corner on the div bench's release circuit (rst_n from a kit
       flop on a reference edge, the divider clocked through reset at N x 100 MHz), from the releasing edge to the
       first div edge: 35.03 and 35.08 DCO cycles at N = 31 and 32 at tt, 35.47 and 35.52 at ss, 36.69 and 33.71 at
       ff (runs R1 to R3 of the note on the divider restart), and the plant's first div edge comes that many cycles
       after the release. The spread of up to one pclk period with the prescaler's phase at the release is not
       modelled, so divider_restart stays in signoff/pending
   * - R33
     - The div bench reaches its operating point with the kit logic near mid-rail and holds bias nodes by .ic
     - medium
     - Supply ramp or .nodeset on logic levels, no .ic on bias nodes
     - Not built yet (bias_operating_point in signoff/pending)
   * - R34
     - Benches take their plan from the corner's name
     - medium
     - Plans from what the bench measures at the corner
     - pn bench: its band from the frequencies of bands 0 and 31 at the corner. Not built yet for the tdc
       bench's expected step, which is still keyed by corner
   * - R35
     - A narrow code reads as missing at the sweep's 5 ps pitch
     - medium
     - Narrow codes bisected to 0.5 ps before they count as missing
     - tdc bench: thresholds from the arbiters' tap skews, so a code no longer reads as missing for the sweep's
       pitch; the arbiters' own trip skews are bounded only to the pitch, and the bisection is not built yet
   * - R36
     - Phase noise met its limit at ff by 0.6 dB, set by the tail's flicker, with the knee at trim code 0 and the
       logic at 2
     - medium
     - Retune the core before it is drawn, design target -112 dBc/Hz at every corner
     - pn bench at tt, ss and ff on the schematic: -119.2, -118.5 and -116.6 dBc/Hz at trim code 0, which the bench
       finds as the knee and the logic resets to; on the extracted core -118.45, -119.26 and -116.93 dBc/Hz
   * - R37
     - A target just past a band's rail times out in pull-in and ends in CAL_FAIL
     - medium
     - A time-out at a rail steps once to the overlapping band
     - Logic bench cases step_past_top_rail and step_past_bottom_rail relock without CAL_FAIL at 0.3 and 2 MHz
       past the rail, and the out-of-range cases still end in it (run L2 of the note on the sequencer, after a
       time-out that fell on the phase's passage through the TDC range failed the 2 MHz step in run L1); a clamp
       released fewer than 255 cycles before the time-out counts as the rail. tb_sequencer's rail time-out and
       second time-out cases
   * - R38
     - TDC figures at trtol=1 with the default reltol are not converged
     - high
     - Converged settings for every TDC figure, CPU won back with fewer conversions
     - tdc bench, the model bench's TDC deck and the loop bench's threshold sweep at reltol 1e-4, with the
       convergence run at tt, ss and ff against reltol 1e-5 (the run record of the TDC bench's convergence) and
       19 conversions a corner where there were 50. The loop bench's settling run stays at trtol 1, since reltol
       1e-4 doubled its CPU (loop_settle_tolerance in signoff/pending)
   * - R39
     - The start-up bypass opened before r_gate's line had charged, so vtg fell 22 to 45 mV after calibration
     - high
     - Hold of 12 to 19 us, smaller bypass switches
     - gate bench rows dco_gate_error and dco_gate_error_hot; model bench row lock_after_gate

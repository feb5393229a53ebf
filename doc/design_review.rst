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
       Model and cocotb cold starts over 16 start phases: not built yet
   * - R2
     - Pull-in through a +-8-step TDC flips the end code at each slip and triggers false band steps
     - high
     - Frequency-aided pull-in from the Gray counter, confirmed band steps, TDC window of half a reference
       period each way
     - tdc bench: saturation_errors over a whole reference period and a missing edge. Pull-in logic and model
       cold starts: not built yet
   * - R3
     - A mid-tread TDC at ss lets the loop wander across the zero bin, 3.5 to 5.5 ps rms
     - high
     - Mid-riser error e = 2q - 17 and a first-order sigma-delta on the fine code
     - RTL testbench: e is never zero, sigma-delta mean. tdc bench: offset_ps of the middle threshold, 1.0 to
       1.9 ps at tt, ss and ff, but up to 18.7 ps (about two steps) in the tt mismatch samples, so the mid-riser
       premise does not hold under mismatch yet (listed in signoff/pending). Model jitter at ss: not built yet
   * - R4
     - A +-8 LSB normalisation square wave clips near a rail and sets G up to twice too high
     - high
     - Band step within 12 LSB of a rail, 4-cycle half period, regression on the applied code, 128 cycles
     - Not built yet (gain normalisation is not built)
   * - R5
     - G outside the integrator rescales the stored code when loaded
     - high
     - acc += G Ki e, y = acc + G Kp e
     - RTL testbench: loading G moves no code. cocotb at K = 0.6 and 1.7: not built yet
   * - R6
     - Sequencer dead ends: wrap from band 0 to 31, no time-out, repeated loss of lock at a rail
     - medium
     - Saturating band arithmetic, defined no-band case, pull-in time-out, one rail rule
     - Not built yet (the sequencer is not built)
   * - R7
     - Coarse step follows the MIM corner while MOS fine units do not, so overlap falls to 7% at a crossing
     - high
     - Fine span at least 2 coarse steps at tt, coarse bits from unit MIM cells
     - dco bench at tt, ss and ff over all 31 pairs (overlap_pct). Crossings: not run yet
   * - R8
     - A 5 mA tail swings 1.1 V a side and overstresses the pair
     - medium
     - About 4 mA with a 2-bit trim, at most 0.9 V a side at ff, every device within 1.95 V
     - dco bench: amplitude_v and peak_device_v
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
     - RTL testbench: p and s change on the falling edge only. cocotb and model N change: not built yet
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
     - model/loop.py with latency 4 in the loop bench (bw_mhz_design, peaking_db_design). The model bench rows
       bandwidth and peaking are not built yet

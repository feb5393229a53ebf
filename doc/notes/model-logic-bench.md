# Logic bench around the model

`benches/logic.py` runs `tests/logic/logic_cases.py` in cocotb on the harness of the loop model, with every loop of the logic closed through the model. The bench has no corner. Its band table is fitted to the dco bench's tt figures, with a 9.6 ps TDC step, a 446 ps divider delay and the design noise. Every case starts from reset with the reset registers, and the filter's error `e_fine` is read on every edge of every case. A case that raises counts as failed, and the others still run.

| Case | Set-up | Passes when |
|---|---|---|
| cold_start_n31, cold_start_n32 | nominal table, three divider start phases | lock within 2000 cycles in a band that reaches the target |
| rail_target_n31, rail_target_n32 | target 1, 2 and 3 MHz beyond the fast end of band 16 | lock within 2000 cycles |
| overshoot_at_rail | target at codes 47 and 50 of band 16, four start phases | lock within 2000 cycles and no band step in STATUS |
| drift_while_locked | lock near code 50, then 2 kHz a cycle towards the nearer rail | the band steps once the right way and the loop relocks |
| change_of_n | lock at N = 32, then CTRL selects 31 | lock within 2000 cycles of the change, P = 15 and S = 1 |
| normalise_near_rails | target at nine codes from 0 to 63 of band 16, fine bank cut to 85% (25% overlap) | G K within 10% of K_DESIGN at every lock, NORMALISE entered within 12 codes of each rail |
| out_of_range_fast, out_of_range_slow | tuning curve two coarse steps beyond band 31 or band 0 | cal_fail within 2000 cycles, cause 2 or 1, band and fine held for 200 cycles at band 31 or 0 |
| e_never_zero | all of the above | e_fine is never zero |

The drift is cut to 0.5 kHz a cycle once the band has stepped, because at 2 kHz a cycle the tracking error of 1.6 half steps stays above the lock detector's bound.

## Failures met

- Normalisation at a rail. In the run of `signoff sim signoff/yelka.toml logic` on the logic of commit 6c1714d, the target at code 0 ended with G K = 0.226 against 0.200, 13% high, where R4 allows 10%. The other eight targets stayed within it. NORMALISE was entered at codes 8 to 60 over the set. The logic of commit cc686f0 retries normalisation at half amplitude, and with it every case of the bench passed (failures = 0, reset_unknowns = 0, 10.3 s of CPU).
- A fast drift at the rail. With the nominal table and a drift of 8 kHz a cycle, the loop reached code 64 in LOCKED, but the accumulator had not reached its top when the lock detector dropped to PULL_IN, so the rail rule had seen no clamped cycles. In PULL_IN the phase left the TDC's range before 16 clamped cycles had passed, and each later slip was taken back into the slip base as the phase crossed the TDC's range again on its way round. The integrator also left the clamp whenever e turned negative on that crossing. No band step came, and PULL_IN timed out to CAL_FAIL (cause 3) after 1500 cycles. The bench case uses 2 kHz a cycle, which the rail rule handles. This failure is not a case of the bench.
- Early tables with a coarse step of nearly a whole fine span put the target in a band that the NORMALISE band check then left for one that could not reach it. Such tables break the architecture's overlap of at least 30%, and the cases now move the nominal table instead.

# CI past its 120 minutes

## Failure

The CI of commit ab7e8cc was stopped at 7200 s, inside `signoff run signoff/yelka.toml`, after pytest and
`signoff/dco_core.toml` had passed. CI on a clean clone of commit f29b208 on this machine (8 cores, with other
simulations beside it for part of the run, the commits after it change no bench) shows where the time went:

| Part | Start | End | Minutes |
|---|---|---|---|
| pytest, layout and signoff/dco_core.toml, one after the other | 23:21 | 23:30 | 9 |
| signoff/yelka.toml, first benches | 23:30 | | |
| loop bench at tt, ss, ff | 23:56, 00:02, 00:06 | 00:43, 00:49, 01:08 | 47, 46, 62 |
| flow bench | 00:07 | past 01:08 | |
| model bench at tt, ss, ff | 23:51 to 23:52 | 00:18, 00:17, 00:21 | 26.0, 25.7, 29.3 |

- signoff hands the benches to its workers in the order of the locked rows that use them, so the loop and
  flow benches, the longest, start last: 26 to 37 minutes into the run.
- The loop bench at ff took 6.5 minutes for its DCO fit (3) and its threshold sweep (3.5), one after the
  other, 23 for the pilot and 31 for the ten transistor cycles beside the settling run.
- pytest ran alone on one core before any signoff run; it took 7.5 minutes in a run beside the flow bench.
- The flow's detailed routing ended its first pass 48 minutes after the flow started. ORFS then runs up to
  five antenna repair rounds (MAX_REPAIR_ANTENNAS_ITER_DRT, default 5), each a new pin access and routing of
  four to six minutes. The check after the first pass found 11 violations, the checks after the first and the
  second round 1 each; the flow was in its third round at 01:08, with two more allowed.
- The model bench at ff came within 0.7 minutes of signoff's default time-out of 30 minutes.
- The faults come after every spec row: none had started at 01:08, though workers were free from 00:49. The
  gate filter fault reruns the phase-noise row at three corners, about 9 minutes a run.

## Fix

- The flow stops after one antenna repair round (`flow/config.mk`). Antenna rules are not among the flow's
  rows, and the second round left the count at 1.
- The flow's worker threads wait passively (`OMP_WAIT_POLICY=PASSIVE` in `flow/run.sh`), as the tool notes
  suggest for a loaded machine, and the flow runs on six threads, since its detailed routing comes when most
  other benches have ended.
- The loop bench runs its DCO fit and its threshold sweep side by side, each in a process of its own, as it
  already runs the transistor cycles beside the settling run.
- `make test` runs pytest beside the signoff runs.
- signoff gets two workers beyond the cores, and every bench but loop and flow runs at nice 10, so that
  those two start sooner and keep their cores while the others wait. The others'
  time-outs are 60 minutes (the tdc bench 40, the model bench 90).

None of these changes a circuit, a deck, a limit or a row.

## Runs

- Loop bench, fits side by side: `signoff sim signoff/yelka.toml loop --corner tt --out build/loop_par_tt` on
  the benches of commit ba3864a (extracted core), beside the flow bench and a loop bench at ff: locked,
  model_agreement 11.76% (12.44 in the CI of f29b208). Band 12, preset 21.168, 504.5 kHz a fine code, TDC step
  9.389 ps, kp and ki as in that CI to the printed digit; the settling run took 271 cycles against 245 there,
  from a start skew 0.003 ps apart.
- Flow with one antenna repair round: the flow note's figures on the flow settings of commit ba3864a, 42
  minutes and 6022.6 CPU s beside two loop benches, slacks as in the CIs of f03ebd1 and 91ff486 to 1 ps.
- CI on a clean clone of commit ba3864a (signoff with two workers beyond the cores, no nice), stopped 63
  minutes in for the changes after it: the signoff/yelka.toml benches started 3 minutes in, the loop benches
  22 minutes in and the flow 30. The loop bench at ff took 4.5 minutes for its fit and sweep side by side and
  30 for its pilot; the flow's clock tree stage took 8.2 minutes against 1.3 in the flow run above; the model
  benches took 31.0, 33.2 and 35.3 minutes at ss, tt and ff, past the time-out of 30 they would have had.
- CI on a clean clone of commit 6b83901 (four workers beyond the cores, nice 10 on every bench but loop and
  flow), stopped 35 minutes in: the early benches ran about twice as long as with two extra workers (dco bench
  16 to 18 minutes against 7 to 9, tdc bench 8 to 10 against 5 to 6), and the loop benches started 35 minutes
  into the run against 22. The next commit goes back to two extra workers.
- CI on a clean clone of commit ba07a80, alone on the machine: 81 minutes (pytest beside it 7.9), 577.0 CPU
  minutes. signoff/yelka.toml's benches took 72.7 minutes and its faults 6.8 (3 of 3 caught). The loop
  benches started 23 to 25 minutes in and the flow 36; the loop bench at ff took 48 minutes (4257.0 CPU s,
  its fit and sweep 2.6 minutes, its pilot 19.5), the flow 34.5 (5472.4 CPU s, one antenna violation left),
  the model benches at nice 10 up to 50 minutes. Every row met but flow_setup, open in signoff/pending, and
  the pending row for peaking failed, since peaking at ss read 1.46 dB at N = 32 there (1.61 in the CI of
  ba3864a, the DCO's flicker corner 89.896 against 89.8961 kHz).

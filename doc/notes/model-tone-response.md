# Bandwidth and peaking from the model's own tones

## What was seen

The model bench judged bandwidth and peaking on the linear loop of the registers fitted to its tones with one common gain scale, and accepted up to 50% misfit. The tones' own reading, printed beside it, came from one seed and one run a tone of 4000 cycles (review finding R30). In run B at ss (below) it gave 0.74 and 1.25 MHz for N = 31 and 32, while the fit gave 1.17 and 1.33 MHz with misfits of 23 and 18%.

## Cause

The TDC's dithered quantization leaves about D/sqrt(12) of white error a conversion, and the DCO's flicker adds more below the corner, so in a 4000-cycle window the noise in a tone's bin is 5 to 15% of the tone's own 0.8 ps. A gain read from one run scatters by that much, and a fit to such tones can be pulled by the weak high tones, whose magnitudes the noise floor raises.

## Fix

Each seed now runs the tones twice from the same lock and the same noise, once with the modulation and once with its negative, and takes the mean gain of the pair. Noise that the modulation does not move (DCO, reference, the dither word and most TDC decisions) cancels, and what remains comes from the decisions that the tone itself moves. Two seeds redraw the noise after one cold start, so they share G and differ only in the measurement's noise. The judged `bw_mhz` and `peaking_db` are the tones' own reading of the mean over both seeds, and the bench checks that the seeds agree within 5% and 0.2 dB (see below for a spread beyond it).

A scratch run at tt (N = 32, 8000 cycles a tone, seeds 1 and 2, the blocks of run B) showed the effect. Single runs of the two seeds differed by 0.49 dB rms over eight tones and by up to 2.4 dB between a run and its partner of turned sign, and the pairs of the two seeds by 0.22 dB rms, five times less in power for twice the cycles. The tones are 0.25, 0.3125, 0.4, 0.5, 0.8, 1.0, 1.25 and 1.5625 MHz, with 8000 cycles each except 6000 at 0.5 and 0.8 MHz and 12000 at 1.0 and 1.25 MHz, where the -3 dB point lies. The designed loop peaks at 0.27 MHz.

## Runs

Model bench, `signoff sim signoff/yelka.toml model --corner C`, extracted DCO core, model figures. Run B is the bench before this change (one seed, the fit with one scale judged), on commit e135f83. Runs M5 (ff), M6 (ss) and M7 (tt) are commit f853943. Runs M1 (tt) and M2 (ff), on the working tree before commit f02376e, and M3 (ss) and M4 (tt), on f02376e, printed the same figures.

| Run | Corner | bw_mhz, N = 31 and 32 | peaking_db | seed spread, bandwidth (%) | seed spread, peaking (dB) | bw_mhz_fit | fit_error_pct |
|---|---|---|---|---|---|---|---|
| B | tt | 1.224, 1.222 (fit) | 1.11, 1.11 (fit) | | | | 16.1, 14.9 |
| B | ss | 1.165, 1.330 (fit) | 1.15, 1.05 (fit) | | | | 23.3, 17.9 |
| M7 | tt | 1.095, 1.089 | 1.31, 1.24 | 1.5, 2.5 | 0.08, 0.07 | 1.146, 1.134 | 3.0, 4.1 |
| M6 | ss | 0.986, 1.088 | 1.21, 1.41 | 0.1, 3.7 | 0.06, 0.17 | 1.118, 1.164 | 4.8, 4.5 |
| M5 | ff | 1.090, 1.116 | 1.30, 1.22 | 0.4, 1.0 | 0.08, 0.06 | 1.123, 1.158 | 3.1, 2.6 |
| M8 | tt | 1.077, withheld | 1.34, withheld | | 0.27 at N = 32 | | |
| M9 | tt | 1.164, 1.159 | 1.22, 1.09 | 4.5, 3.2 | 0.11, 0.01 | 1.163, 1.147 | 2.3, 2.2 |
| M10 | ss | 1.077, 1.213 | 1.28, 1.24 | 3.6, 1.8 | 0.09, 0.07 | 1.091, 1.140 | 5.7, 3.5 |
| M11 | ff | 1.235, 1.173 | 1.20, 1.06 | 2.0, 3.3 | 0.15, 0.07 | 1.222, 1.155 | 2.0, 2.4 |

Every reading meets the specification's 0.8 to 1.5 MHz and 1.5 dB, and the seeds agree within 5% and 0.2 dB. The margins are smallest at ss for N = 32, with 1.41 dB of peaking and the seeds 0.17 dB apart. With the pairs the fit with both scales free misses the tones by 3 to 5%, where the one-scale fit missed single runs by 15 to 23%.

Run M8 is the same bench at tt on the working tree of commit 92c9a82, where the restart measured from the div bench's release circuit had come in. Its two seeds disagreed by 0.27 dB in peaking at N = 32, so the bench withheld bandwidth and peaking at N = 32, and the rows passed on N = 31 alone. Two changes followed in commit 7d32833. The three lowest tones, which lie around the peak, now run 16000 cycles each (8000 before), and 0.5 MHz 8000 (6000 before). And a bench that withholds bandwidth or peaking at either N now fails with "no bandwidth and peaking from the tones at N = ...", instead of letting the row be judged on the other N. Runs M9 (tt), M10 (ss) and M11 (ff) are `signoff sim signoff/yelka.toml model --corner C` on the working tree of that commit, one corner a run with three runs beside each other. Every reading meets the specification, with the seeds within 4.5% and 0.15 dB. The bandwidth at tt reads 6% higher than in M7, within the scatter that the seeds' spread of up to 4.5% allows. Peaking is largest at ss for N = 31 (1.28 dB, 0.22 dB under its limit). The gain in lock against design (gain_in_lock_ratio) was 1.066 and 1.100 at tt, 0.989 and 1.022 at ss, and 1.114 and 1.090 at ff, and the slowest cold start locked after 18.71, 16.15 and 18.19 us.

## Seeds that disagree

The clean-clone CI of commit f03ebd1 (the tones of runs M9 to M11) stopped the model bench at ss: its seeds differed by 3.1% and 0.34 dB at N = 31 and by 2.8% and 0.22 dB at N = 32, so the bench withheld bandwidth and peaking at both N and failed. Its blocks matched run M10's to eight or nine digits (the tuning table's centres differed by 1 to 2 Hz), and that was enough to give the tones another draw. Run M12 is the bench at tt, ss and ff on the working tree of commit 77378d2 (the bench of f03ebd1) with the three lowest tones at 40000 cycles, 0.5 MHz at 16000, 1.0 and 1.25 MHz at 20000, and 0.95 ps of modulation, twice the cycles of a run. At tt and ff the seeds agreed within 3.9% and 0.11 dB, but at ss they differed by 1.2% and 0.28 dB at N = 31 and by 6.1% and 0.05 dB at N = 32. The spread did not shrink with twice the cycles and 19% more modulation, so it is not the measurement's noise alone. The likeliest cause, not yet shown by a run, is that the gain in lock moves with where the phase sits on the TDC's unequal codes (8.6 to 10.8 ps at tt), which the DCO's flicker moves slowly. The tones are back at the counts of runs M9 to M11. A spread beyond 5% or 0.2 dB is now printed with a note, the bandwidth and peaking rows judge the seeds' mean, and the miss stands in signoff/pending as tones_seed_agreement with its three attempts. The model bench took 1140, 1044 and 1277 CPU s at tt, ss and ff in run M12.

The tone runs cost CPU. The cosim part of the bench took 387, 350 and 450 CPU s at tt, ss and ff in runs M7, M6 and M5, against 155 and 132 s at tt and ss in run B, and the whole bench 714, 678 and 779 s, on a machine shared with about ten other simulations. With the longer tones the cosim part took 477, 453 and 538 CPU s at tt, ss and ff in runs M9, M10 and M11, and the whole bench 798, 756 and 869 s, with six other simulations on 8 cores.

## Readings that follow the last digits of the blocks

On the core of commit 79618cf the peaking at ss for N = 32 read 1.61 dB (two `signoff sim` runs at commit 61ebb6d
and the clean-clone CI of commit ba3864a) or 1.46 dB (the clean-clone CIs of commits f29b208 and ba07a80). The
blocks of those runs differed only in the DCO's flicker corner, 89.8961 against 89.896 kHz, which came out of the
same decks. A change in the sixth digit of the model's noise thus moved the reading by 0.15 dB, about the seeds'
spread. Commit 0229b1a took the DCO's noise into the model at 0.01 dB and four digits: two `signoff sim` runs at
ss from folders of different path lengths then read 1.506 dB with the same figures, but
`signoff run` in the clean-clone CI of commit 127b6b4 read 1.45 dB, so the rounding did not make the reading
repeat between the two commands and hid the variation below the measurement rather than finding it. It was
reverted. Where the sixth digit of the flicker corner comes from is not known; the spread stays in
tones_seed_agreement. With the tracking gains designed for zeta 1.3 the reading at ss for N = 32 is 1.14 dB
(note on the loop's peaking margin), so a spread of that size no longer decides the row.

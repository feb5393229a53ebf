# The TDC reads low in the settling deck

In the settling runs of commit 1c19263 the transistor TDC read lower than the threshold sweep predicts for the same time error at its ports. We matched each q in the wrapper's trace against t_ref - t_div of the conversion it came from (the edge before the one on which it was logged) and against the thresholds of the same run's sweep:

| Corner | Mean q against the sweep | Threshold shift that fits best | Readings still off after the shift |
|---|---|---|---|
| tt | -1.5 codes | +13 to +14 ps | 59 to 64 of 288 |
| ss | -1.7 codes | +21.5 to +22 ps | 73 to 79 of 286 |
| ff | -1.3 codes | +9 to +10.5 ps | 72 to 75 of 256 |

The shift grows toward the slow corner, as an input edge's delay does. The settling deck drives div from the behavioural divider's kit buf_2 with 20 fF of wire, and the TDC bench's deck, from which the sweep comes, drives both inputs through a buf_2 and a clkbuf_4. The slower div edge then reaches the TDC's port inverter with more delay than the edge at the port shows, which reads as a later divider and a lower q. This is the likely cause, and it has not been measured on its own. Every reading that stays off after the shift is off by one code, and its error lies a median 1 to 2 ps from a shifted threshold. In lock most errors sit that close to one, so the sweep's thresholds, placed within a quarter of the expected step, can't say more there.

The offset moves the lock point of the settling run and its first e, not the start error at the ports or the lock criterion. The model takes the sweep's thresholds, so a comparison of the model with this run on a phase step must allow for it. Either deck could be changed so that both see the same div edge: the behavioural divider's output stage could take the kit cells of the TDC bench's div path, or the sweep could drive div as the settling deck does.

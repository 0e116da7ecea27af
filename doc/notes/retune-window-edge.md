# Frequency change inside the band's window

## Failure

A 10% change that ended inside the band's control window, but more than 14.36% from the band's count at vdd/2, reran band search and missed the 4 µs settling row. The model bench's three cases (project rows retune_window_up, retune_window_down and retune_window_twice) start band search on the band that the fit picks and then change N.F through UPDATE with the logic's own keep decision. At tt (band 12, count 3.055 GHz, window 2.554 to 3.808 GHz) they are:

| Case | N.F | Last target against the count | Settling to 100 ppm after the last UPDATE |
|---|---|---|---|
| up | 13 + 208/8192 to 14 + 2686/8192 | 17.3% above | 7.66 µs |
| down | 11 + 5182/8192 to 10 + 4711/8192 | 13.5% below | 7.72 µs |
| twice | 12 + 1758/8192 to 13 + 3572/8192 to 14 + 6387/8192 | 20.9% above | 7.75 µs |

In each, the band was counted once at vdd/2, the count lay beyond CHECK_SPAN of the target, and band search moved to the next band (model bench at tt on commit a6013a4 with the cases added, run folder /work/runs/i26/model_tt).

## Cause

The keep decision judged a fresh count at vdd/2 against one span, the least half-span of any band at any corner (14.80%, band 15 at ff and 125 °C) less one count. A band's reach from its count differs by band, by direction and by corner: band 12 reaches 24.6% above and 16.4% below its count at tt, but only 18.8% above at ff and 125 °C and 14.4% below at ss. No single span taken from the count can follow that, so every target between the least span and the band's own reach went to band search.

## Attempts

1. A fresh count at vdd/2, kept within CHECK_SPAN (14.36%) of the target. This is the rule that failed above. It met the rows that start at the band's count (retune_from_count) but not a change that ends further out.
2. A count at the window's edge. Beyond H the logic now holds VCTRL at the edge of the control window on the target's side and counts the band once at the new N.F. The preset cell has two more levels for it, 0.3 × VDD (HOLD_LOW) and 0.7 × VDD (HOLD_HIGH), which are the window's edges (0.2 V and VDD − 0.2 V) at 0.665 V and lie inside the window at higher supplies. The band is kept when the count passes 256 by at least one (up) or stays below it by at least one (down), that is when the band reaches the target inside its window at the die's present temperature and supply. A band that temperature has moved fails the count and band search follows, as before. The stored count stays the one at vdd/2. REACH_SPAN is now derived from the widest window of any band at any corner (28.07% above its count and 18.86% below it, both ff at −40 °C) and the drift, (1 + 7.60%)/(1 − 18.86%) − 1 = 32.7%, so that no target that any band could reach goes to band search without a count.

The second attempt met the rows. At tt the three cases keep band 12 after one count and settle in 1.81, 1.82 and 1.52 µs, and retune_from_count's two changes in 2.04 and 1.98 µs (RTL around the model fitted at tt, run folder /work/runs/i26/model_tt, the fitted bench's retune runs repeated on the mended logic). The loop closes from the edge level, which lies nearer such a target than vdd/2 does. The clean-clone CI run of 87f07a9 gave the same figures at tt and these at every corner (RTL around the model fitted at each corner), each with the band kept after one count:

| Row | tt | ss | ff |
|---|---|---|---|
| retune_window_up (µs) | 1.81 | 2.18 | 1.89 |
| retune_window_down (µs) | 1.82 | 2.10 | 1.80 |
| retune_window_twice (µs) | 1.52 | 2.05 | 1.75 |
| retune_from_count (µs) | 2.04 | 2.35 | 1.97 |

At ss and ff the cases end nearer the count than at tt (12.9%, 11.2% and 15.7% at ss, 14.1%, 12.0% and 21.0% at ff), because band 14's window at ss reaches only 18.5% above its count and band 9's search range at ff ends 4.3% above its count.

## Cost

A target within about one count of the hold level, or between the hold level and the window's edge at supplies above 0.665 V (10 mV at 0.7 V, 20 mV at 0.735 V), still reruns band search, because the count cannot show that the band reaches it inside the window.

# Frequency change from a band's count

## Failure

A 10% change that starts at a band's count reran band search and missed the 4 µs settling row. The model bench's case (project row retune_from_count) starts the logic at the count of the band in use, that is at the band's frequency with VCTRL at vdd/2, and then writes N.F 10% up and, in a second run, 10% down through UPDATE with LMS_EN set. The logic's RTL runs around the model fitted to the schematic at the corner.

With the keep rule of the time, a band was kept only when the new target lay within H = 7.13% of its stored count. At tt (band 12, count 3.055 GHz) both changes reran band search, which then even chose bands 13 and 11, and they settled to 100 ppm in 6.56 and 6.60 µs (LOCK 8.44 and 8.46 µs after UPDATE), against 4 µs. Run folder /work/runs/retune21/model_tt, the model bench with the case added on commit 0b2e1eb.

## Cause

H guards against a stored count that the die's temperature has made stale. It is the least half-span of any band at any corner (14.80%) less the ring's whole drift at vdd/2 from −40 to 125 °C (7.60%). Every band reaches at least 14.80% either side of its count, so every 10% change that did not straddle the stored count left H and went to band search, although its target lay inside the band. The logic bench's retune case had been placed on either side of the stored count, and the model bench's frequency step holds the band by construction, so no settling run made the logic's own decision on such a change.

## Fix

The first attempt met the row. A target beyond H but within REACH_SPAN (23.14%) of the stored count no longer starts band search. The logic holds VCTRL at vdd/2 and counts the band once at the new N.F, with the check that a preset band already had, and keeps the band when that fresh count lies within CHECK_SPAN (14.36%, the least half-span less one count in 256) of the target. The fresh count shows the band at the die's present temperature, so no drift needs to be subtracted, and a band that temperature has moved away fails it and leads to band search. Beyond REACH_SPAN no drift can bring a band within CHECK_SPAN, so band search starts at once as before. Within H the band is still kept without a count. The note "Frequency change" gives the derivation of the three spans.

The count costs 289 reference cycles and the loop then closes from vdd/2, so a change on this path settles in about 2 µs rather than the 0.86 µs of a band kept at once.

| Corner | Band, count at vdd/2 | 10% up | 10% down |
|---|---|---|---|
| tt | 12, 3.055 GHz | 2.020 µs, LOCK at 3.880 µs | 1.960 µs, LOCK at 3.848 µs |
| ss | 14, 3.238 GHz | 2.392 µs, LOCK at 4.172 µs | 2.392 µs, LOCK at 4.164 µs |
| ff | 9, 3.118 GHz | 1.876 µs, LOCK at 3.792 µs | 1.868 µs, LOCK at 3.772 µs |

Each change kept its band after one count, with no band search (RTL around the model fitted at each corner, hand runs of the model bench with the mended logic, run folders /work/runs/retune21/model_tt, model_ss and model_ff). The two runs add about 5 s of CPU to the model bench at each corner. The logic bench gained the moved_band case, in which a band slowed by 8% after its count fails the count, and its band_change and near_h cases now follow the three paths. The stock flow on the mended logic gave 0 routing violations, 0.155 ns of setup slack and 0.026 ns of hold slack (flow bench, run folder /work/runs/retune21/flow, 806 s of CPU).

A change that ended more than 14.36% from the band's count still reran band search, even where the band's own window reached the target. The note "Frequency change inside the band's window" gives that failure and the count at the window's edge that replaced the count at vdd/2 on this path.

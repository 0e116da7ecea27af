# Band choice in the oscillator bench

## What was seen

The oscillator bench chose, for each target from 2.0 to 4.0 GHz, the band whose curve passes through the target nearest the middle of the control window. The logic's band search chooses differently: it holds VCTRL at vdd/2, counts the feedback edges over 256 reference cycles, runs a binary search over the four band bits that keeps a bit while the count is 256 or less, and then counts the last trial's neighbour and keeps the nearer of the two counts (the first one on a tie). The two rules were compared on the band tables of the oscillator bench in the clean-clone run of commit 23f3ff4 (schematic, doc/plots/tuning.csv), for 2001 targets in 1 MHz steps:

| Corner | Targets that differ | Band the logic picks |
|---|---|---|
| tt | 26 | the lower one in every case |
| ss | 23 | the lower one in every case |
| ff | 19 | the lower one in every case |

The middle-of-window rule compares distances in ln f, and the count rule compares them in f, so near the boundary between two bands the logic stays in the slower band. The bench therefore measured band tops and acquisition periods for a band choice that the chip does not make. The logic bench checked the choice only at N = 8 + 8191/8192 and N = 16, on the model's ideal bands.

## Fix

kerfrac.ring.picked_band keeps its name and arguments, and now replays the logic's band search (kerfrac.ring.band_search) on the count of each band at the middle of the window, which is vdd/2 in every bench. With ln f taken as linear in VCTRL, that count is 256 times the geometric mean of the band's two window ends over the target. The count is left unrounded. The chip's whole count can be one edge more or less, by the phase of the first feedback edge, which moves the choice only for targets within 1/256 of a decision point. picked_band fails when the band that search picks does not reach the target inside its window.

The replay is checked against Icarus on the module itself: tests/test_ring.py runs band_search over 108 tables of band counts (the ends of the table, ties, counts of exactly 256, rising bands and unordered counts) and requires the same band in each. Its known answers include a target between two bands where the old rule and the logic differ.

On the same tables the set of bands picked at each corner is unchanged (8 to 14 at tt, 11 to 15 at ss, 2 to 12 at ff), so the bench measures the same band tops. The acquisition period can move, because the band changes at a few targets, and the oscillator bench has not been rerun with the new rule. The band that the logic picks holds the target at least 6.8% inside its window in frequency (ss), the least at any corner.

The logic bench's band_search case now also starts a search at N.F = 8.0 after N = 16. In run /work/runs/tests/logic (RTL and model, this revision) it picked band 7 at 2.0335 GHz for 2.0 GHz, locked after 1976 cycles within 0.04 ppm, and every case passed with failures = 0, in 42 s of CPU.

## Open

Two other benches still choose by the old rule. The loop bench's fit (model/fit.py, pick_band) takes the band nearest its middle in ln f, and the converter bench (BandSearch.pick) the band that reaches the target nearest mid-window. kerfrac.ring.band_search also takes a function of the band in place of the 16 counts, so a bench that runs its bands on demand can count only the five bands that the search visits.

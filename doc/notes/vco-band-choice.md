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

## Model fit and loop bench

The model fit (model/fit.py, which the model and spur benches call) and the loop bench's fit now pick bands by the same replay. Each counts a band that the search visits from its own oscillator run with VCTRL at vdd/2. The count is 256 times the band's frequency there over N.F times 250 MHz (kerfrac.ring.window_count), left unrounded, and nothing else goes into the choice.

The model fit runs band 11 first, then every band that the search visits at the fit's N.F (12 + 2592/8192 in both benches) and at the ends of its range (N.F = 8.0 and 16.0 in the model bench), and then every band between the bands picked at the ends. With bands that rise with their number, a higher target never picks a lower band, so these are exactly the bands picked inside the range, and only they are fitted. A band visited only for its count is run but not fitted. The spur bench, whose range is its one target, therefore fits only the band it picks. pick_band fails when the picked band does not reach N.F times 250 MHz inside the window.

The loop bench counts each visited band from a run at vdd/2 alone, which costs about a third of a three-level staircase, and runs the three search levels only on the band it picks before refining about the target as before. The search starts at band 8, as the logic's does, and that first count run is sized for a band at 0.4 of the target (COUNT_SHARE).

tests/test_fit.py and tests/test_loop_band.py use bands at 1.87 and 2.135 GHz at vdd/2. The target 2.0 GHz (N.F = 8.0) lies above their geometric mean and below their arithmetic mean, so the logic picks the lower band and the middle of the window in ln f the upper one. Both files require the lower band there, the upper one just above the arithmetic mean, counts taken at vdd/2, and runs of the visited bands only.

### Runs

The model fit's walk was run alone at tt, before the change (commit ad3660e) and after it, together with the spur bench's walk (range 3.0791 GHz only). The run folders are /work/runs/band/before_tt and /work/runs/band/after_tt, made by walk_before.py and walk_after.py in /work/runs/band (schematic). The fit's pump and converter runs take no part in the band choice and were not run.

| Walk at tt | Before | After |
|---|---|---|
| Model bench, bands run | 8 to 14 | 8 to 14 |
| Model bench, bands fitted | 8 to 14 | 8 to 14 |
| Model bench, band at N.F = 8.0, 12 + 2592/8192 and 16.0 | 8, 12, 14 | 8, 12, 14 |
| Model bench, staircase CPU | 96 s | 109 s |
| Spur bench, bands run | 11, 12 | 8, 11, 12, 13, 14 |
| Spur bench, band at 12 + 2592/8192 | 12 | 12 |
| Spur bench, staircase CPU | 35 s | 71 s |

The band frequencies moved by at most 97 ppm (band 8 and band 14 at the window's ends), because the runs are sized from other guesses, which also accounts with the machine's load for the 13 s more CPU. That is far inside the 0.4% to which band frequencies repeat between runs of different length. The model bench's figures were not recomputed, because the band, the fitted bands and their curves are the same to that accuracy. On the bands of the run after the change, one of the 33 N.F values of the model bench's budget sweep picks another band under the logic's rule than under the old one: N.F = 11.5 (2.875 GHz) takes band 11 instead of band 12, because it lies between the two bands' geometric mean (2.8715 GHz) and arithmetic mean (2.877 GHz). The budget sweep takes every band whose window holds each N.F, so its figures do not depend on that choice.

The walks at ss and ff were not run. Replayed on the oscillator bench's band tables (doc/plots/tuning.csv), the model walk runs 7 bands at ss (5 before, with bands 8 and 10 counted only) and 12 at ff (11 before, with band 1 counted only). The spur walk runs 5 bands at ss and ff (4 and 3 before). A staircase cost 7 to 20 s in the clean-clone CI run of c584f82. The band at 12 + 2592/8192 stays 14 at ss and 9 at ff, and the fitted bands stay 11 to 15 and 2 to 12.

The loop bench's band walk (Fit.fit_bands, with no loop run) was run at tt on the settling, cancellation and power targets, before and after the change, in /work/runs/band/loop_before_tt and /work/runs/band/loop_after_tt (loop_walk.py, schematic).

| Loop bench walk at tt | Before | After |
|---|---|---|
| Runs | staircases of bands 11, 12 and 14 | counts of bands 8, 12, 13 and 14, staircases of bands 12 and 14 |
| Bands at 3.0791, 3.8291 and 4.0 GHz | 12, 14, 14 | 12, 14, 14 |
| VCTRL change | | −0.029, −0.006 and +0.004 mV |
| Kvco change | | −0.023%, −0.001% and +0.005% |
| CPU of the runs, refinement included | 97 s | 100 s |

The loop bench was not run at ss and ff. On the band frequencies of the clean-clone CI run of c584f82 (the loop bench's staircases, and the model bench's for bands the loop bench did not run), its targets pick the same bands as before at ss (14, 15) and ff (9, 11). The search counts four bands at tt, five at ss and five at ff (8, 9, 10, 11 and 12), where the old walk ran three, four and two staircases. At ff, where a staircase took about 30 s, that is an estimated 50 s more, if a count run costs a third of a staircase as it did at tt.

The set of bands picked at each N, from which the converter's range table was built (see "Converter range table"), is the same under both rules on the oscillator bench's tables at tt, ss and ff, so the table needs no change.

The logic bench's band_search case checks the band chosen at N.F = 8.0 (band_8), and in run /work/runs/band/logic (RTL and model, this revision) it picked band 7 at 2.0335 GHz for 2.0 GHz, with failures = 0 over every case in 33.5 s of CPU. The check fails when a neighbour that was counted is more than 0.5% nearer the target in frequency.

## Buffer bench

The buffer bench now picks its band for 2.0 and 4.0 GHz by the same replay, counting each band the search visits at vdd/2 (benches/buffer/bench.py, operating_point). At ff (`signoff sim signoff/kerfrac.toml buffer --corner ff`, schematic, this revision) it picked band 2 for 2.0 GHz, where the old rule took band 3 in the clean-clone CI run of c584f82, and band 12 for 4.0 GHz as before. duty_low moved from 47.72 to 47.80% and duty_high stayed at 52.09%, against 46 and 54%. The bench took 161 s of CPU against 158 s. tt and ss were not run by hand.

# Ring start over threshold mismatch

The oscillator bench starts 20 rings with threshold offsets from equal stage outputs at every corner and prints `start_mismatch_failures`, the number of seeds that do not run at their band's frequency at the end of the run. The offsets are those of the buffer bench (numpy default_rng seeds 1 to 20, a 10 mV sigma of delvtrand on every transistor of the ring and its taps). Every figure in this note comes from the schematic, in the oscillator bench's deck with its loads.

## Case

Only band 15 with VCTRL at the bottom of the control window (0.2 V) is run. Every band capacitor is then open and the tail is at its most starved, so the latch is at its weakest against the drive of the main inverters (see "Ring start from equal outputs at ff"). Every failure to start that the hand runs have shown was in this case at ff: the ring with a 428-fin latch without offsets at 0.2, 0.25 and 0.3 V, and seed 18 with a 535-fin latch. The other two cases of the full set (band 0 at 0.2 V, with every capacitor closed, and band 15 at vdd − 0.2 V, with a strong tail) started for every seed and latch tried. The bench takes the case's frequency without offsets from its own band table, so no further run is needed.

## Length and check

| Setting | Value |
|---|---|
| Start | Equal outputs, (1, 1), (0, 0), (1, 1), (0, 0) for stages 1 to 4 |
| Length | 3.5 periods of the case's frequency without offsets |
| Largest step | 1/170 of that period, 1.26 ps at ff to 1.77 ps at ss |
| Pass | In every stage, the last cycle between like crossings of its differential output is within 10% of the period and swings past ±0.6 vdd, and it ends less than 1.1 periods before the end of the run |

The run is counted in periods of the band, so it is 0.75 ns at ff and 1.05 ns at ss. In the hand runs with the 642-fin latch every seed ran at the band's period from 1.23 periods after the start or earlier at tt, ss and ff, and with 535 fins from 1.48 periods or earlier, except seed 18. One whole cycle in every stage needs at most 1.5 periods more, so a ring that runs from 2 periods on still passes. The slow mode repeats at about a quarter of the band's frequency and so never shows a cycle at the band's period. The 10% tolerance allows for the few percent by which the offsets move the ring at a fixed VCTRL, which the loop takes up.

The records of those hand runs were cut short to check the length. Cut to 2.5 periods, every seed that started still passed, and seed 18 with 535 fins still failed. With 428 fins, however, four seeds changed verdict between 2.0 and 4.5 periods, because such a ring runs for a while and then stalls. The length of 3.5 periods is therefore kept instead of the least that passes.

## Time step

At ff most seeded starts collapse the 2 ps step, at node di_stop between 0.4 and 1.6 ns into the run, and with 535 fins 6 of 20 seeds also collapsed a 1.5 ps step. Each collapse wastes nearly a whole run before the bench repeats it at 1 ps, so a first cut set of 4.5 periods at 2 ps cost 356 s at ff. A step of 1/170 of the band's period (1.25 ps at ff with 642 fins) ran every seed through without a collapse. The longer period at tt and ss gives those corners a longer step and the same number of steps a run.

## Check against the slow mode

For this check the four latch devices in the run folder's copy of the cells were set to another size in place of those of analog/vco_stage.sp, and the bench's own functions were run at ff (the band 15 staircase, then the cut set):

| Latch | Full set, by hand | Cut set | Cut set CPU (s) |
|---|---|---|---|
| 535 fins | Seed 18 in the slow mode in band 15 at 0.2 V, 59 of 60 start, 1389 s | Seed 18 fails, 19 of 20 start | 151 |
| 428 fins | Not run. Without offsets the ring stays in the slow mode at 0.2 to 0.3 V | Seeds 3, 4, 5, 6, 8, 10, 11, 12, 17, 18 and 20 fail | 141 |
| 642 fins | 60 of 60 start, 1628 s | 20 of 20 start (in the bench run below) | 138 |

The full set is the bench's `start_mismatch` (the run behind `--start-mismatch`) on the same cells. With 535 fins it was run again for this check and repeated the result recorded in "Ring start from equal outputs at ff" (seed 18 alone fails), and the 642-fin row is that note's record. The cut set therefore catches the slow mode that the full set found, at about a ninth of its CPU.

## Figures

From `python3 benches/vco/bench.py --corner C` with the 642-fin latch, one corner at a time, with other simulations on the same machine (load average near 7 on 8 cores):

| Figure | tt | ss | ff |
|---|---|---|---|
| start_mismatch_failures | 0 | 0 | 0 |
| Seeded starts, CPU (s) | 155 | 153 | 138 |
| cpu_s, whole bench | 562 | 704 | 981 |

Every seed showed two or three whole cycles in every stage, and no seeded run collapsed its step. The bench's other figures are those of "Ring start from equal outputs at ff" to the last digit shown there.

## Full set by hand

`python3 benches/vco/bench.py --corner C --start-mismatch` still runs all three cases for every seed from equal outputs, each for 1 ns plus three periods with the bench's 2 ps step, and prints `startup_mismatch_failures`. It costs 12 to 27 CPU-minutes a corner. Run it after any change to the ring's cells, because a change can move the weakest case away from band 15 at 0.2 V.

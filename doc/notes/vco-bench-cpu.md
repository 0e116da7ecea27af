# Oscillator bench: CPU time

## What was seen

The first oscillator bench took 12 to 25 CPU-minutes a corner. It ran 33 points, each started from a stopped ring with a 1 ps largest step, and loaded the taps with stand-in gates. The plan's budget is 6 CPU-minutes a corner under CI's load.

## Bench as built

Each band takes one run. The ring starts from a running state (ring nodes at the rails in the pattern (1, 0), (1, 0), (0, 1), (0, 1) for stages 1 to 4) with VCTRL at vdd − 0.2 V, and VCTRL steps to 0.2 V halfway. A level settles for two expected periods after the start and for one after the step, and is then measured over 1.3 expected periods. The frequency is the mean over the eight kinds of differential crossing (stages 1 to 4, rising and falling) that occur twice in that window, and the run fails unless they agree within 1%. The expected periods come from the two bands above, made 10% long, and a level that shows too few crossings doubles the run. The top with VCTRL at vdd is run only for band 15 and the bands that 2.0 to 4.0 GHz picks. Every run uses the trapezoidal rule with a 2 ps largest step.

The first version of this bench measured each level over 1.2 periods from the rising crossings of one node. Such a window holds two rising crossings only in about one case in five, so nearly every band ran twice, and the bench took 846 s at tt. Taking every kind of crossing fixed it.

The deck carries 274 transistors: the ring with its taps (140), d2s (20), the divider's first div23 cell (34), phase3 (76) and the bench's enable driver (4). At the 2 ps step each time point takes about 3.4 Newton iterations, and device evaluation sets the cost.

## Time step

At ss, band 0 with VCTRL at 0.2 V, a 4 ps largest step moved the frequency by −53 ppm against 1 ps, and 6 ps and longer stopped with "Timestep too small". The fastest point of any corner is ff, band 15 with VCTRL at vdd. There the 1 ps run gave 9.539586 GHz over 56 periods, but the 2 ps run cannot start (see "Oscillator bench: running start at ff"), so ff runs at 1 ps anyway. The check is therefore made at tt, band 15 with VCTRL at vdd (`python3 benches/vco/bench.py --corner tt --step-check`): over 46 periods from 2 to 8 ns the 1 ps run gave 7.905347 GHz (69 s) and the 2 ps run 7.899301 GHz (37 s), a change of −765 ppm. The 2 ps step therefore does not meet the aim of 20 ppm against 1 ps on this deck, and every band frequency of the bench reads about 0.08% low at the fastest point. The range and overlap figures have far more margin than that, but the step stays at 2 ps only because 1 ps would double the CPU.

## CPU a corner

| Corner | CPU (s) |
|---|---|
| tt | 366 |
| ss | 527 |
| ff | 780, nearly every run repeated at 1 ps (see "Oscillator bench: running start at ff") |

These come from hand runs with other simulations running beside them on the same machine (load average 6 to 7 on 8 cores), with the latch at 642 fins. The ring with a 428-fin latch took 374, 471 and 610 s in the same way, and a 535-fin latch took 229, 271 and 543 s under a lighter load, so the figures move by about half with the load. ss and ff stay over the 360 s budget, ss because its bands are slowest and ff because its runs are repeated at 1 ps. The band table with per-level settling and measuring accounts for about four fifths of each figure.

The full start from equal outputs over threshold mismatch (`--start-mismatch`, 60 runs a corner) is run by hand, because it costs far more than the bench itself. The bench runs its cut set of 20 seeded starts, which adds 138 to 155 s a corner (see "Ring start over threshold mismatch").

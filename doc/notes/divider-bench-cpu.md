# Divider bench: CPU time

## What was seen

The plan gives the divider bench 6 CPU-minutes a corner under CI's load. The earlier bench took about 11 minutes, and it split the moduli between its frequencies. Counting every modulus once at 2.0 GHz and once at the top frequency, as the bench now does, costs more than that.

## Runs

The bench makes four runs, one after another.

| Run | Transistors | Length |
|---|---|---|
| Ring in its top band | about 165 | 2 ns at a 1 ps largest step |
| retime_ff sweep | about 50 | 101 steps of D, 51 ns at 2 ps |
| Count at 2.0 GHz | about 250 | 508 input periods, 265 ns |
| Count at the top frequency | about 250 | 508 input periods |

Each count run costs about 10 ms of CPU a time point with other jobs on most cores (3.2 Newton iterations a point, about 11.5 µs a transistor and iteration). The decks use KLU, which took 30.5 s against 46.2 s for the default solver on the first 18 ns at 2.0 GHz, in two runs a few minutes apart under changing load, so the gain is uncertain. The 2.0 GHz run takes its largest step at almost every point between clock edges (65 799 points in 265 ns at tt), and the top-frequency run is set by its edges (33 992 points in 67 ns at tt).

The largest step is limited by the kit, not by accuracy. With a tap driving a TSPC clock input, a step of 8 ps or more stops the transient with a collapsed step at the first tap edges (a single retime_ff on a tap is enough), and so does Gear. A larger source resistance, a larger node capacitance, looser tolerances, a higher iteration limit or breakpoints at the ramp's midpoint did not help. The trapezoidal rule at 5 ps counts at tt. At ff it collapsed on the ring node at 5, 4 and 3 ps, so the bench then falls back to the whole-loop setting of this kit (Gear at 2.5 ps, then 1.8 ps).

The earlier bench drove MOD from an Icarus co-simulation and blamed the co-simulation for its collapsed steps. MOD now comes from XSPICE flops (a one-hot ring that steps through the sequence and five output flops), which take part in the solver's rollback, and the collapse is the same without them.

## Results

CPU time of the whole bench from `python3 benches/divider/bench.py --corner CORNER`, with other benches running on most cores. The load changed between the runs, which accounts for much of the difference between tt and ss.

| Corner | Ring (s) | Flop sweep (s) | Count at 2.0 GHz (s) | Count at the top (s) | Whole bench (s) |
|---|---|---|---|---|---|
| tt | 12.8 | 49.7 | 625.1 (trap, 5 ps) | 348.0 (trap, 5 ps) | 1035.5 |
| ss | 9.5 | 46.2 | 366.5 (trap, 5 ps) | 201.4 (trap, 5 ps) | 623.5 |
| ff | 7.6 | 26.4 | 6 (trap, 5 ps, collapsed) + 811.9 (Gear, 2.5 ps) | 40 (trap, 4.2 ps, collapsed) + 338.8 (Gear, 2.5 ps) | 1229.8 |

## Still open

The bench took 10 to 21 CPU-minutes a corner against 6, the most at ff, where both count runs need Gear at 2.5 ps (117 740 points at 2.0 GHz). Each count run alone exceeds the budget while the largest step stays at 5 ps. Meeting it needs the 2.0 GHz run at a step near 20 ps, which this kit does not allow with a tap clocking TSPC flops, or a count at 2.0 GHz that covers fewer moduli.

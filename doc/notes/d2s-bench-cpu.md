# Buffer bench: CPU time

The plan gives the buffer bench 300 CPU-seconds a corner (Architecture, Verification), and the clean-clone run of 23f3ff4 took 270, 277 and 740 s at tt, ss and ff. Every figure in this note comes from the schematic at ff, the worst corner, from `python3 benches/buffer/bench.py --corner ff`, run one bench at a time with other simulations on the machine (load average 6 to 9 on 8 cores).

## Where the time went

The bench finds the band and VCTRL for 2.0 and 4.0 GHz with the nominal cells (a walk over bands at mid control, then one run 0.1 V away for the slope), and then runs each of 20 seeds at both frequencies from the ring's rail pattern. Before the change, 38 of its 50 runs at ff collapsed the 2 ps step and were run again at 1 ps, and band 8 at mid control was run once for each frequency.

## Changes

| Runs | Change |
|---|---|
| Every run | The first search run (band 8 at mid control) runs at 1.25 ps, and every later run at 1/280 of that run's period, 1.24 ps at ff. The 2 ps step collapses on the ring's edges at ff (see "Oscillator bench: CPU time"). The share gives about 1.8 ps at tt and the 2 ps limit at ss. |
| Search | A band's frequency at mid control is run once for both frequencies, and each band's run length comes from the nearest band already run instead of from half the target. |
| Seeds | Each seed measures one whole output cycle after 1.5 periods instead of two. In the first run at ff the first cycle after 1.5 periods was within 0.02 points of the mean of every later cycle in all 40 cases. A seed's run is 3.94 periods instead of 5.06. |

## Results

| Run at ff | Runs | Collapsed | Simulated | Time points | CPU (s) | duty_min_pct | duty_max_pct |
|---|---|---|---|---|---|---|---|
| Before (81898ad) | 50 | 38 | 104.9 ns | 94 353 | 393.9 | 47.7229 | 52.0944 |
| Step and search only | 49 | 0 | 91.0 ns | 74 373 | 212.4 | 47.7158 | 52.0921 |
| After | 49 | 0 | 74.3 ns | 60 893 | 202.6 | 47.7157 | 52.0924 |

The time points count only the runs kept, so the collapsed tries of the first run are in its CPU alone. The last two runs took 4.3 and 4.2 s a seed under different load, although the last one's seeds are 22% shorter in simulated time. Every run picked band 3 at 0.3357 V for 2.0 GHz and band 12 at 0.3548 V for 4.0 GHz, and the worst seeds are seed 3 at 2.0 GHz (low) and seed 4 at 4.0 GHz (high). No seed's duty moved by more than 0.04 points.

At the ratio of the clean-clone run to the first run (740 to 394 s), the bench would take about 380 s at ff in CI, still over 300.

At tt, in the same way, the bench took 122.6 s before and 118.0 s after (87.4 and 67.1 ns simulated, 44 590 and 38 976 time points), with no collapse in either. The step there is 1.80 ps. duty_min_pct moved from 47.7019 to 47.7027 and duty_max_pct from 51.8732 to 51.8733. ss was not rerun.

## Start from the nominal ring's state

Each seed was also started from the node voltages at the end of a nominal run of 3 periods at the operating point, with the device-internal nodes left to the solver, and measured after 0.75 periods. The first 14 seeds at 2.0 GHz ran 6 to 9 MHz slower than from the rail pattern and their duty moved by up to 0.19 points, so the seeds had not settled, and the run was stopped. The bench keeps the rail pattern.

## Figure code

The duty cycle and the output frequency are read at vdd/2 by kerfrac.duty.output_duty and output_frequency, and the frequency check is kerfrac.duty.near_target, with known-answer tests in tests/test_duty.py. A clock with unequal 20 ps and 80 ps ramps has 62% duty at vdd/2 and 66% at 0.4 vdd, so a threshold moved to 0.4 vdd fails the tests (Design review, T-6), which was checked on a copy of the code.

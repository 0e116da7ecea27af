# Model and spur benches: CPU time

## What was seen

The plan gives the model bench 500 CPU-seconds a corner and the spur bench 1500 (Architecture, Verification). In the clean-clone sign-off run of 23f3ff4 the model bench took 369, 304 and 789 s at tt, ss and ff, and the spur bench 1396, 1387 and 2121 s.

Both benches fit their own blocks at the corner and share no results. The model bench walks every band that 2.0 to 4.0 GHz picks (eleven bands at ff, five at ss), runs the pump at ICP 7 and at the code in use, the converter at codes 0, 64 and 127, and then the impulse-sensitivity transient and the .noise runs of the jitter estimate. The spur bench walks only the bands about N = 12 + 2592/8192 (three at ff), runs the pump at the same two codes and the converter at all 128 codes in one stepped transient, which belongs to the converter bench.

## Where the CPU went at ff

The runs below are `python3 benches/model/bench.py --corner ff --dir /work/runs/spur/model_ff0` and the spur bench the same way (`spur_ff0`), both on commit 81898ad with other benches running beside them (load average 8 to 9 on 8 cores). The CPU of each deck is what the bench kept for it, retries included. The figures are schematic runs fitted into the model.

| Run | Model bench (s) | Spur bench (s) |
|---|---|---|
| Staircase runs of the bands, 2 ps then 1 ps | 295 (11 bands) | 79 (3 bands) |
| Impulse sensitivity, 2 ps then 1 ps | 137 | not run |
| Converter, three codes | 53 | not run |
| Converter, all 128 codes, 5 ps then smaller | not run | 1062 |
| Pump at ICP 7 and at ICP 4 | 8 | 7 |
| Stage and pump .noise | under 1 | not run |
| Icarus model runs and the bench's own Python | about 19 | about 17 |
| Whole bench | 512 | 1165 |

Every staircase run at ff but one (band 4) stopped at 2 ps with "Timestep too small" and was run again at 1 ps, and the sensitivity run did the same. A staircase run of band 9 by itself (`/work/runs/spur/diag_band9_20`) stopped at 2.053 ns, just after VCTRL stepped from mid-window to 0.535 V, naming node xvco.di_stop, the same node that stops the seeded starts of the oscillator bench at ff. A 100 ps ramp in place of the 20 ps one between the levels moved the stop to 2.321 ns, so it is not the ramp. The collapse wastes 5 to 9 s of each band, and the 1 ps rerun costs about twice a 2 ps run.

## Changes

- The impulse-sensitivity, stage-noise and pump-noise runs are made, and jitter_ps is printed, only where the limits file judges the jitter row (ss), read through kerfrac.bench.judged_at. No other row reads them.
- The fit's staircase runs take a 1.25 ps largest step at every corner. At ff, band 9 and band 12 ran through at 1.5 ps and band 2 at 1.25 ps, while band 2 stopped at 1.5 ps (`diag_band*` in the run folder). In the bench runs below no band collapsed at 1.25 ps. A run that still collapses is repeated at 1 ps by the oscillator bench's own retry.
- The figures that were computed inline in the two bench scripts now come from tested functions: the kick shifts, bias points, phase-noise sums and noise interpolation in model/phase_noise.py, the phase-step response, the counted frequency before the frequency step and the two step settings in model/budget.py, the GAIN word in model/fit.py, and the spur record after lock in kerfrac/phase_spectrum.py. tests/test_phase_noise.py, tests/test_budget.py, tests/test_fit.py and tests/test_phase_spectrum.py hold their known-answer tests.
- Both benches import every module they use at the top, scipy included, and load the oscillator, pump and converter benches there too, before the first run. The spur bench loads the model bench there instead of in main. Each bench then checks that ngspice, iverilog and vvp are installed and that the model builds, so a missing package or tool stops the bench within seconds (tests/test_bench_tools.py runs both with scipy blocked).
- The spur bench prints the all-code converter run's CPU apart from the rest.

The pump still runs at two codes in both benches. ICP is chosen from the unit current measured at ICP 7, and the model then needs the current at the code in use, because it does not scale with ICP + 1. The run at ICP 7 costs 3 to 4 s. Choosing ICP from the design unit current (2.5 µA) would save that run, but with the Kvco of `model_ff0` it picks ICP 3 instead of 4 at ff, a fifth less pump current, which would move every loop figure. It was not done.

## Results

The runs below were made after the changes, on commit 627884b (`model_tt1`, `model_ss1`, `model_ff1`, `spur_ff1`), and before them on commit 81898ad (`model_tt0`, `model_ss0`, `model_ff0`, `spur_ff0`). The load on the machine changed between the runs. The sensitivity and three-code converter decks are the same in `model_ss0` and `model_ss1`, and they took 51 and 26 s in the first against 79 and 42 s in the second, so the ss runs after the changes ran about 1.6 times slower for the same work, and the whole ss bench took about the same CPU once that is taken out. At tt the converter deck took 40 s before and 44 s after. Without a collapse to avoid, the 1.25 ps staircase runs cost about 1.3 to 1.4 times the 2 ps ones at tt, which the sensitivity run's 54 s more than pays for.

| Model bench | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Staircase runs (s) | 82 | 117 | 50 | 85 | 295 | 162 |
| Sensitivity and noise runs (s) | 54 | not run | 51 | 79 | 137 | not run |
| Whole bench (s) | 197 | 181 | 142 | 227 | 512 | 230 |
| bw_min_mhz | 4.0180 | 4.0181 | 4.9420 | 4.9428 | 4.3273 | 4.3285 |
| bw_max_mhz | 6.5163 | 6.5156 | 7.3659 | 7.3664 | 6.4061 | 6.4055 |
| pm_min_deg | 61.013 | 61.013 | 58.913 | 58.912 | 56.107 | 56.111 |
| settle_us | 0.8404 | 0.8524 | 1.2447 | 1.2487 | 0.5923 | 0.5883 |
| jitter_ps | 1.701 (not judged) | not run | 1.833 | 1.835 | 1.551 (not judged) | not run |

The band frequencies moved by at most 1 MHz (0.03%) from the 1 ps reruns at ff and the 2 ps runs at tt and ss to 1.25 ps, and the loop figures by less than 0.03%. settle_us moved by one reference cycle (4 ns) at ss and ff and by three (12 ns, 1.4%) at tt. It is the end of the last eight-cycle count outside 100 ppm, so a small change of the band curve can move it by whole cycles, and 12 ns is well inside its 32 ns count window and 0.3% of its 4 µs limit. jitter_ps at ss moved by 0.1%. The refactored jitter path, run on the saved waveforms and noise files of `model_ff0`, gave 1.5513 ps, the figure that run printed.

| Spur bench, ff | Before | After |
|---|---|---|
| Staircase runs (s) | 79 | 47 |
| Pump at ICP 7 and ICP 4 (s) | 7 | 8 |
| Icarus model run and the bench's own Python (s) | about 17 | about 16 |
| All but the all-code converter run (s) | 103 | 71 |
| All-code converter run (s) | 1062 | 1122 |
| Whole bench (s) | 1165 | 1193 |
| frac_spur_dbc | −57.90 at 1.953 MHz | −57.89 at 1.953 MHz |

The converter run is the same deck in both, so its 6% rise is the load. The three bands read the same to 1 MHz, the converter's INL (−1.183 LSB at code 106) and span (1.0052) did not change, and the spur moved by 0.01 dB.

## Still open

The model bench now fits its budget at every corner in these runs, ff included with about half of it to spare, but CI's load raised the clean-clone figures by about half against hand runs. The spur bench's own runs take about 71 s at ff, so it fits 1500 s once the all-code converter run takes less than about 1400 s there. That run took 1062 and 1122 s at ff, with its 5 ps step collapsing first each time, and its cut belongs to the converter bench.

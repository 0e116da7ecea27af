# Loop bench: CPU time at tt

## What was seen

The plan gives the loop bench 30 minutes of CPU a corner under CI's load. The first loop's bench took about an hour at tt in CI: fits about 6 minutes, settling run 12.5, transistor run 26 and power run 17, one after another.

## Cause

Both whole-loop runs are about 870 transistors at a largest step of 2.5 ps (Gear), because a longer step stops with "Timestep too small" at a switching edge (see "Loop runs: time step and integration method"). The settling run took a step of exactly its 2.5 ps limit at almost every one of its 200 000 points (24 324 points for the first 60 ns), although its transistors switch only at reference and feedback edges. About 16 of the transistor run's 57 ns are start-up: the ring starts from its stopped state, and the divider's first two division cycles after power-up are short, so the reference is aligned to the second feedback edge after 4 ns.

## Attempts

1. The first loop: the runs one after another, as listed above (clean-clone sign-off run of the first loop).
2. This revision. The fits reuse each band's staircase for every target and drive the converter with pulses 2 ns apart. The settling run's behavioural feedback edge is 0.03 oscillator cycles wide instead of 0.01, which lets it run at a largest step of 4 ps (a sharper edge stalled the 4 ps step at the first feedback edge, and 5 ps stalled at 2.6 ns with either edge). The power run averages two reference cycles instead of four. The settling, transistor and power runs go side by side as separate ngspice processes. The preset run that the transistor and power runs now need (see "Transistor run: phase drift from the oscillator preset") adds about 3.6 ns of the whole deck to each.

| Part, tt | Attempt 1 (s) | Attempt 2 (s) |
|---|---|---|
| Fits | about 450 | 271 |
| Settling run | 617 | 428 |
| Transistor run, with its preset | 1194 | 1571 |
| Power run, with its preset | not timed alone | 876 (29 ns) |
| Whole bench | about 3600 in CI | 3332, about 38 minutes of wall time |

3. Solver settings, tried by hand on the first 4 ns of the bench's whole-loop schematic deck at tt with VCTRL held (ring start, band 13). That stretch took 2410 time points, 416 of them rejected, and 9048 Newton iterations (3.75 a point) at about 10.7 µs a device and iteration, so device evaluation sets the cost. The KLU solver gave the same 192 s for 8 ns as the default solver, with the same frequency to 1 ppm. A larger trtol (15) changed no time point. Looser tolerances (abstol 1e-10, vntol 1e-5) saved 2% of the iterations and no time. reltol 2e-3 saved 15%, but moved the ring's frequency by −0.11% through the changed steps, and with the looser abstol and vntol as well the run stopped with "Timestep too small" at 1.09 ns. None of these is taken.

Attempt 1's part figures come from a bench run at tt on an idle machine and its total from CI. Attempt 2's figures come from `signoff sim signoff/kerfrac.toml loop --corner tt` with the three runs side by side and nothing else running. The CPU in CI's run is given in the README.

## Still open

The transistor run alone costs about 24 minutes at tt, and device evaluation at the 2.5 ps step sets that cost, so the 30-minute aim is out of reach while the whole-loop runs need that step. The wall time of the bench at a corner is the fits plus the longest run, about 38 minutes. In the clean-clone `.ci/run` of this revision the bench took 2873 s of CPU at tt, its best figure, and 4083 s at ff, where the transistor run had to be retried at a 1.8 ps step. The item stays in signoff/pending as loop_bench_cpu with that figure.

## Settling run and fits

The settling run now starts from the loop core's rest state and holds its step short only in windows about the switching edges, with a 10 ps step between them (see "Settling run: collapsing step at switching edges"). It runs once at every corner, where it used to collapse at 4 ps everywhere and again at 2.5 ps at ff. The fits size each staircase from the lowest frequency it expects, so no staircase is thrown away for holding too few edges (at ff every staircase about the settling target was), and targets that pick one band are refined in one run (at tt the cancel and power targets, both in band 14).

The parts were measured with a scratch driver that imports the bench and runs the fits (as main() makes them), the settling run and the model comparison, one corner at a time, with other work on the machine. Before is commit 81898ad, after is this change. The run folders are under /work/runs/loops (before_ff, after_ff, before_tt, after_tt, after_ss). The settling run is schematic and model_error_pct compares it with the model.

| Part | ff before | ff after | tt before | tt after |
|---|---|---|---|---|
| Fits, CPU (s) | 485 | 294 | 230 | 189 |
| Settling run, CPU (s) | 1096 | 539 | 707 | 602 |
| Settling run, tries | 4 ps and 2.5 ps collapsed, 1.8 ps ran (645 s) | one | 4 ps collapsed, 2.5 ps ran (452 s) | one |
| lock_error_ps | 0.870 | 0.948 | 1.449 | 1.398 |
| model_error_pct | 2.33 | 2.98 | 4.72 | 2.07 |

At ss only the new code was run (run folder after_ss): the fits took 214 s and the settling run 555 s in one try, with lock_error_ps 1.068 and model_error_pct 3.14%, against 1.03 ps and 3.99% in the last clean-clone sign-off run. The model run adds under 1 s at each corner. The before figures match the last clean-clone sign-off run at both corners (0.87 ps and 2.33% at ff, 1.45 ps and 4.72% at tt). The fits picked the same bands, ICP and GAIN as before, with VCTRL within 0.2 mV and the oscillator gain within 1.1% (band 14 at 3.829 GHz at tt, 5.635 against 5.574 GHz/V), which is the scatter of a slope from three points 20 mV apart.

At ff the figures moved because the 1.8 ps step of the old run was itself too long. The first 25 cycles were run again from the after run's deck at ff (run folder /work/runs/loops/var). With the rest start and a uniform 1.8 ps step the phase errors matched the before run within 0.11 ps, so the start does not move them. With a uniform 1.2 ps step they lay 0.59 ps above the before run in cycle 24, and the paced run 0.96 ps above it. With the same windows and a 4 ps step between them they matched the paced run within 0.01 ps, so the long step between edges does not move them either. The paced run's short steps inside the windows (0.9 ps on average) take the loop's phase toward the finer run. Over the whole run the paced run at ff lies from 0.05 ps below to 1.47 ps above the before run.

At tt the old run started from the metastable point (UP and DN at 0.362 V, EARLY at 0.350 V in its initial transient solution), so both pump switches were half on before the first edge. Its first phase error was −98.6 ps against −99.7 ps from the rest state, and it lay up to 3.4 ps nearer zero than the new run in cycles 1 to 9, where the model's largest difference had been (−4.72 ps in cycle 4). From cycle 33 on the new run lies 0 to 0.7 ps above the old one, as at ff. model_error_pct therefore fell from 4.72 to 2.07%, and lock_error_ps moved from 1.45 to 1.40 ps.

The run stays 0.5 µs long, because lock_error_ps needs it. The phase error overshoots after the step and returns slowly: at ff (before run) it is above 20 ps in cycles 29 to 44 and within 3 ps only from cycle 89 on, and at tt (after run) it peaks at 18.8 ps in cycle 44 and is still 4.0 ps on average over the last 32 cycles. The same records, cut to their first n cycles, give:

| Cycles | lock_error_ps, ff before | lock_error_ps, ff after | lock_error_ps, tt after |
|---|---|---|---|
| 64 | 3.96 | 3.86 | 1.62 |
| 80 | 4.22 | 4.19 | 2.52 |
| 96 | 2.50 | 2.59 | 2.16 |
| 125 | 0.87 | 0.95 | 1.40 |

model_error_pct would not change at ff, where the largest difference lies in cycle 8 or 9, but a shorter run would raise lock_error_ps at every corner.

The pump still runs twice, at ICP 7 for the code rule and at the code in use for the model, because the code comes from the first run. At ff each staircase still collapses first at the oscillator bench's 2 ps step and runs again at 1 ps, and each converter transfer collapses at 5 ps and runs again with a shorter step. Both are the oscillator and converter benches' own runs and were not changed here.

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

4. Running-state start of the whole-loop runs (see "Whole-loop run: operating point"). The preset run still starts the ring from its stopped state, and the transistor and power runs start from its node voltages 1 ns before a feedback edge. The reference generator arms at 0.3 ns instead of 4 ns, and the stop time follows from the feedback edge expected in the run, so the transistor run covers 51.0 ns instead of 57 and its first reference edge comes at 6.7 ns instead of 13.0 ns. The run still takes about 600 accepted points a nanosecond at ff and 500 at tt, before and after its first reference edge and before and after the change, so the ring's start was not dearer per nanosecond than the rest, and the saving is the shorter run: 10.4% fewer accepted points at ff (30 585 against 34 138) and 10.4% fewer at tt (25 520 against 28 484). The power run's stop falls from 29 to about 23 ns in the same way; it was not run for this attempt.

| Deck, transistor run alone | ff before (s) | ff after (s) | tt before (s) | tt after (s) |
|---|---|---|---|---|
| Loop core operating point, two of them | 0.7 | 1.0 | 0.6 | 0.4 |
| Preset run, 3.6 ns | 99 | 94 | 61 | 55 |
| Transistor run | 1278 (57 ns) | 1172 (51.0 ns) | 983 (57 ns) | 1002 (51.0 ns) |
| Together | 1379 | 1268 | 1046 | 1059 |

| Figure | ff before | ff after | tt before | tt after | Last sign-off (tt, ff) |
|---|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | 0 | 0, 0 |
| sign_errors | 0 | 0 | 0 | 0 | 0, 0 |
| cancel_error_ps | 2.40 | 2.85 | 2.22 | 1.66 | 2.21, 2.41 |

The CPU time did not follow the points at tt: the run after the change cost 39.3 ms a point against 34.5 ms before, so it took 1% more CPU in all, while at ff the two runs cost 38.3 and 37.4 ms a point and the saving was 8%. The runs were made one after another beside other helpers' simulations, whose number changed from run to run, so the count of accepted points is the better measure of the change, and its CPU saving has still to be confirmed in a bench run on a quiet machine.

The after runs include the offset step through zero and the charge from the pump's output current (see "Transistor run: sign of the pump's correction"), so cancel_error_ps there is taken over the nine cycle pairs that leave out the applied step. At ff its largest part is the first change, −6.3 ps: VCTRL still stands about 0.9 mV above C1 at the first reference edge, 6.7 ns after the start, from the step that it takes at the first time point of every uic start (6.3 mV above C1 at ff, 3.5 mV at tt), and the first cycle runs 0.12% fast. Before the change the reference started at 13 ns, when that step had decayed further. Every time step was the first try: Gear at a largest step of 2.5 ps completed at ff and tt both before and after the change, so no retry at 1.8 ps was needed. No larger step was tried, because only 20% of the run's steps sit at the 2.5 ps limit at ff, and ss was not run.

These figures come from the schematic, in a scratch driver (/work/runs/loopt/driver.py) that imports the bench module and runs the fits that the transistor run needs and then transistor_run alone, at ff and then tt. The before runs use the source of commit 81898ad (run folders before_ff and before_tt), the after runs that of commit 5b66295 (after_ff and after_tt), whose bench file differs from the one run only in a comment and a local variable. The second run at each corner reused the fits of the first, which were made by the same code. Other helpers' simulations shared the machine's 8 cores throughout.

Attempt 1's part figures come from a bench run at tt on an idle machine and its total from CI. Attempt 2's figures come from `signoff sim signoff/kerfrac.toml loop --corner tt` with the three runs side by side and nothing else running. The CPU in CI's run is given in the README.

## Attempt 5: settling run and fits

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

After attempt 4 the transistor run with its preset costs 1059 s at tt and 1268 s at ff in the runs above, with other simulations on the machine. The whole bench has not been run since, by hand or in CI, so loop_bench_cpu keeps the clean-clone figure. What is left ahead of the first reference edge is the counted feedback edge, one division that the reference is aligned to, and one period, about 6.7 ns, and the preset run still starts its ring from the stopped state. A uic start also steps VCTRL by 3 to 6 mV at its first time point (see "Transistor run: phase drift from the oscillator preset"), and the model's internal nodes, which the start state does not carry, start at 0 V. A start without uic was tried by hand on the first 0.5 ns of the after_tt and after_ff transistor decks (run folders nouic_tt and nouic_ff, schematic): ngspice then solves the operating point with every named node held at its start value, which took under 10 s of CPU at either corner, and VCTRL stayed within 0.2 mV of C1, against 1.2 mV (tt) and 2.9 mV (ff) above it 0.5 ns into the uic runs. The detector's UP and DN then sit at 0.362 V, their value in the loop core's operating point, for the first 100 ps. This start has not been run through a whole transistor run or at ss, so the bench still uses uic.

## Attempt 5: step of the whole-loop runs

In the first clean-clone run of this revision (commit c957c9b) and in a hand run of the merged bench at ff (`signoff sim signoff/kerfrac.toml loop --corner ff`), the transistor run at ff collapsed at 2.5 ps after about 20 minutes and ran again at 1.8 ps. Its preset differed by 20 µV from the hand runs above, which had passed at 2.5 ps, so the 2.5 ps step completes at ff only by chance. The whole-loop runs now start at 1.8 ps at every corner, with 1.2 ps as the fallback.

## Result

The clean-clone `.ci/run` of commit c584f82 (schematic, nothing else on the machine) gave:

| Corner | Loop bench CPU (s) | Budget (s) | Transistor run at 1.8 ps (s) | Settling run (s) |
|---|---|---|---|---|
| tt | 1827, with the power run (396 s) | 2300 | 744 | 437 |
| ss | 1296 | 1700 | 633 | 454 |
| ff | 1677 | 1700 | 932 | 459 |

No whole-loop or settling run collapsed. The bench meets the plan's budget at every corner, so loop_bench_cpu is no longer listed. lock_error_ps was 1.40, 1.07 and 0.95 ps, model_error_pct 2.07, 3.14 and 2.98%, count_errors 0 and cancel_error_ps 1.89, 2.50 and 2.74 ps at tt, ss and ff. lock_sign is missed at ss (see "Transistor run: sign of the pump's correction").

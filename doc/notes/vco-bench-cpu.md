# Oscillator bench: CPU time

## What was seen

The first oscillator bench took 12 to 25 CPU-minutes a corner. It ran 33 points, each started from a stopped ring with a 1 ps largest step, and loaded the taps with stand-in gates. The plan's budget is 6 CPU-minutes a corner under CI's load.

## Bench as built

Each band takes one run. The ring starts from a running state (ring nodes at the rails in the pattern (1, 0), (1, 0), (0, 1), (0, 1) for stages 1 to 4) with VCTRL at vdd − 0.2 V, VCTRL then steps to 0.2 V, and in band 15 and every band that might be picked for 2.0 to 4.0 GHz it steps on to vdd. A level settles for two expected periods after the start and for one after a step, and is then measured over 1.3 expected periods. The frequency is the mean over the eight kinds of differential crossing (stages 1 to 4, rising and falling) that occur twice in that window, and the run fails unless they agree within 1%. The expected periods come from the two bands above, extrapolated and made 4% long, and a level that shows too few crossings doubles the run. A band is taken as one that might be picked when the geometric mean of its guessed window ends lies within 8% of 2.0 to 4.0 GHz. A picked band whose top was not in its run would get a run of its own, which the tables of all three corners in "Ring start from equal outputs at ff" never need. Every run uses the trapezoidal rule.

The first version of this bench measured each level over 1.2 periods from the rising crossings of one node. Such a window holds two rising crossings only in about one case in five, so nearly every band ran twice, and the bench took 846 s at tt. Taking every kind of crossing fixed it.

The deck carries 274 transistors: the ring with its taps (140), d2s (20), the divider's first div23 cell (34), phase3 (76) and the bench's enable driver (4). At the 2 ps step each time point takes about 3.4 Newton iterations, and device evaluation sets the cost.

## Time step

At ss, band 0 with VCTRL at 0.2 V, a 4 ps largest step moved the frequency by −53 ppm against 1 ps, and 6 ps and longer stopped with "Timestep too small". At tt, band 15 with VCTRL at vdd (`python3 benches/vco/bench.py --corner tt --step-check`), over 46 periods from 2 to 8 ns the 1 ps run gave 7.905347 GHz (69 s) and the 2 ps run 7.899301 GHz (37 s), a change of −765 ppm. The range and overlap figures have far more margin than that.

At ff a 2 ps step collapses in most runs, at any band, 0.15 to 1.6 ns into the run, and Newton always fails at node di_stop. Between the edges di_stop and di_run ring by about 1 mV every 16 ps. The collapse came from a start with every node set from a running ring as well, and with each of these options: Gear, trapezoidal damping (xmu 0.3), trtol 1 and 20, reltol 1e-4, gmin 1e-15 to 1e-10, itl4 100, a shunt of 1e7 to 1e12 Ω or of 10 to 100 aF on every node. 1.5 ps collapsed too, while 1.25 ps ran every deck tried. Before this change the bench repeated each collapsed run at 1 ps, which at ff cost twice the run.

Every run therefore takes a largest step that completes at ff. Band 15 runs first at 1.25 ps, and every later run takes 1/113 of band 15's period at vdd − 0.2 V, capped at 2 ps: 1.25 ps at ff, about 1.54 ps at tt and 1.96 ps at ss. The seeded starts keep their own 1/170 of the case's period (1.26 ps at ff). At ff a run at 1.25 ps costs about what a run at 2 ps costs, because the edges set the step there. At tt the shorter step costs about a quarter more in the band runs, which the tops taken inside the band runs offset in part.

## CPU at ff

The clean-clone run of 23f3ff4 took 509, 613 and 784 s at tt, ss and ff, against a budget of 400 s. Both runs below are `python3 benches/vco/bench.py --corner ff --dir DIR` on the schematic, made one after the other with other simulations on the machine (load average 7 to 9 on 8 cores), the first at 81898ad and the second with the changes above.

| Runs | Before | After |
|---|---|---|
| Band runs | 16, 10 of them repeated at 1 ps after a collapse | 16, none collapsed, 13 with the top |
| Top runs | 12 (band 15 and bands 2 to 12), 8 of them repeated at 1 ps | none |
| Starts from equal outputs, seeded starts, stop | 3 (each repeated at 1 ps), 20, 1 | 3, 20, 1 |
| Simulated time of the runs kept | 69.6 ns, 59 165 time points | 65.3 ns, 53 400 time points |
| CPU (s) | 525.8 | 305.1 (band runs 177.4, seeded starts 88.8, starts 30.2, stop 8.6) |

| Figure | Before | After |
|---|---|---|
| f_low_ghz | 1.46343 | 1.46321 |
| f_high_ghz | 7.09464 | 7.09419 |
| overlap_pct | 26.3377 | 26.3331 |
| span_min_pct | 51.482 | 51.474 |
| top_ghz | 7.99834 | 8.00290 |
| acquisition_period_ns | 2.45382 | 2.45020 |
| startup_failures, start_mismatch_failures, off_failures | 0, 0, 0 | 0, 0, 0 |
| off_current_ua | 35.03 | 38.60 |

The frequencies move by 150 ppm or less, as the step does at the slow end of the window (band 0 ran at 2 ps before and at 1.25 ps after). The top moves by 0.06% because it is now measured one period after a step from 0.2 V instead of two periods after the start. The acquisition period follows the tops. The ring's current with the oscillator stopped is leakage that is still falling at the end of the run, and the shorter step reads it 10% higher. It is far inside its 200 µA check.

The cut is 42%. At the ratio of the clean-clone run to the first run above (784 to 526 s) the bench would take about 455 s at ff in CI, still over 400. The band runs are three fifths of it.

At tt the step falls from 2 ps to 1.54 ps, which costs more than the top runs that are no longer made. The same pair of runs at tt, made next under the same load, took 322.6 s before and 351.8 s after (+9%), so tt would take about 555 s in CI against its 509 s. Its figures moved by 100 ppm or less in frequency (f_high_ghz 5.73871 to 5.73920, overlap_pct 20.8972 to 20.9074), because the shorter step reads the ring slightly faster. ss was not rerun. There the step stays near 2 ps and the top runs go, so ss should fall.

The full start from equal outputs over threshold mismatch (`--start-mismatch`, 60 runs a corner) is run by hand, because it costs far more than the bench itself. The bench runs its cut set of 20 seeded starts, which adds 138 to 155 s a corner (see "Ring start over threshold mismatch").

## The level at vdd/2

Each band's run ends with one more level, VCTRL at vdd/2, where band search stores its count, because the logic's kept-band half-span is taken about that count (the note "Frequency change"). It settles for one expected period and is measured over 1.3, like the other levels after the first, and it comes after them, so the window's ends and the top are measured as before. The bench writes the corner's band table with the vdd/2 column to bands.csv in its run folder and prints the corner's least half-span.

Both runs below are the bench at ss on the schematic, made one after the other on a loaded machine (load average 6 to 9 on 8 cores): `signoff sim signoff/kerfrac.toml vco --corner ss` at commit 3567c31 (run folder /work/runs/retune/vco_ss), and `python3 benches/vco/bench.py --corner ss` from a copy of the commit before it (/work/runs/retune/vco_ss_before).

| | Before | After |
|---|---|---|
| CPU of the band runs (s) | 183.2 | 240.6 |
| CPU of the bench (s) | 280.7 | 324.7 |
| f_low_ghz, f_high_ghz | 0.64633, 4.52236 | 0.64633, 4.52236 |
| overlap_pct, span_min_pct | 13.1861, 35.7775 | 13.1861, 35.7775 |
| top_ghz, acquisition_period_ns | 5.17863, 2.47812 | 5.17863, 2.47812 |
| off_current_ua | 136.397 | 136.397 |

Every figure is unchanged to its printed digit. The band runs cost 31% more, and the bench 16% more (its seeded starts took 61 s before and 51 s after, which is the load and not the change). At tt and ff the same bench took 286 and 320 s in the same session. Scaled by the clean-clone run's ratio at ss, the bench would take about 300 s a corner in CI, inside its budget of 400 s. Only ss was run before the change.

# Pump bench: CPU time

The plan gives the pump bench 400 CPU-seconds a corner (Architecture, Verification), and the clean-clone run of 23f3ff4 took 349, 352 and 477 s at tt, ss and ff. Every figure in this note comes from the schematic at ff, the worst corner, from `python3 benches/pfdcp/bench.py --corner ff`, with each run's CPU time printed as it ended. Both runs were made one after the other with other simulations on the machine (load average 6 to 9 on 8 cores), so the same deck took up to 30% longer in one run than in the other.

## Where the time went

| Runs | Before (s) | After (s) |
|---|---|---|
| 20 seeded arbiter runs | 143.1 | 115.4 |
| 20 seeded pump runs | 54.9 | 49.4 |
| Detector and lock sampler | 26.1 | 27.7 |
| Lock at 4.0 GHz | 19.5 | 25.0 |
| Ring: band for 4.0 GHz and its gain | 17.3 (four runs) | 14.2 (two runs) |
| Pump: nominal code, chosen code at three levels, off | 11.5 | 15.4 |
| Arbiter without mismatch, bias start-up, preset, leakage | 9.3 | 14.3 |
| Whole bench | 281.7 (66 runs) | 261.8 (54 runs) |

The decks that did not change (detector, lock, pumps, seeded pumps, bias and leakage) took 113.1 s in the first run and 118.7 s in the second, so the second ran about 5% slower, and the cut is about 12% at equal load. Before, at ff, 9 of the 20 seeded arbiter runs and both ring runs collapsed a 2 ps step and were run again at 1 ps, and the preset from ground collapsed its 20 ps step.

## Changes

| Runs | Change |
|---|---|
| Seeded arbiter | Every run starts at a 1.5 ps largest step. At 2 ps, 9 of 20 seeds collapsed at ff (Newton failed at the REF driver's inner node), and each collapse wasted about 3 s before a 1 ps rerun of about 8 s. At 1.5 ps all nine ran, in 3.6 to 6.5 s. Gear at 2 ps also ran, at 5.5 to 7 s. |
| Ring | The walk to the band for 4.0 GHz runs each band at the two gain levels about mid control, so the run that picks the band also gives its gain, and a second run is made only when the estimate lies outside those levels. The ring runs start at 1.25 ps, the step that completes at ff in the oscillator bench. |
| Pump | The run at the nominal code (ICP 6) serves for vdd/2 when the chosen code is 6, so no pump run is made twice. |
| Preset | Both preset runs start at 5 ps, because the run from ground collapsed at 20 ps at ff. |

No run collapsed in the second run.

## Figures

| Figure | Before | After |
|---|---|---|
| ref_spur_dbc | −87.366 | −87.367 |
| offset_ps (pump_offset) | 0.8667 | 0.8671 |
| arbiter_offset_ps (arbiter_offset) | 0.1746 | 0.1489 |
| mismatch_pct (pump_match) | 0.973 | 0.973 |
| reset_pulse_ps | 28.305 | 28.305 |
| late_pump_ns (detector_range) | 3.50096 | 3.50096 |
| phase_ok_wrong_on_time, early, late | 0, 0, 0 | 0, 0, 0 |
| cp_off_na (pump_off) | 27.67 | 27.67 |
| kvco_ghz_per_v, vctrl_lock_v | 6.5996, 0.35532 | 6.6000, 0.35535 |

The arbiter's worst seed moved. Seed 9 gave −0.175 ± 0.047 ps at 1 ps (its rerun) and −0.141 ± 0.038 ps at 1.5 ps, and seed 8 +0.098 ± 0.023 and +0.134 ± 0.038 ps. Both changes lie inside the decision's resolution, the half gap between the leads that bracket the flip, because the leads are measured from the simulated edges and move by a few hundredths of a picosecond with the step. The seeds that ran at 2 ps before moved by 0.004 ps or less. Seed 20 (−0.149 ps) is now the worst.

## At tt

The same pair of runs at tt, made next, took 208.2 s before and 230.8 s after (+11%), with no collapse in either. The seeded arbiter runs went from 65.3 to 93.3 s, because 2 ps ran there and 1.5 ps costs about 40% more. The clean-clone run took 349 s at tt, so tt should stay under 400 s. arbiter_offset_ps moved from 0.2199 to 0.2235 ps (resolution ±0.032 ps) and offset_ps from 1.527 to 1.530 ps.

The seeded arbiter runs have since moved to 1 ps, which costs about 40% more than 1.5 ps, because the leads read at 1.5 ps moved by up to 0.04 ps (see "Arbiter decision offset under mismatch").

## Still open

At the ratio of the clean-clone run to the first run above (477 to 282 s), the bench would take about 440 s at ff in CI (420 s at equal load), still over 400. The seeded arbiter runs are two fifths of it, and each is ten decisions of 1 ns. The detector, lock and seeded pump runs were not changed.

## Figure code

The bench's figure code is in kerfrac.pump with known-answer tests in tests/test_pump.py: the pump currents from the charge marks, mismatch, unit current, the static offset, the arbiter's threshold, the lock sampler's wrong decisions, the reset pulse, the net pump time and the late charge. The static offset adds the magnitudes of the pump's share (the largest mismatch times the reset pulse) and of the arbiter's offset. A sum without the magnitudes turned 0.65 ps into −0.25 ps when every share was negative (Design review, T-6). The test with all-negative shares fails on that change, which was checked on a copy of the code. The tests compare with a relative tolerance only, because pytest.approx also passes anything within 1e-12 of the answer, which is every figure in picoseconds.

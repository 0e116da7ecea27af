# Model against the settling run

The loop bench runs the real-number model on the settling run's own case and prints model_error_pct, the largest difference between the two phase-error records at the detector, as a share of the 100 ps step. The model's fit is written from the loop bench's block runs at that corner: the band curve refined about the operating point, the pump at the code in use, the filter deck at the corner's spread, and the converter's latency and span at codes 0 and 127. The model then runs in Icarus through the model bench's testbench with the settling run's N.F (12 + 2592/8192), band, ICP, RANGE, GAIN and VCTRL preset. Its reference starts at the first feedback edge and is delayed by 100 ps from that edge on, as the settling run's reference is.

The settling run's converter is the straight line through codes 0 and 127, so the model takes that line without the bow at code 64 (−0.75 ps at tt). Otherwise the comparison would show the difference of the two converter laws instead of that of the loops.

## Comparison

The model writes each detector pair as it completes (`+pll_pairs=FILE`), with its REF edge, its FB edge and FB minus REF. The settling run's record pairs each REF edge at the detector input with the nearest FB edge. Both records start at the first reference edge after the step, so they are lined up by reference cycle from there. kerfrac/agreement.py refuses a record whose reference edges are not one period apart (a missing or doubled cycle), a record that holds fewer than 118 cycles, a model record shorter than the settling run's, and a record whose first error is not within half the step of −100 ps. The model's record runs on past the settling run's and is cut to its length.

## First comparison

The first comparison gave 8.49% at tt and 8.91% at ss. The difference was largest in cycle 0, where the settling run started at −108.5 ps (tt) and −108.9 ps (ss) against the model's −100 ps. In the middle of the settling, the model returned more slowly than the settling run, and lagged it by up to 5.8 ps at tt (cycle 15). Three causes were found, two in the settling run's start and one in the model's fit.

| Cause | Effect at tt |
|---|---|
| The reference source's 20 ps ramp began at the aligned time, so REF crossed mid-supply 10 ps late | 8.5 ps more step at the detector than the model's |
| The operating point left UP and DN at 0.362 V, a metastable state of the detector's flops, so both pump switches were half on for the first 80 ps | 0.4 fC taken from the filter before the first edge, VCTRL 0.27 mV low |
| The model's pump current was the unit at ICP 7 times ICP + 1, but the current does not scale with ICP + 1 | 8.57 µA in the model against 9.37 µA measured at ICP 3 |

The charge that the pump delivered in each cycle of the settling run, read from the change of C1 and C2, was 9.4 µA times the phase error (a straight-line fit over 124 cycles), which matched the pump run at ICP 3 and not the scaled unit. At ss the pump gives 9.79 µA at ICP 4 against 8.98 µA from the unit at ICP 7.

Model runs made by hand on the first settling records, with the pump current at the code in use and the model's step set to the settling run's first error, brought the largest difference down to 3.9% at tt and 3.0% at ss.

## Fixes

The settling run's reference source now starts half its rise time early, so that it crosses mid-supply at the aligned time. The settling run's operating point is steered to the detector's reset state (`.nodeset` on UP, DN and their complements), as the transistor run's start state is. The model's fit takes the pump current at the code in use, in the loop bench and in model/fit.py, which its parameter table already stated.

The `.nodeset` did not hold: the sign-off run at tt still started with UP and DN at 0.362 V. The settling run now takes `.ic` values from an operating point of the loop core with UP, DN and EARLY held low (see "Settling run: collapsing step at switching edges"). With that start its first error at tt is −99.7 ps, and model_error_pct at tt fell from 4.72 to 2.07% (loop bench functions run by hand, run folders /work/runs/loops/before_tt and after_tt, schematic against the model).

## Results

The figures below come from the loop bench's own functions (the fits, the settling run and the model comparison, without the transistor and power runs), run by hand at each corner. The settling run is schematic and the other record is the model's.

| Corner | Band, ICP, GAIN | First error, settling run (ps) | Largest difference (ps, cycle) | model_error_pct |
|---|---|---|---|---|
| tt | 12, 3, 2031 | −98.9 | −3.84, 4 | 3.84 |
| ss | 14, 4, 2040 | −98.7 | +4.01, 23 | 4.01 |
| ff | 9, 3, 2037 | −99.7 | +2.26, 27 | 2.26 |

At tt the model returns slightly more slowly in the first ten cycles. At ss the two agree in the first cycles, and the model then settles 2.4 ps above the settling run (4.41 against 2.01 ps over the last 32 cycles), an offset of the transistor loop that the model's mismatch term does not carry. Its source was not separated. At tt and ff the two lock offsets lie within 0.7 ps.

The runs after the fixes were made with a later revision of the oscillator stage than the first comparison, which moved the operating point from band 11 to band 12 at tt and from band 13 to band 14 at ss. At tt and ff the settling run went on at a 2.5 ps largest step after the 4 ps step collapsed. It cost 1184 s of CPU at tt, 628 s at ss and 904 s at ff. The model run adds about 2 s and the pump run at the code in use about 5 s.

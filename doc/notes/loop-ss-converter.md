# Whole-loop run at ss: the converter stops

## What was seen

At ss the whole-loop run at N = 15 + 2592/8192 gave two feedback edges, at 0.006 and 2.418 ns, and then FB stayed put for the rest of the 57 ns, while the divider and phase3 went on at the right rate. The reference generator never saw a settled edge, and the bench ended in error. At tt and ff the same run passes every edge.

## Cause

Not confirmed yet. The divider's output makes P0 high for 1.01 to 1.09 oscillator periods, while the converter's bench drove P0, P05 and P1 high for 1.5 periods. At ss the interpolator's ramps are slowest, so a pulse about one period wide may end before the late units of a stage have fired, which leaves the stage without a trailing edge and the code latch, clocked by that trailing edge, without a clock.

## Fix

Not made yet. The next step is to run the converter bench with the divider's pulse width at ss, then either widen P0 to two periods in the divider or shorten the interpolator's reset path, and keep that case in the converter bench.

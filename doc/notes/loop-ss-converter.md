# Whole-loop run at ss: the converter stops

## What was seen

At ss the whole-loop run at N = 15 + 2592/8192 gave two feedback edges, at 0.006 and 2.418 ns, and then FB stayed put for the rest of the 57 ns, while the divider and phase3 went on at the right rate. The reference generator never saw a settled edge, and the bench ended in error. At tt and ff the same run passes every edge.

## Cause

The divider's output makes P0 high for 1.01 to 1.09 oscillator periods, while the converter's bench drove P0, P05 and P1 high for 1.5 periods. At ss a stage 1 unit needs its inputs high for about 290 ps before its Schmitt trigger switches, more than one period at 3.83 GHz, so the ramps stopped short, no edge left stage 1, and the code register, clocked only by the last stage's trailing edge, never loaded again.

## Fix

phase3 now makes P0, P05 and P1 two periods wide without moving their rising edges (a fourth matched flop samples DIVOUT or its retimed copy). The interpolator units hold their ramps until one common reset, which P1's falling edge fires every cycle and which also loads the next code, so a lost pulse can no longer freeze the code. The converter bench drives the block through phase3 from a divider-like DIVOUT (see "Converter code clock and reset" and "Three-phase generator pulse width").

With these changes the loop bench at ss (`python3 benches/loop/bench.py --corner ss`, schematic) passes every edge of the whole-loop run: 0 count errors, 0 sign errors and 3.38 ps of cycle-to-cycle phase error change, with 1.04 ps from the settling run and 5.01 mW from the power run.

# Transistor run: reference a nanosecond off

## What was seen

The first whole-loop run at tt counted right and pumped with the right sign in every cycle, but the detector's phase error started at −1030 ps instead of the intended −20 ps, and the loop spent the ten cycles pulling it in (52 ps rms change from cycle to cycle).

## Cause

The reference generator starts one reference period after a chosen feedback edge, so it assumes that the feedback period is already 4 ns there. The accumulator's modulus left reset at 12, its default, while the run was at N = 15. The division cycles before the accumulator's first update were therefore about three oscillator periods short, and the feedback edge that the reference was aligned to came about 1 ns early against the steady pattern.

## Fix

The loop wrappers (benches/loop/loop_logic.v and behave_logic.v) set the accumulator's reset modulus to the run's N, so the first division cycles already count N. The reference is then aligned to the second feedback edge, after the converter's first latched code.

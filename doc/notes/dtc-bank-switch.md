# Converter bank switch too small

## What was seen

In the first cut of pi_unit the RANGE switches had 1 and 2 fins in every stage. A single unit check at tt (three units, inputs through 2-fin inverters, spacing 125 to 250 ps) placed the middle unit's output at 0.509 to 0.522 of the way from the early to the late output with RANGE 1 or 2, and at 0.490 to 0.499 with RANGE 0 or 3. At a spacing of T/2 in stage 1, 0.52 is an error of 2.5 LSB at code 32.

## Cause

A 1-fin switch is about 6 kOhm, so the 11 fF step capacitor of stage 1 charges with a time constant near 70 ps, which is the same order as the ramp. The step then adds more capacitance to the slow single-input part of the ramp than to the fast two-input part, and the middle unit lands late.

## Fix

The switch fins follow the stage's capacitors: 12 and 24 fins in stage 1, 6 and 12 in stage 2, down to 1 in stages 5 and 6 (parameter switch_fins of pi_unit and dtc_stage). The time constant is about 5 ps in every stage, and the same check gives 0.497 to 0.499 at every RANGE wherever the ramp is slower than the spacing.

# Converter code latched too early

## What was seen

A variant of dtc with code_reg clocked by the early output of stage 6 (the net that drives FB, so the code loads on FB's falling edge) was run at 2 GHz, tt, RANGE 2, with the code train 0, 127, 40, 40, 120, 120, 40, 120, 40, 120. The pulse with code 0, after which the code steps to 127, gave two FB pulses. The later steps, which toggle only CODE6, CODE4 and CODE3, passed.

## Cause

Only rising edges are interpolated. A unit's trailing edge leaves with its later input, so the trailing edges of a selected pair stay T/2 apart through all six stages. When FB falls, the middle and late units of the last stages are still active. A code bit that changes then moves a select multiplexer from an idle input to an active one and launches a second pulse. The hazard is largest for CODE0 and CODE1, because no later stage delays their select.

## Fix

code_reg is clocked by the trailing edge of stage 6's late output, the last edge to leave the converter, through a 40 ps enable pulse. The code then changes only when every input of every multiplexer is idle, at any frequency and corner. With this clock the same train gives one clean FB pulse per input pulse. The late output drives a 2-fin inverter in code_reg, which matches the first FB buffer on the early output. The code step bench includes the steps 0 to 127 and 127 to 40, because the step between 40 and 120 alone leaves CODE2 to CODE0 unchanged.

## Later change

A lost pulse gives no trailing edge on stage 6, so this clock froze the code in the whole-loop run at ss. The code is now clocked from P1's trailing edge (see the note on the code clock and reset).

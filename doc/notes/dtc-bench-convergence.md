# Converter bench convergence

## What was seen

The first converter deck stopped before the transient with no DC solution: gmin stepping and source stepping both failed and the log listed NaN node voltages. With the supplies ramped instead, the ff deck stopped 28 ps after the end of the ramp with "Timestep too small" at a 5 ps maximum step. Later, the 4 GHz train at tt (RANGE 0) stopped the same way at the start of its fifth input pulse with a 2 ps maximum step. It stopped at the same edge with trtol=1, with a 1 ps tstep, with a shifted time base, and with a 1 MOhm tie on every bank plate. A gear run passed that edge and stopped at its final time point instead. The node named in the message changed when the RANGE sources were given a series resistor (vrange0#branch, then vcode6#branch), and the node voltages just before the edge were ordinary.

## Cause

The converter holds 18 Schmitt triggers and 7 latches, all bistable, so the operating point has no unique solution. The later stops are numerical. They follow the step history rather than the circuit state, and the same deck ran past the failing edge with a 1.5 ps maximum step. Their cause inside the solver was not found.

## Fix

The bench ramps VDD, RANGE and CODE from zero over the first 0.25 ns, so the operating point is the trivial one at zero. Every run starts with a 2 ps maximum step (T/50 where that is shorter), and a run that stops with "Timestep too small" is repeated with 1.5 ps and then 1.125 ps steps. Any other failure, and a third stop, end the bench with an error line.

## Later change

The first step is now 5 ps, and the retries go 3, 2 and 1.5 ps. At ff every run still stalls at 5 ps, at phase3's power-up edge of P05, and 3.5 ps stalled later in a long run. Of the solver settings tried, only a tighter charge tolerance got past the stall, at about twice the cost (see the note on the converter bench's CPU time).

# Oscillator bench: running start at ff

## What was seen

At ff the oscillator bench stopped in its first run (band 15) with "Timestep too small" at 0.59 ns, naming xvco.di_stop, and the buffer bench stopped the same way at 1.12 ns. The first time point already had ring1p at −6.8 V, and the ring never oscillated after it. The same start ran cleanly at tt and ss, where the first time point is also off its stated value (ring1p at 0.89 V at tt against 0.70 V), though far less.

## Cause

The start uses `uic` with only the ring nodes, the enable line and di_run given, so every other node (tails, band capacitor plates, band gates, tap and d2s nodes, the load cells) starts at 0 V with the supplies at vdd. At ff and −40 °C the first step through that state is violent enough to collapse the 2 ps step. The older stopped start fails in the same way at 2 ps, and an operating point with the ring nodes held does not converge. A 12-fin enable input inverter, in place of 2 fins, did not help and was not kept.

## Fix

A run that stops with "Timestep too small" is repeated at a 1 ps largest step, which starts cleanly at ff (band 15 at 0.535 V ran at 8.455 GHz). At ff nearly every run needs the repeat, so the corner costs about twice what its 2 ps runs would.

## Still open

A start state with the remaining nodes given would let ff run at 2 ps.

# Loop runs: time step and integration method

## What was seen

With the trapezoidal method and a 5 ps maximum step, the settling run stopped with "Timestep too small" at a reference or feedback edge, at a different edge for each small change of the deck. The detector and pump alone, driven by pulse sources, failed at 5 ps with the trapezoidal method and ran with Gear at 5 ps or with the trapezoidal method at 1 ps. One run with a 20 ps maximum step ended after 23 time points with no error message at all.

## Cause

The failures come at switching edges that a long step crosses. After the rejected step the BSIM-CMG models do not converge again, even at 1e-23 s. Which node fails was not found; the warnings name MOS capacitors and keepers in the detector and the lock sampler during gmin stepping. The cause inside the model was not examined.

## Fix

Loop runs use Gear integration and a 3 ps maximum step, which ran every deck tried so far. The bench reads the last time point of every run and fails when a run ended before its stop time, so a silent early end cannot pass.

The settling run no longer takes one largest step for the whole run. It starts from the loop core's rest state and keeps its steps short only in windows about its switching edges (see "Settling run: collapsing step at switching edges").

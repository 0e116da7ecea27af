# Operating point failures at ff

## What was seen

Decks with the detector, the pump or the preset stopped at the operating point or on an early edge with "timestep too small", mostly at ff and −40 °C. The log showed NaN on every node, and the failing case changed with unrelated values (the delay resistor, the maximum step, the supply of a bench driver).

## Cause

Two things add up. The first detector left its output node undriven in DC while REF was low, so the operating point had no unique answer. The kit's BSIM-CMG model also returns NaN on some Newton iterates, which ngspice cannot recover from.

## Fix

A weak keeper (1 fin, rvt) holds the detector's output node high while REF is low, so the detector has a unique DC state. Every bench deck ramps VDD (and any fixed node voltage such as VCTRL) from zero over 1 ns, so the operating point is the trivial all-zero one and each later step starts from a converged point. Keep the maximum step at 20 ps or below around edges. A deck that presets VCTRL by `.ic` starts at full supply instead, because VCTRL held at vdd while the supply ramps also stalls the solver.

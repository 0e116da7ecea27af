# Oscillator stop state that drew current

## Seen

The first stop state pulled two ring nodes low with NMOS devices and the other six high, in the pattern (11, 10, 11, 01) for the outputs (p, n) of stages 1 to 4, with every tail switch open. At tt, 3 ns after EN fell, stages 2 and 4 sat at 0.56 V and 0.33 V instead of the rails, and the oscillator drew 4.0 mA from its supply.

## Cause

A node held low by a pull-down still has its own main NMOS conducting, because that inverter's input is high. The NMOS connects the stage's tail to ground, so the other output of the stage is pulled down through its own main NMOS while the latch PMOS and the stop PMOS pull it up. A pattern with a low node and no such path does not exist, because the stage that follows the crossing always sees equal or inverted inputs.

## Fix

Every ring node now has a PMOS pull-up of 54 fins, gated by di_run, and the tails stay open, so no stopped node has a path to VSS. After 3 ns with EN low every ring node sits at 0.699 V or more and the supply current is 53 µA at tt, the leakage of the open tail switches with VCTRL at vdd. From this all-high state the ring starts within one period of EN rising. The loop bench's whole-loop runs start the ring this way, and the off case of benches/vco/bench.py checks the stopped state (see "d2s off state with the ring stopped").

# Converter bank plates

## What was seen

With the held ramps and the common reset, a 4 GHz train at ss, RANGE 0, gave code 40 a delay of 871.5 ps to stage 6 after a pulse at code 127, and 863.9 and 859.2 ps after pulses at code 40. Each stage added about 1 ps of the difference, 4 to 6 LSB in all.

## Cause

With a RANGE bit low, the bottom plate of that step capacitor was tied to ground only through 1 MOhm. It followed the ramp up to VDD and was pushed below ground by the reset, far enough to turn on its own switch. It then recovered with an 11 to 22 ns time constant, so each ramp started with a capacitance that depended on the codes before it.

## Fix

A 1-fin device, gated by the complement of the RANGE bit, shorts an unused step capacitor's bottom plate to the ramp. The plate then moves with the ramp and never goes below ground. The 1 MOhm ties are gone. The same train gave 956.3 ps for code 40 and 1112.5 ps for code 120 at every repeat, whatever came before (schematic, ss, 4 GHz, RANGE 0).

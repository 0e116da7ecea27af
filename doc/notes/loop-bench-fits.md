# Loop bench fits

## What was seen

At ss the loop bench stopped in its first fit: the oscillator's staircase run (three control steps of 1.4 ns in one transient) left a single rising edge in a step's window in band 8, which runs near 1.4 GHz there, and the frequency could not be measured.

## Cause

The staircase length was set for the upper bands at tt. The slowest band at ss has a period of about 0.7 ns, so a 1.0 ns window holds one or two edges.

## Fix

The staircase is run again with steps twice as long whenever a window holds fewer than four edges, up to four times the first length, and the band search now starts at band 11, nearer the operating points. A measurement error of the fit now ends the bench with an error line instead of a traceback.

The band search has since been replaced by the logic's own, which counts band 8 first (see "Band choice in the oscillator bench").

# Converter latency

## What was seen

The first complete converter had 1-fin charging devices in pi_unit and a bank of 13.5 fF plus steps of 4.6 and 9.2 fF in stage 1. At 2 GHz, tt, RANGE 3, code 0 it took 858 ps from P0 to FB. Its six stages took 308, 193, 123, 85, 64 and 50 ps, so stages 4 to 6 cost about 40 ps each even though their banks are only 0.4 to 3.4 fF. A single-unit check showed the ramp 1.78 times slower at ss than at tt, which puts the same setting near 1.5 ns at ss against the 1.2 ns limit.

## Cause

Each stage carries about 4 fF of its own (Schmitt input, charging and reset drains, wiring) on top of its scaled bank, and a 1-fin device charges it slowly. The ramp also tracks the corner. The setting that keeps the ramp slower than the T/2 spacing at ff (the fastest ramp) is far too slow at ss.

## Fix

The charging devices have 2 fins and the bank doubled (27 fF plus 11 and 22 fF in stage 1), so the fixed part weighs half as much. RANGE follows the corner as well as the frequency. It comes from the oscillator's band, and a slow corner needs a faster band for the same frequency. The bench takes RANGE from the table below, lowered by one setting at tt and by three at ss. With RANGE 1 at ss and 2 GHz the latency was 1207 ps. With RANGE 0 it is 1013 ps, and the span error stays within -0.9% at 2, 3 and 4 GHz.

| Frequency at ff | RANGE |
|---|---|
| 2.0 to 2.5 GHz | 3 |
| 2.5 to 3.0 GHz | 2 |
| 3.0 to 4.0 GHz | 1 |
| 4.0 GHz and above | 0 |

## Later change

RANGE no longer follows the corner's name, which a chip cannot know. It comes from the band and N through the logic's range table (see the note on the range table).

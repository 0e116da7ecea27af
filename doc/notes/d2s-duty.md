# d2s duty cycle with weak latches

## Seen

The first d2s had latches of half the strength of the inverters that drive them (2 fins against 4 in the first stage, 3 against 10 in the second). Driven by the ring's OUTP and OUTN taps at 4.0 GHz, tt, its output duty cycle was 44.5 to 45.6%, against 50 ± 4% over mismatch with no mismatch applied yet.

## Cause

The ring starves only its pull-down, so every ring node and every tap output has a duty cycle near 60%. OUTP and OUTN are exact half-period copies of each other, so their crossings are 50% apart, but a weak latch lets each side of d2s switch on its own input's threshold. The output then inherits the single-ended duty cycle, shaped by two more inverters.

## Fix

Each latch now has the strength of the inverters that drive it (4 fins in the first stage, 10 in the second). The two sides can then only switch together, at the crossing of their inputs, and the output duty cycle at 4.0 GHz, tt, is 49.8%.

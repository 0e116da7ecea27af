# Transistor run: phase drift from the oscillator preset

## What was seen

With the reference aligned, the whole-loop run at tt and N = 15 + 2592/8192 counted right and pumped with the right sign in every cycle, and the converter removed the accumulator's steps: the detector's phase error moved by 4 to 18 ps from one cycle to the next, against about 117 ps without the converter. It still drifted one way, from −46 to −148 ps over ten cycles, so the rms change from cycle to cycle came to 11.2 ps against the 10 ps of the specification's row. The power run at N = 16 drifted the same way, by about 20 ps a cycle at first. This is the first recorded attempt at the row cancel_tt.

## Cause

The run starts VCTRL at the value that the fit gives for the target frequency, and the ring then ran about 0.45% fast. The fit comes from the oscillator bench's staircase run, whose taps drive stand-in loads and whose control steps are measured after 0.4 ns. Which of these leaves the 0.45% was not separated.

## Fix

Not made yet. The next attempt will take the preset from the loop's own oscillator (a short open-loop segment of the whole-loop deck, or a fit run with the real divider, phase3 and converter on the taps) and check the start frequency against the target in the run's first cycles.

# Operating point of the stopped oscillator

## Seen

With EN low at time zero, the operating point of benches/vco/bench.py took about 6 s of gmin and source stepping at tt, and it failed at ff with "Transient op failed, timestep too small".

## Cause

In the stopped state some nodes are held by leakage alone: the middle node of each band NAND gate when both of its inputs are low, the node between the control leg and its enable switch, and the tails of stages whose inverters are all off. Cold ff leakage is small enough that Newton iterations cannot settle these nodes.

## Fix

The transient starts with `uic` from a stated initial condition (EN low, di_run low, every ring node at vdd) and keeps EN low for the first 50 ps, so the remaining nodes settle in the transient itself. The oscillator bench now starts its runs from a running or an equal-output state in the same way. No circuit change was needed, because the held nodes are real CMOS stack nodes.

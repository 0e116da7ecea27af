# Whole-loop run: operating point

## What was seen

The first whole-loop transistor run at tt failed before its first time point: the operating point did not converge through gmin and source stepping. Starting from all-zero nodes with uic instead ran, but the pump's replica loop needs about 100 ns to settle from zero, which a ten-cycle run cannot afford.

## Cause

With the ring stopped (EN low at the start) and the divider, phase3 and converter flops undefined, the DC problem has many high-impedance nodes held only by leakage. The oscillator's own bench met the same failure at ff.

## Fix

The bench first finds the operating point of the bias, the pump and the filter with VCTRL held at the run's preset. The preset run, which is the first whole-loop run of each case, starts with uic from those node voltages, the ring's stopped state and its first control level. The digital nodes settle within the first few picoseconds, and the ring is released at 50 ps.

The transistor run then starts with uic from a running state instead: every node voltage of the preset run at one time point, 1 ns before a feedback edge in a steady level, with the detector, pump and bias nodes from their operating point at the preset VCTRL, and VCTRL, C1 and the pump's output at the preset. The ring, divider and converter are then in their cycle from the first time point. Two kinds of node are not carried over, and you should expect a step of a few picoseconds at the start because of them. The model's internal drain and thermal nodes (names with #di and #t) are left out of the start state and start at 0 V. The accumulator and scaler are XSPICE primitives without a settable state, so they leave reset at 120 ps with MOD at N and the code at 0, while the divider finishes the division begun in the preset run. The reference generator therefore counts two feedback edges after 0.3 ns and starts one period after the second. The division that the second edge ends can still be short, because 1.3 to 1.5 ns into the preset run the divider has not yet left its power-up cycles (in the run at ff that division counted 7 instead of 15), but the reference takes only that edge's time. Counts and errors are read from the next division on, and every one of them counted right.

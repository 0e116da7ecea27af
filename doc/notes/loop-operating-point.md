# Whole-loop run: operating point

## What was seen

The first whole-loop transistor run at tt failed before its first time point: the operating point did not converge through gmin and source stepping. Starting from all-zero nodes with uic instead ran, but the pump's replica loop needs about 100 ns to settle from zero, which a ten-cycle run cannot afford.

## Cause

With the ring stopped (EN low at the start) and the divider, phase3 and converter flops undefined, the DC problem has many high-impedance nodes held only by leakage. The oscillator's own bench met the same failure at ff.

## Fix

The bench first finds the operating point of the bias, the pump and the filter with VCTRL held at the run's preset, and starts the whole-loop run with uic from those node voltages, the ring's stopped state and the preset VCTRL. The digital nodes settle within the first few picoseconds, and the ring is released at 50 ps.

# Pump mismatch under threshold mismatch

## What was seen

With a 10 mV sigma of threshold offset on every device, two seeds at ss gave up and down currents 3 to 7% apart, against 2%. That is about 2.8 ps of static offset over a 40 ps reset pulse, against the 1 ps that the LMS loop assumes.

## Cause

The replica loop makes the source equal the sink at the dump node, so the mismatch left when both switch to VCTRL is the pump's output conductance times the amplifier's offset (the dump node's distance from VCTRL). With delvtrand drawn per device, a wider device does not lower its offset, and the amplifier had one device a side. The source and the sink were single long devices with no cascode.

Runs of the pump alone with only one cell's devices drawn confirm this. At ss, seed 12 gave 1.6%, 0.9% and 5.5% at 0.2 V, vdd/2 and vdd − 0.2 V with only cp_amp drawn, against 0.2%, 0.04% and 0.5% with only cp drawn.

## Changes

| Cell | Change |
|---|---|
| cp | NMOS and PMOS cascodes (8 fins) under the sink and over the source, biased from one pump unit through long, narrow diodes (nncas_bias, npcas_bias) |
| cp_amp | Each input and load device split into four of 2 fins, so the offset averages four draws |
| bbpd | Each device of the mutual exclusion element split into four of 1 fin |

## Result

The figures come from the schematic, `python3 benches/pfdcp/bench.py --corner ss`, 20 seeds (numpy default_rng, seeds 1 to 20) of delvtrand with a 10 mV sigma on every transistor of bias, pfd, cp_amp, cp and bbpd. The pump runs at the code chosen for 4.0 GHz (ICP 4 at ss). The offset of a seed is its worst mismatch times the nominal reset pulse, plus the magnitude of its arbiter offset. The arbiter's leads are resolved to ±0.02 to ±0.09 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst mismatch at the VCTRL for 4.0 GHz (%) | 0.18 | 1.77 | 0.43 |
| Worst mismatch over the control window (%) | 3.99 | 7.71 | 2.54 |
| Worst arbiter offset (ps) | 0.22 | 0.30 | 0.17 |
| Worst static offset at the VCTRL for 4.0 GHz (ps) | 0.28 | 1.01 | 0.22 |
| Worst static offset over the control window (ps) | 1.53 | 3.36 | 0.87 |

The row is not met. The cascodes help in the middle of the window, but at its ends the source (or the sink) and its cascode share less than 0.2 V, the cascode falls into triode, and the output conductance returns. The worst seeds are at vdd − 0.2 V. Shortening the cascode bias diodes to 100 nm gave no real change (seed 12 at vdd − 0.2 V went from 7.1% to 6.6%).

An amplifier with eight single-fin devices a side cut the rms mismatch over 20 seeds at ss from 2.0%, 0.7% and 3.4% to 1.2%, 0.4% and 1.7% at the three levels, with the worst at vdd − 0.2 V still 5.0% (pump alone, runs by hand). It was not kept, because the nominal pump then stopped with "timestep too small" in the first picoseconds after the operating point at ss at two control levels, and a 1 TΩ shunt on every node moved the failure rather than curing it.

What is left to try is an amplifier whose offset does not come from device thresholds (auto-zero of the dump node against VCTRL between reference edges), or a control window that ends 0.25 V from the rails with the oscillator's bands moved to suit.

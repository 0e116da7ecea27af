# Transistor run: phase drift from the oscillator preset

## What was seen

With the reference aligned, the whole-loop run at tt and N = 15 + 2592/8192 counted right and pumped with the right sign in every cycle, and the converter removed the accumulator's steps: the detector's phase error moved by 4 to 18 ps from one cycle to the next, against about 117 ps without the converter. It still drifted one way, from −46 to −148 ps over ten cycles, so the rms change from cycle to cycle came to 11.2 ps against the 10 ps of the specification's row cancel_tt. The power run at N = 16 drifted the same way, by about 20 ps a cycle at first.

## Cause

The oscillator counted in 4 ns windows of the same run (the DIVCK tap) ran 0.56% fast at the start and 0.07% fast at the end, so the loop was pulling in a frequency error, not holding lock. Two effects were separated by short schematic runs at tt, made by hand outside the bench from its own decks, with VCTRL held by a source at the preset (8 ns, band 13, 0.3138 V):

| Run | Method and largest step | Frequency (GHz) |
|---|---|---|
| Oscillator bench deck | trapezoidal, 1 ps | 3.8295 |
| Oscillator bench deck | Gear, 1.2 ps | 3.8299 |
| Whole-loop deck | Gear, 1.2 ps | 3.8297 |
| Whole-loop deck | Gear, 2.5 ps | 3.8450 |

Gear at a 2.5 ps step runs the ring 0.40% fast, and the whole-loop deck needs Gear at that step (see "Loop runs: time step and integration method"). The trapezoidal rule at 2.5 and 3.5 ps stopped with "Timestep too small" in the first 4 ns. The remaining 0.13% came from VCTRL itself: the run starts with uic, and VCTRL stood about 3 mV above its preset from the first time point, with a further 1 mV while the ring started at 70 ps, and R1 and C2 took about 10 ns to pass that on to C1. The first time point already differs from the start state (UP reads 0.31 V there), and which device moves VCTRL was not separated.

## Attempts

1. Preset from the oscillator bench's staircase fit (the first loop). cancel_tt 11.19 ps at tt (clean-clone sign-off run of the first loop, and again in a bench run of this revision before the fix).
2. Preset from a staircase of the oscillator with its real loads (ring, buffer, spine, divider, phase3 and converter) at Gear and the run's step. This moved the preset by only 0.64 mV, and the bench run at tt gave 14.1 ps with the phase error still drifting from −37 to −100 ps. The bare oscillator deck at Gear 2.5 ps ran just 0.1% fast: the error depends on the steps that the rest of the deck forces, so a deck without the detector, pump and logic does not share it.
3. Preset from the whole-loop deck itself. Before the reference starts, the same deck runs with a source in place of the filter at two control levels 10 mV apart, and the preset is interpolated to the target. The detector, pump, vset, bias, arbiter and lock sampler start from their own operating point with REF and FB low and the pump disabled, as the run starts. VCTRL still steps by about 4 mV at the start and is 0.4 mV above C1's voltage when the reference starts, worth about 0.07%, which the loop pulls in with the phase offset.

## Fix

The third attempt is the bench's method. With it, `signoff sim signoff/kerfrac.toml loop --corner tt` gave cancel_tt 3.20 ps, with the phase error going from −26.6 to −6.7 ps over the ten cycles as the loop pulled in the 20 ps offset that the run starts with. The preset moved from 0.3138 V (staircase) to 0.3111 V (whole deck). The power run's error stayed between −26.5 and −29.4 ps over its three cycles.

The bench runs of attempts 2 and 3 before that showed REF crossing mid-supply at 0.6 ps, because the pad driver's middle node started at 0 V. Both nodes are now in the start state, and the bench also ignores any REF crossing before the generator is armed, so such a glitch cannot be counted as a reference edge.

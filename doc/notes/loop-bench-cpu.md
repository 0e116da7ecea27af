# Loop bench: CPU time at tt

## What was seen

The plan gives the loop bench 30 minutes of CPU a corner under CI's load. The first loop's bench took about an hour at tt in CI: fits about 6 minutes, settling run 12.5, transistor run 26 and power run 17, one after another.

## Cause

Both whole-loop runs are about 870 transistors at a largest step of 2.5 ps (Gear), because a longer step stops with "Timestep too small" at a switching edge (see "Loop runs: time step and integration method"). The settling run took a step of exactly its 2.5 ps limit at almost every one of its 200 000 points (24 324 points for the first 60 ns), although its transistors switch only at reference and feedback edges. About 16 of the transistor run's 57 ns are start-up: the ring starts from its stopped state, and the divider's first two division cycles after power-up are short, so the reference is aligned to the second feedback edge after 4 ns.

## Attempts

1. The first loop: the runs one after another, as listed above (clean-clone sign-off run of the first loop).
2. This revision. The fits reuse each band's staircase for every target and drive the converter with pulses 2 ns apart. The settling run's behavioural feedback edge is 0.03 oscillator cycles wide instead of 0.01, which lets it run at a largest step of 4 ps (a sharper edge stalled the 4 ps step at the first feedback edge, and 5 ps stalled at 2.6 ns with either edge). The power run averages two reference cycles instead of four. The settling, transistor and power runs go side by side as separate ngspice processes. The preset run that the transistor and power runs now need (see "Transistor run: phase drift from the oscillator preset") adds about 3.6 ns of the whole deck to each.

| Part, tt | Attempt 1 (s) | Attempt 2 (s) |
|---|---|---|
| Fits | about 450 | 271 |
| Settling run | 617 | 428 |
| Transistor run, with its preset | 1194 | 1571 |
| Power run, with its preset | not timed alone | 876 (29 ns) |
| Whole bench | about 3600 in CI | 3332, about 38 minutes of wall time |

3. Solver settings, tried by hand on the first 4 ns of the bench's whole-loop schematic deck at tt with VCTRL held (ring start, band 13). That stretch took 2410 time points, 416 of them rejected, and 9048 Newton iterations (3.75 a point) at about 10.7 µs a device and iteration, so device evaluation sets the cost. The KLU solver gave the same 192 s for 8 ns as the default solver, with the same frequency to 1 ppm. A larger trtol (15) changed no time point. Looser tolerances (abstol 1e-10, vntol 1e-5) saved 2% of the iterations and no time. reltol 2e-3 saved 15%, but moved the ring's frequency by −0.11% through the changed steps, and with the looser abstol and vntol as well the run stopped with "Timestep too small" at 1.09 ns. None of these is taken.

Attempt 1's part figures come from a bench run at tt on an idle machine and its total from CI. Attempt 2's figures come from `signoff sim signoff/kerfrac.toml loop --corner tt` with the three runs side by side and nothing else running. The CPU in CI's run is given in the README.

## Still open

The transistor run alone costs about 24 minutes at tt, and device evaluation at the 2.5 ps step sets that cost, so the 30-minute aim is out of reach while the whole-loop runs need that step. The wall time of the bench at a corner is the fits plus the longest run, about 38 minutes. In the clean-clone `.ci/run` of this revision the bench took 2873 s of CPU at tt, its best figure, and 4083 s at ff, where the transistor run had to be retried at a 1.8 ps step. The item stays in signoff/pending as loop_bench_cpu with that figure.

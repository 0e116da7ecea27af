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

Attempt 1's part figures come from a bench run at tt on an idle machine and its total from CI. Attempt 2's figures come from `signoff sim signoff/kerfrac.toml loop --corner tt` with the three runs side by side and nothing else running. The CPU in CI's run is given in the README.

## Still open

The transistor run alone costs about 20 minutes idle and about 26 under CI's load, so the 30-minute aim cannot be met while the whole-loop runs need a 2.5 ps step. The wall time of the bench at a corner is now the fits plus the longest run, about 30 minutes. The item stays in signoff/pending as loop_bench_cpu.

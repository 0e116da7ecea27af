# Pump bench operating point at the cold slow crossing

## What was seen

At the ss_cold crossing (SS models, 0.665 V, −40 °C, resistors and capacitors at 1.2), `python3 benches/pfdcp/bench.py --corner ss_cold --dir /work/runs/crossings/pfdcp_ss_cold` stopped in its detector run with "Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the log shows NaN on every node ("trouble with node xref_drive.m"). The retries at 1 ps and 0.5 ps failed in the same way, because the failure is in the operating point and not in a time step.

The ring runs and the pump runs ahead of it had passed, so the bench printed pump_match (0.138%) and pump_off (20.5 nA) before it stopped. It printed no figure for reset_pulse, detector_range, the three lock_window rows, ref_spur or pump_offset. The other three crossings ran the same bench through to the end.

## Cause

The detector, lock and seeded pump decks start from a DC operating point at full supply. At ss and −40 °C the kit's devices leak least, and ngspice finds no operating point for these decks. Operating points of parts of the detector deck at the same corner (`op` only) show that no single cell is to blame:

| Part of the detector deck | Operating point |
|---|---|
| Detector with its two bench drivers | found |
| Bias alone | found |
| Lock sampler alone, every input low | found |
| Detector, drivers and bias | not found |
| Detector, drivers and lock sampler | not found |
| Whole deck, with or without the `.ic` on the detector's flops | not found |
| Whole deck with 1 TΩ on every node (`rshunt`) | not found |

The lock sampler's output nodes (do_up_ok, do_dn_ok) float while their clocks are low, so leakage alone sets their DC level: 79 mV and 59 mV at −40 °C against 0.49 V at 125 °C. That makes the operating point poorly conditioned, but the detector, drivers and bias fail without the sampler as well. The failure is the one described in "Operating point failures at ff": the kit's BSIM-CMG model returns NaN on some Newton iterates, which ngspice cannot recover from. It now shows at the cold slow crossing, which the signoff corners do not reach.

The circuit itself works at this corner. The same detector deck run with `uic` (no operating point, the flops started by the existing `.ic`) completes, with every row in the detector run met (see the table below).

## Proposed fix

The fix belongs in benches/pfdcp/bench.py and changes no cell:

- Start the detector and lock decks with `uic`, keeping their `.ic` lines, or from a supply ramp as the other bench decks do. The lock run then needs a few nanoseconds of settling before its spur window, because the pump's replica loop starts from zero.
- Give the seeded pump decks and the arbiter decks the same start, or retry a deck whose operating point fails with a supply ramp and a settling time.
- Optionally, give the lock sampler's output nodes weak keepers like the detector's, so that their DC state is defined. This alone does not cure the failure.

A copy of the bench with `uic` on the detector and lock runs only (two lines changed, run from /work/runs/crossings/tree_trial into /work/runs/crossings/pfdcp_ss_cold_uic) gave these figures at ss_cold. They come from the schematic.

| Row | Figure | Limit |
|---|---|---|
| reset_pulse | 36.7 ps | 25 to 40 ps |
| detector_range | 3.501 ns | at least 3.4 ns |
| lock_window_on_time, _early, _late | 0, 0, 0 | 0 |
| ref_spur | −56.8 dBc | at most −33 dBc |

The spur figure includes the replica loop's settling from the zero start, so it cannot be compared with the −82 to −102 dBc of the other crossings. The copy then stopped at the seeded pump run of seed 7 with the same operating point failure. Seeds 1 to 6 gave static offsets of 0.08 to 0.34 ps. pump_offset at ss_cold therefore has no figure, and the bench must be rerun there once the fix is in.

## At ff in CI

The same failure stopped the pump bench at ff in a clean-clone CI run of this revision, at the seeded pump deck of seed 14 ("Transient op failed, timestep too small", trouble with node xup_drive.m), after the removal of a duplicate 0.15 fF wire load on the pump's vbp node. The deck ran by hand with `.options rshunt=1e12` and failed without it. The bench's retry now runs a deck whose operating point fails once more with that shunt at the same step, before it tries shorter steps. The shunt adds under 1 pA a node, against pump currents of microamperes, and is used only by decks that need it. The start without an operating point proposed above for ss_cold has not been tried in the bench.

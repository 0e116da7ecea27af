# Transistor run: sign of the pump's correction

The rows lock_sign_tt and lock_sign count the reference cycles of the whole-loop transistor run whose net pump charge does not pull the detector's phase error towards zero. A positive error (FB late) must pump up, which is positive charge onto the filter.

## What was seen

The bench took each cycle's charge from VCTRL and the filter's C1 node (vc1), sampled 1 ns before and 2 ns after the REF edge and weighted by C2 and C1. Both nodes carry the ring's ripple, so the charge depended on where the two samples fell in the ripple. In the run made before this change at ff (run folder before_ff below), the charges alternated between −0.68 and −0.05 fC, while the detector's DN pulse was steadily longer than UP.

The run also started with FB 20 ps early and stayed there, so all eleven phase errors were negative (−26.7 to −13.6 ps at ff) and all ten charges were down. A pump whose UP path delivered nothing would still have given sign_errors = 0.

## Fix

A 0 V source (Vcp_out) now sits between the pump's output and VCTRL in every whole-loop deck. The charge of REF edge k is its current integrated from 1 ns after edge k − 1 to 1 ns after edge k (kerfrac.loop_figures.pump_charges). These windows tile the run, so no pump pulse falls between them, and the ripple on VCTRL reaches the source only as displacement current through the pump's own output capacitance, which integrates to at most that capacitance times the ripple (a few aF·V, against 40 to 700 aC of pump charge a cycle).

The reference generator now holds two digital rings. The first starts one period after the settled feedback edge with the reference 20 ps late, as before. The second starts 40 ps earlier and takes over a quarter period before reference edge 5, while both are low, so edges 0 to 4 come 20 ps late and edges 5 to 10 come 20 ps early. The bench checks that the error steps by 40 ± 20 ps at edge 5 and refuses the sign figure (kerfrac.loop_figures.sign_errors) when the errors do not take both signs. cancel_error_ps leaves out the change from error 4 to error 5, which is the applied step and not the loop's own (kerfrac.loop_figures.cycle_change_rms).

The power run keeps a single ring and no step, so its lock check (every count right, every error within 100 ps, frequency within 0.5% of the target) still reads a loop in lock. It has no sign figure.

## Results

Schematic runs of the transistor run alone, made with a scratch driver that imports the bench module (fits, then transistor_run), run folders under /work/runs/loopt:

| Corner, run folder | Errors before the step (ps) | Errors after the step (ps) | Charges before (fC) | Charges after (fC) | sign_errors | cancel_error_ps |
|---|---|---|---|---|---|---|
| ff, before_ff (commit 81898ad, no step) | −26.7 to −13.6 (all eleven) | none | −0.68 to −0.05 | none | 0 | 2.40 |
| ff, after_ff (this change) | −38.6 to −32.4 | +5.5 to +9.1 | −0.69 to −0.43 | +0.038 to +0.097 | 0 | 2.85 |
| tt, before_tt (commit 81898ad, no step) | −28.9 to −16.0 (all eleven) | none | −0.38 to −0.10 | none | 0 | 2.22 |
| tt, after_tt (this change) | −34.3 to −29.9 | +7.2 to +10.2 | −0.374 to −0.362 | +0.083 to +0.125 | 0 | 1.66 |

The charges of the before runs come from the two node samples, those of the after runs from the pump's output current.

At ff the charge after the step is small, because the DN pulse stays longer than UP: a straight line through the ten charges against their errors crosses zero at an error of about +2.3 ps (−0.5 ps at tt). The run's errors after the step stay 5 to 9 ps above zero, so the row passes, but a cycle whose error came within 2 ps of zero would count as wrong while the loop corrects in the right direction. This is the pump's offset (see "Pump mismatch under threshold mismatch"), which the row now shows instead of hiding it.

## Check with the UP path open

tests/planted/cp_up_open.patch is a deliberate test bug: it ties the gate of the pump's UP output switch (Npup_out) to VDD, so the UP path delivers no current. It was applied with `patch -p1` to a copy of the source of this change and the transistor run made at tt with the same driver and the fits of after_tt (run folder planted_tt, schematic, outside CI). The run completed with 0 count errors, and the errors before the step (−35.6 to −30.8 ps) drew the right down charge (−0.75 to −0.70 fC). After the step every error was positive and grew from +14.7 to +29.9 ps, while every charge stayed down (−0.41 to −0.35 fC), so sign_errors was 6 and the rows lock_sign_tt and lock_sign fail. cancel_error_ps was 3.02 ps, inside its 10 ps limit, so the sign row is the only one that catches this bug.

## At ss: charge that lags the error

The clean-clone `.ci/run` runs of commits c957c9b and c584f82 are the first runs of the stepped transistor run at ss. In the second, the errors were −40.4 to −33.7 ps before the step and +4.8 to +15.5 ps after it, while the charges stayed down for the first four cycles after the step (−0.359, −0.363, −0.328 and −0.204 fC), were nearly zero at the fifth (−0.011 fC) and turned up only at the last (+0.106 fC). sign_errors was 5, so lock_sign is missed at ss (schematic, loop bench, at a 1.8 ps step; the first run gave the same at 2.5 ps). tt gave 0 and ff 0 in the same run.

At tt each charge is the error times the pump current within a few percent on both sides of the step (−0.36 fC at −33 ps, +0.12 fC at +10 ps, about 11 µA). At ss the charge before the step is 0.64 to 0.72 fC down for errors of 34 to 40 ps, about 0.25 fC more than the pulses give, and after the step the extra down charge fades over about five cycles (20 ns). The pump therefore delivers extra down charge at ss that depends on the pulses before it, and the sign figure reads that as a wrong correction. The settling run at ss, with the same detector and pump on transistors, locks with a mean error of 2.45 ps over its last 32 cycles (same CI run), so the extra charge is not a steady offset of the lock point.

The cause has not been found. The pump's replica loop, which is known to move the source current during long lone pulses (pump_acquisition_gain in signoff/pending), and the output switches' leakage at 125 °C (pump_off, 113 nA with CP_EN low) are the first candidates. The next step is a pump bench case at ss with the transistor run's pulse pattern, five DN pulses of 40 ps and then UP pulses of 5 to 15 ps, that integrates the charge of each pulse. The row stays missed at ss and stands in signoff/pending.

The errors before and after the step are also centred 10 to 15 ps below zero at every corner, where the ±20 ps step was meant to centre them on zero, so the errors after the step are only +5 to +15 ps at ss. The cause of that has not been found either.

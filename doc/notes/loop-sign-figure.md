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

### Cause

The pump started the run disabled. The transistor run took the loop core's operating point with CP_EN low (the state run), and the reference generator raised CP_EN 150 ps after its ring started, a few nanoseconds before the first reference edge. The pump's replica loop takes up to 200 ns to settle from power-up (see "Pump replica loop"), and from the disabled state it had only those few nanoseconds, so through the ten cycles its source was still far below its sink. In the run of c584f82 at ss, the pump's output current stayed at −8 to −9 µA while UP and DN were both on (cycles 4 and 6 read by hand from cancel.txt), where a settled pump gives nearly zero, and the lone-UP part of a pulse reached only +1.8 µA. The detector was right in every cycle: UP was 4 to 15 ps longer than DN after the step. The extra down charge faded as the replica loop settled, which is the 20 ns fade seen above. At tt and ff the replica loop settles faster, and the first cycle's charge at ff (−0.69 fC against −0.46 to −0.49 fC in the next three at the same error) shows the same transient there. The errors sat 12 to 15 ps below their design values because the path from a feedback edge to the reference edge (counter flop, the dac's edge and the pad driver) is about 35 ps, not the 22 ps that the generator assumed.

### Fix

- The transistor and power runs start the loop core from its rest state with the pump enabled (rest_state, the same operating point that starts the settling run, with the latch outputs held low by sources that must carry no more than leakage). CP_EN is tied high for the whole run, so the replica loop starts settled, as it is after the microseconds of acquisition in the chip.
- With the pump enabled, a feedback edge without a reference edge after it would hold DN for a whole period. The reference generator therefore answers feedback edges 1 and 2 (the ones it counts before its ring starts) with a REF pulse of its own, through the same dac and pad driver. Each pulse is 0.5 ns long and starts from that edge's counter flop, so FB's level at the start is never taken as an edge (see "Power run: a reference edge before the first feedback edge"). The bench drops those REF edges before its figures and checks that each came after its feedback edge and within 100 ps (kerfrac.loop_figures.followed_edges, with tests).
- REFERENCE_PATH is 35 ps, so the errors sit near −20 ps before the step and +20 ps after it.

### Results

Schematic runs of the transistor run alone, made with a scratch driver that imports the bench module (fits, then transistor_run), run folders under /work/runs/sign, commit 4ef036c. The tt and ff runs took their fits from the files of the runs above; the ss run made its own.

| Corner, run folder | REF after its FB edge (follower) | Errors before the step (ps) | Errors after the step (ps) | Charges before (fC) | Charges after (fC) | sign_errors | cancel_error_ps | CPU of the run (s), before → after |
|---|---|---|---|---|---|---|---|---|
| tt, run_tt | 24.3, 25.6 ps | −16.7 to −20.7 | +21.5 to +12.5 | −0.192 to −0.227 | +0.246 to +0.145 | 0 | 2.17 | 744 → 716 |
| ss, run_ss | 28.5, 27.9 ps | −19.0 to −25.1 | +16.0 to +8.7 | −0.182 to −0.229 | +0.163 to +0.099 | 0 | 1.95 | 633 → 594 |
| ff, run_ff | 22.3, 23.3 ps | −18.4 to −25.1 | +19.3 to +9.8 | −0.297 to −0.312 | +0.210 to +0.087 | 0 | 2.67 | 932 → 935 |

At ss each charge is now 8.6 to 11.4 aC per picosecond of error on both sides of the step, about the 9.0 µA that the pump gives at ICP 4 (1.80 µA a unit in the run's own pump fit), where the run of c584f82 gave 17 aC/ps before the step and charge of the wrong sign after it. The errors after the step fall back towards zero cycle by cycle, as the loop corrects them. The CPU figures before are those of the transistor run (deck cancel) in the clean-clone CI run of c584f82, and those after were taken with seven to nine other simulations on the machine's eight cores, so the run costs no more than before within that spread.

The check with the UP path open was made again with this change: tests/planted/cp_up_open.patch applied with `patch -p1` to a copy of commit 4ef036c (run folder planted_tt, tt, the fits of run_tt, schematic, outside CI). The errors before the step were −14.7 to −8.2 ps with −0.53 to −0.39 fC of charge, and after it every error was positive and grew from +36.7 to +51.2 ps while every charge stayed at −0.38 fC (the sink's charge during the reset overlap). sign_errors was 6, so lock_sign_tt and lock_sign fail. cancel_error_ps was 2.86 ps and count_errors 0, so the sign row is again the only one that catches this bug. The run took 839 s of CPU.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the requirements and the plan. Each finding below was shown with a failing case, and the plan was changed as stated. A second reading of the plan and the specification, done later without simulation, added the cases R-1 to R-5. After the first loop was built, its netlists, benches and waveforms were read against the plan, and the suspect cases were simulated one block at a time at the corner that showed them (L-1 to L-10). The revised plan was then read once more with the measured figures (V-1 to V-5). The runs at the crossings of the specification's ranges and with every wire load doubled added C-1 to C-4. The landed design was then read again by three readers with hold-out cases, planted changes and a profile of the sign-off run (T-1 to T-13), and the plan revised after it once more (P-2 to P-4). No limit of the specification was eased by any fix.

The last column names the run or row that covers each fix. A row listed in signoff/pending is not met yet, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A settling run with 300 transistors for 2 µs at 1 ps steps costs about 130 minutes a corner, beyond CI's limit.
     - fatal
     - The settling run keeps the oscillator, divider, phase3 and converter behavioural and fitted at the corner, and runs 1 µs. The whole loop on transistors runs ten reference cycles started in lock.
     - Loop bench CPU time at tt, recorded in the README from CI's run. It is over the 30-minute aim, because the transistor run alone needs about 26 minutes at the 2.5 ps step that the whole loop needs on this kit. The settling run now runs at a 4 ps step, and the three runs go side by side, so the bench's wall time at a corner is about 30 minutes. Listed in signoff/pending as loop_bench_cpu, with the attempts in doc/notes.
   * - DR-2
     - Sixteen bands of 14% cannot cover 2 to 4 GHz at both ss and ff.
     - fatal
     - Each band spans at least 22% over the ss window with 5% overlap at tt. The bank may use gate capacitance, which cscale does not move.
     - Rows freq_low, freq_high and band_overlap (vco bench), met at tt, ss and ff in the sign-off run. The crossing runs are still to come.
   * - DR-3
     - With C1/C2 = 10 the phase margin cannot reach 45° at the ends of the crossover range.
     - fatal
     - C1/C2 = 20 (6 kΩ, 30 pF, 1.5 pF) and crossover near 3.5 MHz. The pump code is set from the measured oscillator gain.
     - Rows bandwidth_low, bandwidth_high and phase_margin (model bench), met at tt, ss and ff: 4.0 to 7.0 MHz and at least 56.5°.
   * - DR-4
     - At N = 16 the converter never moves, so the transistor run would not exercise it.
     - serious
     - The transistor run is at N = 15 + 2592/8192, where the modulus crosses 15 and 16 and the codes span 0 to 127. N = 16 is kept for power alone.
     - Rows cancel_tt, lock_count_tt and lock_sign_tt, and their every-corner twins. The converter removes the fractional steps on transistors. The first loop missed cancel_tt (11.2 ps) because Gear at the run's 2.5 ps step runs the ring 0.4% fast, so the preset VCTRL now comes from the whole deck itself at the run's step.
   * - DR-5
     - Sign-LMS walks GAIN to a limit in integer mode.
     - serious
     - The LMS updates only while the residue's MSB has taken both values in the last 64 updates.
     - Logic bench integer case (row logic_bench); the fault tests/faults/lms_no_activity_gate.patch removes the gate.
   * - DR-6
     - A calibration failure with GAIN clipped is almost never raised by a run of consecutive clipped updates.
     - serious
     - CAL_FAIL counts up on each clipped update and down otherwise, floored at zero, and fires at 1024.
     - Row calibration_failure (logic bench).
   * - DR-7
     - Windows of 64 cycles cannot resolve 100 ppm or a slow slip.
     - serious
     - Windows framed on REF's falling edge, loss of lock on any count other than 64, 512 consecutive cycles of PHASE_OK, and a 16 µs timeout that reruns band search.
     - The logic bench's check of LOCK against the model's frequency error every cycle, and its kept-band case.
   * - DR-8
     - A code loaded on REF's falling edge can change under a travelling edge; one capacitor size gives too much latency.
     - serious
     - The converter latches its code on its own output's falling edge. Stage j's capacitors scale by 2^−(j−1).
     - Row dtc_code_step (dtc bench, recorded runs at tt, ss and ff); the transistor run steps the code every cycle. The converter latches its code on the trailing edge of its last stage's late output, which leaves every stage idle, because a latch on FB's falling edge doubled a pulse on a step from 0 to 127.
   * - DR-9
     - Truncation, converter INL and residual gain error fall on one spur line and add in amplitude.
     - serious
     - Budgets of −46, −40 and −46 dBc, and the converter's span held within −1% and +10% of 127/128 T.
     - Row dtc_gain (converter bench). Row frac_spur waits for the spur bench, which is written but not yet in the configuration.
   * - DR-10
     - The benches as first planned exceed CI's time aim.
     - serious
     - The model and loop benches fit the converter from codes 0, 64 and 127; only the dtc and spur benches sweep all codes.
     - Run times recorded with each CI run.
   * - DR-11
     - The half-period and one-period points carry load and edge offsets that a gain trim cannot remove.
     - minor
     - P0, P05 and P1 come from identical rising-edge flops with identical loads, and FBCLK has its own buffer.
     - Stretch row dtc_inl at ss.
   * - R-1
     - At 4 GHz the scaled residue (a 13 × 12-bit multiply after FBCLK) cannot reach the converter's latch in the 250 to 500 ps before FB falls.
     - serious
     - The scaler multiplies the next residue a cycle ahead and registers the code on the same FBCLK edge, so only a clock-to-output delay follows FBCLK.
     - The transistor run (codes from the registered scaler, synthesised, through 20 ps bridges). The flow's constraint on this path comes with the flow.
   * - R-2
     - Band search at N = 8 with F = 8191 counts as if N.F were 8.0 and picks a band that cannot reach 2.25 GHz; the stored count has the same flaw on UPDATE.
     - serious
     - The accumulator runs during band search, and stored counts are compared at the N.F in force.
     - Logic bench case band_search (N = 8 + 8191/8192, then N = 16).
   * - R-3
     - Sampling UP and DN only after REF cannot see an early feedback edge, so LOCK can be asserted 500 ppm off.
     - serious
     - The lock sampler takes UP about 100 ps after REF and DN about 100 ps after FB.
     - Rows lock_window_early, lock_window_late and lock_window_on_time of the project's configuration (pfdcp bench), met at tt, ss and ff.
   * - R-4
     - A band kept on UPDATE at −40 °C has about 1% left, which heating to 125 °C uses up, and lock lost in run is never recovered.
     - serious
     - H is reduced by the ring's measured drift from −40 to 125 °C, and band search reruns when lock is lost in run and does not return.
     - Model case with a temperature drift (not built yet).
   * - R-5
     - The ring can rest with both outputs of each stage equal, which four inversions keep, if the cross-coupling is weaker than the main inverters.
     - serious
     - The cross-coupling must break that state in every band with VCTRL from vdd/2 to vdd.
     - Row ring_start of the project's configuration (vco bench, three starts from equal outputs at every corner). It is met at tt and ss and missed at ff in band 15 at 0.2 V, listed in signoff/pending; runs with mismatch are still to come.
   * - L-1
     - At ss and 3.83 GHz phase3 made P0 one period wide, shorter than the 290 ps that a stage 1 unit needs, so no edge left stage 1, and the code register, clocked only by the last stage, froze. The whole-loop run at ss stopped after two feedback edges.
     - fatal
     - P0, P05 and P1 are two periods wide: a fourth matched flop samples DIVOUT or its retimed copy, so the rising edges do not move. The units hold their ramps until one common reset from P1's falling edge, which also loads the next code, so the code loads every cycle. The least input width (0.35 ns at ss) is stated in dtc.sp.
     - dtc bench through phase3 with divider-like DIVOUT at 2, 3 and 4 GHz (rows dtc_gain, dtc_code_step; width_margin printed), and the loop bench's transistor run at ss.
   * - L-2
     - RANGE came from an offset keyed on the corner's name, and ICP from the corner's resistor spread.
     - serious
     - RANGE comes from BAND and N through the table in rtl/range_table.sv, which the logic and every bench read. ICP comes from the measured oscillator gain and the measured unit current of the pump (kerfrac/pump.py).
     - Loop, dtc and model benches; no bench reads the corner's name. The table's cells that only the crossings would use are still to be checked at the crossings (corner_crossings in signoff/pending).
   * - L-3
     - Two seeds of 10 mV mismatch gave 3 to 7% between up and down currents at ss.
     - serious
     - Cascoded source and sink, a wider amplifier input pair, and a 20-seed run at every corner that prints the worst static offset.
     - Row pump_offset of the project's configuration (pfdcp bench). Still missed at tt and ss, listed in signoff/pending.
   * - L-4
     - With the ring stopped the output buffer's latches fought its inputs, and the converter put a pulse on FB during the supply ramp.
     - serious
     - The OUTP tap is gated by the ring's run line, so the buffer rests with CLKOUT low. The converter ties its last stage high during the supply ramp.
     - Row ring_off (vco bench) and the dtc bench's check that FB stays low before the first input edge.
   * - L-5
     - At ss the detector's precharged nodes drooped while REF was high, so with FB 3 ns late it pumped for 1.7 ns.
     - serious
     - Weak keepers hold UP and DN statically for a whole reference period.
     - Row detector_range (pfdcp bench, FB 3.5 ns late at every corner).
   * - L-6
     - Benches drove blocks with ideal pulses and light loads, and the divider counted only to 8 GHz.
     - serious
     - The converter bench drives phase3 from a divider-like DIVOUT. The oscillator bench loads its taps with the first divider cell and phase3. The divider bench measures the top band at VCTRL = vdd and counts up to it.
     - Rows freq_low, freq_high, band_overlap, divider_count, retime_slack, dtc_gain and dtc_code_step.
   * - L-7
     - Figures could pass without their run: a NaN from a lost pulse was skipped, no stop time was checked, and 14 of 17 planted one-line changes left the tests passing.
     - serious
     - One worst function that refuses NaN, infinity and empty input, finite figures only, outputs deleted before each run, stop times checked, one FB edge per reference cycle in every loop run, and the power run checked for count, phase and frequency.
     - pytest cases; 63 planted one-line changes applied to copies are all caught (doc/notes, "Planted changes in the figure code").
   * - L-8
     - CI took 71 minutes with only the loop and accumulator benches, and the block benches would add about 230 CPU-minutes.
     - serious
     - Runs start from running states, the loop bench's runs go side by side, and every bench prints its CPU time.
     - CPU of each bench from CI's run in the README. Several benches are still over their budget, listed in signoff/pending.
   * - L-9
     - Ring nodes, unit outputs and mux outputs carried two or three wire loads.
     - minor
     - Each net's wire load sits once, in the block whose output drives it.
     - Netlists of vco, vco_stage, pi_unit, schmitt, dtc_stage and mux2, read net by net.
   * - L-10
     - The converter recovered slowly at the shortest acquisition spacing, and its delays came 17 to 20 LSB short.
     - minor
     - Wider reset devices (24 to 8 fins from stage 1 to 6), one common reset after the pulse has left every stage.
     - dtc bench: every train runs at the 2.4 ns acquisition bound, below the shortest period measured on the oscillator bench (2.45 to 2.48 ns).
   * - V-1
     - The converter was asked to recover within 1.45 ns, which band search never makes, while two periods left only 25% over the least width.
     - serious
     - The acquisition spacing is the least modulus over the picked band's top with VCTRL at vdd, measured on the oscillator bench; the width margin is taken at 4.0 GHz.
     - vco bench prints acquisition_period_ns; dtc bench prints width_margin (1.43 at ss).
   * - V-2
     - One band serves 2.0 GHz at ss and 3.8 GHz at ff, so RANGE from BAND alone cannot hold.
     - serious
     - RANGE from BAND and N through one table, changed only at band search or UPDATE.
     - As L-2.
   * - V-3
     - One amplifier device per side gives 14 to 20 mV of offset; 20 seeds within 2% has a chance near 3e-6.
     - serious
     - The requirement is a static offset below 1 ps at every seed.
     - As L-3.
   * - V-4
     - The budgets assumed about half the measured run times.
     - serious
     - The budgets are stated under CI's load with the cuts that reach them.
     - As L-8.
   * - V-5
     - The static offset summed to 1.8 ps, the spur budgets to −34.0 dBc, and the lock sampler was said to sample both flops after REF.
     - minor
     - The arbiter's share is 0.2 ps, the sum reads −34.0 dBc, and the lock sampler samples DN after FB.
     - Project row arbiter_offset (the arbiter's share over the seeds, 0.17 to 0.30 ps, listed in signoff/pending) and the lock sampler rows.
   * - C-1
     - With every wire load doubled, the retime flop's output bumps by 15% of vdd at ss when CK rises with D low, because the output stack pulls q_b down before in_y has fallen. The divider bench's flop sweep then fails (9% at the normal load).
     - serious
     - The flop's evaluate pair is 4 fins instead of 2, so in_y falls first. The bump is 14 mV at ss and the normal load.
     - divider bench in CI (retime_slack, divider_count) and doc/wires.md. The whole doubled-load study has not been rerun with the changed flop (wire_load_doubling in signoff/pending).
   * - C-2
     - At ss and −40 °C the pump bench finds no DC operating point for its detector, lock and seeded decks, and stops before its detector, spur and offset rows.
     - minor
     - None yet. The circuit runs there when the decks start without an operating point, and that start is the proposed fix of the bench.
     - corner_crossings in signoff/pending, doc/crossings.md.
   * - C-3
     - The least FBCLK period of acquisition is 2.363 ns at ss and −40 °C, shorter than the 2.4 ns at which the converter bench spaced its trains.
     - minor
     - The converter bench spaces its trains 2.3 ns apart, rounded up to whole periods.
     - dtc bench in CI (step_errors, gain_error_pct).
   * - C-4
     - The arbiter's worst offset over 20 seeds is 0.22 ps at tt and 0.30 ps at ss, above its 0.2 ps share of the static offset.
     - minor
     - None yet. The pump of the third pump attempt leaves room for it in the 1 ps sum, but is not in the design.
     - Project row arbiter_offset, listed in signoff/pending.
   * - T-1
     - At ss in band 15 with VCTRL at vdd (5.18 GHz), RANGE 0, only the first pulse leaves the converter, because its reset pulse generator cannot make a pulse in the code clock's 274 to 282 ps low phase.
     - serious
     - The code clock and the reset come from a replica of the late path (a copy of stage 1's late unit and one unit with the bank and device load of stages 2 to 6), started by P1 and gated by P1's fall, and the reset lasts until the replica is empty plus a fixed hold. No input's low time sets it.
     - Project row dtc_top_band in the converter bench (edges lost at each corner's top band with VCTRL at vdd, codes 0, 0, 4, 8, 16 and 127): 0 at tt, ss and ff and at ss and −40 °C, 6 at ss before the change.
   * - T-2
     - At ff, 2.0 GHz and RANGE 3, FBCLK − FB is +30 to −468 ps over the codes, so the LMS samples EARLY inside its flop's window or from the wrong edge at low codes.
     - serious
     - EARLY is sampled on REF's falling edge and paired with the residue of the same feedback edge. The arbiter's latch now sets only while REF is high and resets only while FB is high, because it used to follow the grant back to REF when FB fell first, so EARLY held only while FB was high (the note "Sampling EARLY").
     - Project rows early_separation (at least 200 ps, 1946 to 1974 ps at tt, ss and ff) and early_capture (converter bench); logic bench case pairing, which fails with the old sampling and with either wrong pairing in copies of the RTL.
   * - T-3
     - The spur bench presets the trimmed GAIN and runs no LMS, and the model's arbiter offset is zero, while a sign-sign LMS stops within ±2.07% (±42 words) at the worst seed's 3.36 ps offset at ss.
     - serious
     - The spur bench builds the model with the logic's own LMS, starts it from GAIN = 2048 with the worst of its own 20 seeds' mismatch and arbiter offset, and prints the spur with GAIN held and after the trim with the trimmed GAIN. The fit takes the reset pulse and the lock sampler's delay from the detector run and the RANGE step from the converter at the corner.
     - frac_spur after the trim (spur bench at tt, ss and ff); tests of the fit and of the model's LMS in tests/test_fit.py; the note "Spur bench: LMS trim and near-integer channels". Near an integer the trim does not stop (lms_near_integer in signoff/pending).
   * - T-4
     - ICP is chosen in each bench from the Kvco, unit current and R1 simulated at the corner, which a chip cannot know; with the register's reset value the bandwidth at N = 12 + 2592/8192 is 7.4 to 9.0 MHz.
     - serious
     - ICP comes from one fixed table of BAND and N in the logic (icp_table) while ICP_AUTO is set, with the ICP register as an override, and every bench takes ICP from the table's Python copy. The table keeps the crossover within −20% and +23% of 3.5 MHz over every band and N in use at tt, ss and ff.
     - bandwidth_low, bandwidth_high and phase_margin (model bench) judged with the table's ICP; tests/test_icp_table.py checks the copy against the RTL over all 512 inputs; the note "Pump current table".
   * - T-5
     - Seeds 21 to 40 give a static offset of 2.43 ps at tt and 3.25 ps at ss, and the arbiter alone 0.30 ps at ss.
     - serious
     - The arbiter's deciding devices are split into single-fin devices in parallel (five request and eight cross-coupled NMOS a side), with one request PMOS, so the pins' edges stay fast (the note "Arbiter decision offset under mismatch"). The pump keeps its three recorded attempts.
     - arbiter_offset is met at tt, ss and ff in hand runs of the pump bench with the present arbiter, latch, bias and ICP table (0.151, 0.195 and 0.104 ps); pump_offset is still missed at tt and ss and stands in signoff/pending.
   * - T-6
     - Five of twenty planted one-line changes in a copy of the figure code left every test passing, and the bench scripts' own figure code had no tests.
     - serious
     - Figure code that the oscillator, buffer, pump, divider, model, spur and loop bench scripts computed inline moved into functions under kerfrac/ and model/ with known-answer tests, and the converter's INL got a test that catches a dropped absolute value. The planted-change campaign (make planted) covers every figure module.
     - make planted at commit fe8b3ad caught 317 of 317 changes, the five above among them (the note "Planted changes in the figure code").
   * - T-7
     - On a fresh machine make loop-tt ran 38 minutes and then failed on a missing scipy, and make test stopped at once without pytest.
     - serious
     - Both make targets install requirements.txt into the interpreter first, and every bench imports its packages before its first simulation.
     - Fresh-clone runs of make test and make loop-tt with an interpreter that had numpy alone (the note "Python set-up on a fresh machine"); tests/test_bench_plumbing.py.
   * - T-8
     - The sign-off run cost about 540 CPU-minutes and 92 minutes on 8 cores, with collapsing first tries in the settling, divider and ring runs and a ring start in every whole-loop run.
     - serious
     - Whole-loop runs start from a running state, the settling run starts from the detector's rest state with short steps only about its edges, the divider and ring runs take steps that complete at every corner, and each bench makes only the runs its rows read.
     - The clean-clone .ci/run of c584f82 took 36.5 minutes and about 200 CPU-minutes, with every bench within its budget but the converter bench at ss (718 s against 700, block_bench_cpu in signoff/pending); the note "CI run time".
   * - T-9
     - Near-integer channels are 12 to 17 dB worse than the specified one, and the spur function ignored lines below 0.75 MHz.
     - minor
     - The spur function reads every line down to the fraction's pattern frequency, and the spur bench prints the worst of four near-integer and near-half-integer channels (near_spur_dbc), which the datasheet gives.
     - tests/test_phase_spectrum.py pins the function on a line at 0.2 MHz; near_spur_dbc in the spur bench.
   * - T-10
     - The bias current moves 17 to 21% over the supply's ±5%, and the start-up diode passes 4 to 8% of it.
     - minor
     - The bias is a supply-independent loop with matched PMOS copies and a cascoded output mirror, and a sense device turns its start-up device off once current flows (the note "Bias current over the supply").
     - Project rows bias_supply (0.37 to 0.62% against 3%) and bias_startup (at most 0.0025% against 0.1%) in the pump bench at tt, ss and ff.
   * - T-11
     - H (12.6%) comes from an older band table, and the register block refuses N = 16 while F ≠ 0 in either write order.
     - minor
     - H is derived again from the oscillator bench's band tables with each band at vdd/2 (the least half-span about the vdd/2 count, 14.80% at ff and 125 °C, less the worst drift at vdd/2 from −40 to 125 °C, 7.60%), so HALF_SPAN is 73 (7.13%). N and F are held as written and the pair is checked once, at START or UPDATE, which refuse the whole CTRL word and set CFG_ERR when it lies outside 8.0 to 16.0.
     - tests/test_retune.py derives H from the recorded tables and compares it with both RTL parameters; logic bench cases n_first and f_first (both write orders into and out of N = 16 with F = 0, each with a refused UPDATE between the writes), near_h (12.5 to 13.75 judged with the new H, now a band search) and config_error; the note "Frequency change".
   * - T-12
     - The sign figure took the pump's charge from two point samples of VCTRL and vc1, which carry the ring's ripple, so the row passed or failed by where the sample fell.
     - serious
     - The charge is the integral of the pump's output current through a 0 V source in series, over each cycle.
     - lock_sign_tt and lock_sign (loop bench, transistor run) at tt, ss and ff; tests/test_loop_figures.py with ripple on the nodes. The first runs of this figure missed lock_sign at ss, because the run enabled the pump a few nanoseconds before its first reference edge and the replica loop was still settling; the run now starts with the pump enabled and settled (the note "Transistor run: sign of the pump's correction").
   * - T-13
     - The transistor run started with FB 20 ps early, so every phase error and every charge had one sign, and a pump whose UP path delivered nothing would still pass.
     - serious
     - The reference offset steps from 20 ps late to 20 ps early within the ten cycles, cancel_error_ps leaves out the cycle pair across the step, and the sign figure refuses a run whose errors do not take both signs. The pump runs enabled and settled from the start, and the reference answers the feedback edges ahead of its ring.
     - lock_sign and cancel rows (loop bench); a copy with the pump's UP path open (tests/planted/cp_up_open.patch, a deliberate test bug) gave 6 sign errors at tt in a hand run outside CI (the note "Transistor run: sign of the pump's correction")
   * - T-14
     - A 10% change from a band's count lies beyond H and reruns band search, 6.6 µs.
     - serious
     - Beyond H the band is counted again before any band search, now at the window's edge (T-16).
     - retune_from_count (model bench, tt, ss, ff).
   * - T-15
     - Near an integer the LMS walks GAIN away, so a change onto 11 + 64/8192 never settles.
     - serious
     - The LMS trims only while the residue's sign changes at least every 8 updates.
     - retune_near_integer (model bench), near_integer (logic bench).
   * - T-16
     - A 10% change inside the window but beyond 14.36% of the count reruns band search.
     - serious
     - The band is counted at the window's edge towards the target, kept if it reaches it.
     - retune_window rows (model bench); band_change, near_h (logic bench).
   * - P-2
     - The budgets sat below single runs that no listed cut removed.
     - serious
     - The 2.0 GHz count covers the moduli 8 to 16, the full 8 to 31 runs at the top frequency; budgets as in the plan.
     - divider bench in CI; the remaining benches over budget are listed in signoff/pending as block_bench_cpu.
   * - P-3
     - With EARLY sampled on REF's falling edge, the flow's asynchronous clock groups would leave its path into the LMS untimed.
     - serious
     - The constraints time EARLY as an input on REF and hold the path from the sample to the LMS to 700 ps, with false paths only from FBCLK to REF and from REF's rising edge to FBCLK.
     - setup_slack and hold_slack (flow bench); the layout fault tests/faults/flow_min_delay_sign.patch.
   * - P-4
     - The converter's reset starts a fixed delay after P1 falls, and 2T + D > L holds by only about 4 ps at 5.18 GHz at ss and fails at ss and −40 °C.
     - serious
     - The replica of T-1 tracks the ramps at the RANGE in use, so the reset starts after stage 6's last unit at every clock. At each corner's top band with VCTRL at vdd it starts 71 ps (ff) to 114 ps (ss) after it, and 108 ps at ss and −40 °C, which is D ≥ L − 2T + 50 ps with 21 to 64 ps to spare.
     - Reset margin printed by the converter bench's top-band case; the replica's tracking at the four crossings in the note "Converter at the top band".

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the requirements and the plan. Each finding below was shown with a failing case, and the plan was changed as stated. A second reading of the plan and the specification, done later without simulation, added the cases R-1 to R-5. No limit of the specification was eased by any fix.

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
     - Rows freq_low, freq_high and band_overlap (vco bench). The bench meets them at tt, ss and ff in recorded runs; it is not yet in the sign-off configuration because of its run time.
   * - DR-3
     - With C1/C2 = 10 the phase margin cannot reach 45° at the ends of the crossover range.
     - fatal
     - C1/C2 = 20 (6 kΩ, 30 pF, 1.5 pF) and crossover near 3.5 MHz. The pump code is set from the measured oscillator gain.
     - Rows bandwidth_low, bandwidth_high and phase_margin (model bench, not built yet).
   * - DR-4
     - At N = 16 the converter never moves, so the transistor run would not exercise it.
     - serious
     - The transistor run is at N = 15 + 2592/8192, where the modulus crosses 15 and 16 and the codes span 0 to 127. N = 16 is kept for power alone.
     - Rows cancel_tt, lock_count_tt and lock_sign_tt, and their every-corner twins. The converter removes the fractional steps on transistors. The first loop missed cancel_tt (11.2 ps) because Gear at the run's 2.5 ps step runs the ring 0.4% fast, so the preset VCTRL now comes from the whole deck itself at the run's step.
   * - DR-5
     - Sign-LMS walks GAIN to a limit in integer mode.
     - serious
     - The LMS updates only while the residue's MSB has taken both values in the last 64 updates.
     - Logic bench integer case (not built yet).
   * - DR-6
     - A calibration failure with GAIN clipped is almost never raised by a run of consecutive clipped updates.
     - serious
     - CAL_FAIL counts up on each clipped update and down otherwise, floored at zero, and fires at 1024.
     - Row calibration_failure (logic bench, not built yet).
   * - DR-7
     - Windows of 64 cycles cannot resolve 100 ppm or a slow slip.
     - serious
     - Windows framed on REF's falling edge, loss of lock on any count other than 64, 512 consecutive cycles of PHASE_OK, and a 16 µs timeout that reruns band search.
     - Model assertion and a logic bench case (not built yet).
   * - DR-8
     - A code loaded on REF's falling edge can change under a travelling edge; one capacitor size gives too much latency.
     - serious
     - The converter latches its code on its own output's falling edge. Stage j's capacitors scale by 2^−(j−1).
     - Row dtc_code_step (dtc bench, recorded runs at tt, ss and ff); the transistor run steps the code every cycle. The converter latches its code on the trailing edge of its last stage's late output, which leaves every stage idle, because a latch on FB's falling edge doubled a pulse on a step from 0 to 127.
   * - DR-9
     - Truncation, converter INL and residual gain error fall on one spur line and add in amplitude.
     - serious
     - Budgets of −46, −40 and −46 dBc, and the converter's span held within −1% and +10% of 127/128 T.
     - Rows frac_spur (spur bench, not built yet) and dtc_gain.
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
     - Logic bench cases at N = 8, F = 8191 and from N = 8 to 16 (not built yet).
   * - R-3
     - Sampling UP and DN only after REF cannot see an early feedback edge, so LOCK can be asserted 500 ppm off.
     - serious
     - The lock sampler takes UP about 100 ps after REF and DN about 100 ps after FB.
     - Lock sampler figures at FB 200 ps early and late (pfdcp bench, recorded at tt, ss and ff: PHASE_OK low in both cases and high on time).
   * - R-4
     - A band kept on UPDATE at −40 °C has about 1% left, which heating to 125 °C uses up, and lock lost in run is never recovered.
     - serious
     - H is reduced by the ring's measured drift from −40 to 125 °C, and band search reruns when lock is lost in run and does not return.
     - Model case with a temperature drift (not built yet).
   * - R-5
     - The ring can rest with both outputs of each stage equal, which four inversions keep, if the cross-coupling is weaker than the main inverters.
     - serious
     - The cross-coupling must break that state in every band with VCTRL from vdd/2 to vdd.
     - benches/vco/startup.py starts the ring from that state in bands 0 and 15 with VCTRL at 0.35, 0.525 and 0.7 V at tt; all oscillate. Runs at ss and ff and with mismatch are still to come.

# Planted changes in the figure code

The figure code under kerfrac/ and model/, and the accumulator bench's own figure code, is checked by planting one-line changes of the kinds that let a figure pass without the run having done what its row says (Design review, Review of the first loop, L-7, and Review of the third landing, T-6), and by confirming that a test fails for each one. The changes are a swapped sign or edge, a factor of 2, an off-by-one, a dropped absolute value, a flipped comparison and a removed check. tests/planted/plant.py applies them one at a time to a copy of the project in a work folder outside the checkout, and never to the product. The first line of each changed copy says that it holds a deliberate test bug.

## Running the campaign

```
make planted
```

The target copies the checkout as it stands into a temporary folder and writes the result table to build/planted.md. It then runs each file's tests on the unchanged copy, and for each change applies it, runs that file's tests (tests/test_NAME.py, or the list in the script) and counts the tests that fail beyond those of the unchanged copy. The files are read when the campaign runs, so a change whose text is no longer found is reported as not applied, and it is never counted as caught. The script also names any module of kerfrac/ or model/ that no change covers. It exits with 1 unless every change was applied and caught. The whole campaign takes about 10 minutes on this machine, so CI does not run it. Add a change to its list whenever you add a figure or a check to the figure code. With `--head-tests` (running plant.py directly) the tests as committed are used instead.

## Results

The campaign has 317 changes and covers every figure module and every figure function. In run /work/runs/planted (`make planted` at commit fe8b3ad, log planted.log there) 317 of them were caught, and none failed to apply. The tests of commit 37415d6 caught 202 of the first 217 (run /work/runs/merge, log planted.log). In that run the INL change no longer applied, because inl_lsb had moved its absolute value onto inl_errors, and the change now follows the new text.

The 18 changes in kerfrac/early_timing.py (the span in which EARLY holds a decision, FB's high time, FBCLK against FB and a sample's separation) came after that run, so the campaign now has 335. They were run alone, through plant.py's own copy and test functions on a copy outside the checkout, and all 18 were caught by tests/test_early_timing.py. The whole campaign was not run again.

The new known-answer tests catch the cycles skipped at the start and the least cycle count of the duty cycle, a cycle without a falling edge, an FB edge exactly on a cycle boundary, a ring that stopped under two periods before the end of its record, the latest MOD change taken in a DIVOUT cycle, the last output edge of a doubled pulse, a whole reference period of loop delay, the band's slope halved, the feedback sign of the oscillator's transfer at the crossover, the ratio's fraction, the fit window's top, the band bottom in pick_band and the root farther from the window's middle in vctrl_for. Each of these changes alters the answer for some input the function accepts, so none was removed.

The five changes named in the review of the third landing (T-6) are caught: the first cycle skipped in the cycle-to-cycle change of the cancel figure (270), the buffer's duty threshold at 0.4 vdd (239), the absolute value dropped in the INL (142) and in the pump's offset sum (224), and the modulus read a cycle early in the loop's pairing of counts with moduli (266).

Two changes first written for model/budget.py give the same answer on every input the function accepts, so they were replaced before the run. Without the crossover search's bracket check, brentq itself refuses a bracket without a sign change with the same ValueError. A bandwidth search that starts at the crossover finds the same point, because the loop's phase margin is below 90°, so the closed loop's gain at the crossover, 1/(2 sin(PM/2)), exceeds 1/√2 and the −3 dB point lies above the crossover. The crossover taken at |G| = 2 and the last grid point below −3 dB replace them.

pytest.approx adds an absolute tolerance of 1e-12 unless it is given one, which passes any noise density in A²/Hz or V²/Hz. The phase-noise tests that compare such values now give abs=0, and the new tests of picosecond values do the same.

Every change is caught.

After that run the retune figures changed: the band table gained a column at vdd/2, and a band's half-span is taken about its count there (the note "Frequency change"). Change 177 (half_span doubled) was replaced by two changes on the new half-span, and five more cover the check of the vdd/2 point, the drift over pairs of corners and the reading of HALF_SPAN from the RTL, so the campaign has 323 changes. The 17 changes of kerfrac/retune.py were run alone against tests/test_retune.py on a copy of commit 26fc818 with the same functions of tests/planted/plant.py, and all 17 were caught. The whole campaign was not rerun, and the table below is from the run at fe8b3ad.

The band choice then moved to the logic's rule in model/fit.py and the loop bench (six changes replaced the two on pick_band and those on held_counts), and five changes were added on the loop bench's follower edges and code timing (followed_edges, change_delays) and on the code budget read from the constraints (code_budget_ps). `make planted` at commit 5de3687 (run folder /work/runs/sign, log planted_campaign.log) applied all 330 changes and caught all 330. The table below is still the one from the run at fe8b3ad, and the new changes are listed by the campaign's own table (build/planted.md) when it runs.

The table names the first test that failed for each change and how many more did. The last column says whether the tests of commit 37415d6 caught the change, or that it was not yet in that campaign.

| # | File | Planted change | Caught by | Caught before |
|---|---|---|---|---|
| 1 | kerfrac/measure.py | crossings: rising sample on the level missed | `test_crossings_sample_on_level_counts_once` | yes |
| 2 | kerfrac/measure.py | crossings: rise and fall swapped | `test_bad_input_raises[<lambda>4]` and 6 more | yes |
| 3 | kerfrac/measure.py | crossings: interpolation from the wrong sample | `test_crossings_level_sets_the_time` and 4 more | yes |
| 4 | kerfrac/measure.py | periods: sign flipped | `test_frequency_of_3ghz_square_wave` and 1 more | yes |
| 5 | kerfrac/measure.py | frequency: edges counted, not intervals | `test_frequency_counts_intervals_not_edges` and 2 more | yes |
| 6 | kerfrac/measure.py | frequency: halved | `test_frequency_counts_intervals_not_edges` and 2 more | yes |
| 7 | kerfrac/measure.py | phase_errors: sign flipped | `test_phase_error_fb_early_is_negative` and 7 more | yes |
| 8 | kerfrac/measure.py | phase_errors: farther FB edge picked | `test_phase_error_fb_early_is_negative` and 9 more | yes |
| 9 | kerfrac/measure.py | phase_errors: pairing window doubled | `test_phase_error_raises_on_missing_fb_edge` and 1 more | yes |
| 10 | kerfrac/measure.py | phase_errors: missing FB edge check removed | `test_phase_error_raises_on_missing_fb_edge` and 1 more | yes |
| 11 | kerfrac/measure.py | phase_errors: doubled REF edge check removed | `test_phase_error_refuses_doubled_ref_edge` | yes |
| 12 | kerfrac/measure.py | rms_about_mean: square root dropped | `test_rms_about_mean` and 1 more | yes |
| 13 | kerfrac/measure.py | rms_cycle_change: divided by root 2 | `test_rms_cycle_change` and 3 more | yes |
| 14 | kerfrac/measure.py | count_between: boundary edge in the wrong interval | `test_count_between_edge_on_boundary_counts_in_later_interval` and 1 more | yes |
| 15 | kerfrac/measure.py | average_power: sign flipped | `test_average_power_constant_current` and 3 more | yes |
| 16 | kerfrac/measure.py | average_power: divided by the whole waveform | `test_average_power_scales_with_vdd_and_window` and 1 more | yes |
| 17 | kerfrac/measure.py | average_power: window check removed | `test_bad_input_raises[<lambda>14]` | yes |
| 18 | kerfrac/measure.py | worst: min for max | `test_worst_max_any_order[values0]` and 4 more | yes |
| 19 | kerfrac/measure.py | worst: abs key picks the largest value | `test_worst_abs_keeps_sign[values0]` and 1 more | yes |
| 20 | kerfrac/measure.py | series: an infinity let through | `test_bad_input_raises[<lambda>11]` and 6 more | yes |
| 21 | kerfrac/measure.py | series: None and objects let through | `test_bad_input_raises[<lambda>20]` and 6 more | yes |
| 22 | kerfrac/waves.py | read: truncation check removed | `test_file_cut_inside_a_number_raises[1]` and 3 more | yes |
| 23 | kerfrac/waves.py | read: names not lowered | `test_repeated_vector_names_raise` and 1 more | yes |
| 24 | kerfrac/waves.py | read: repeated time accepted | `test_time_not_increasing_raises[0.0]` | yes |
| 25 | kerfrac/waves.py | read: one row short accepted | `test_too_few_rows_raises` | yes |
| 26 | kerfrac/waves.py | read: an infinity let through | `test_non_finite_value_raises[-inf]` and 1 more | yes |
| 27 | kerfrac/waves.py | read: one missing vector accepted | `test_missing_vector_raises` | yes |
| 28 | kerfrac/waves.py | read: repeated names accepted | `test_repeated_vector_names_raise` | yes |
| 29 | kerfrac/bench.py | report: an infinity printed | `test_report_refuses_anything_but_a_finite_number[-inf]` and 3 more | yes |
| 30 | kerfrac/bench.py | report: figure doubled | `test_bench_prints_its_figures` and 7 more | yes |
| 31 | kerfrac/bench.py | check_log: log check disabled | `test_failure_in_log_raises[aborted]` and 15 more | yes |
| 32 | kerfrac/bench.py | check_log: killed run passes | `test_exit_code_raises_with_clean_log` | yes |
| 33 | kerfrac/bench.py | check_log: failed meas line passes | `test_failure_in_log_raises[control_meas_failed]` and 1 more | yes |
| 34 | kerfrac/bench.py | run: old outputs kept | `test_run_deletes_old_output_before_a_failing_run` and 2 more | yes |
| 35 | kerfrac/bench.py | run: wrdata files not deleted | `test_run_deletes_wrdata_files_it_was_not_told_about` | yes |
| 36 | kerfrac/bench.py | run: unwritten output accepted | `test_run_refuses_a_named_output_it_did_not_write` | yes |
| 37 | kerfrac/bench.py | check_log: blank log passes | `test_empty_log_raises[   \n]` and 1 more | yes |
| 38 | kerfrac/bench.py | run_main: returned failure code ignored | `test_run_main_fails_on_returned_code[1]` and 1 more | yes |
| 39 | kerfrac/bench.py | run_main: failure exits 0 | `test_bench_without_scipy_fails_in_seconds` and 1 more | yes |
| 40 | kerfrac/bench.py | corners: ff temperature sign | `test_setup_by_hand_writes_corner_header[ff-7nm_FF.pm-0.735--40-0.8]` | yes |
| 41 | kerfrac/bench.py | setup: rscale read from the capacitor scale | `test_setup_under_signoff_reads_environment` | yes |
| 42 | kerfrac/xspice.py | netlist: input bus reversed | `test_synthesised_buses_keep_bit_order[1-1]` and 1 more | yes |
| 43 | kerfrac/xspice.py | netlist: output bus reversed | `test_constant_outputs_are_tied` and 8 more | yes |
| 44 | kerfrac/xspice.py | netlist: AND and NAND swapped | `test_each_gate_keeps_its_function[0-0]` and 8 more | yes |
| 45 | kerfrac/xspice.py | netlist: set and reset swapped | `test_flops_reset_set_and_clock` and 1 more | yes |
| 46 | kerfrac/xspice.py | netlist: reset polarity not inverted | `test_flops_reset_set_and_clock` and 1 more | yes |
| 47 | kerfrac/xspice.py | netlist: flop delay from the gate delay | `test_models_carry_the_given_delays` | yes |
| 48 | kerfrac/xspice.py | netlist: constants swapped | `test_constant_outputs_are_tied` and 4 more | yes |
| 49 | kerfrac/xspice.py | netlist: floating net accepted | `test_bad_design_raises[floating net]` and 1 more | yes |
| 50 | kerfrac/xspice.py | netlist: second driver accepted | `test_bad_design_raises[driven input]` and 1 more | yes |
| 51 | kerfrac/xspice.py | synthesise: old netlist kept | `test_old_netlist_is_not_returned` | yes |
| 52 | benches/accumulator/run.py | accumulator: wrap test flipped | `test_bench_prints_its_figures` and 9 more | yes |
| 53 | benches/accumulator/run.py | accumulator: carry without wrap not counted | `test_carry_without_wrap_counts` | yes |
| 54 | benches/accumulator/run.py | accumulator: extra carry not counted | `test_carry_of_two_counts` and 1 more | yes |
| 55 | benches/accumulator/run.py | accumulator: long step not counted | `test_every_wrong_step_counts` and 4 more | yes |
| 56 | benches/accumulator/run.py | accumulator: residue doubled | `test_bench_prints_its_figures` and 11 more | yes |
| 57 | benches/accumulator/run.py | accumulator: early end accepted | `test_truncated_output_raises[no done]` | yes |
| 58 | benches/accumulator/run.py | accumulator: missing cycles accepted | `test_truncated_output_raises[last cycle missing]` | yes |
| 59 | benches/accumulator/run.py | accumulator: garbled cycle skipped | `test_garbled_output_raises[extra garbled cycle]` | yes |
| 60 | benches/accumulator/run.py | accumulator: start modulus unchecked | `test_start_outside_reset_raises[start1]` and 1 more | yes |
| 61 | benches/accumulator/run.py | accumulator: carry while held not counted | `test_hold_cycle_change_counts[fields1]` | yes |
| 62 | benches/accumulator/run.py | accumulator: run without saturation accepted | `test_run_without_saturation_raises` | yes |
| 63 | benches/accumulator/run.py | accumulator: old outputs kept | `test_old_image_deleted_when_the_build_fails` | yes |
| 64 | kerfrac/measure.py | rms_cycle_change: first cycle skipped | `test_rms_cycle_change_counts_the_first_and_last_cycle[values0]` and 2 more | yes |
| 65 | kerfrac/measure.py | rms_cycle_change: last cycle skipped | `test_rms_cycle_change_counts_the_first_and_last_cycle[values0]` and 2 more | yes |
| 66 | kerfrac/measure.py | rms_about_mean: first value skipped | `test_rms_about_mean` and 1 more | yes |
| 67 | kerfrac/measure.py | rms_about_mean: mean not taken off | `test_rms_about_mean` and 1 more | yes |
| 68 | kerfrac/measure.py | periods: first interval dropped | `test_periods_in_order` | yes |
| 69 | kerfrac/measure.py | frequency: one interval short | `test_frequency_counts_intervals_not_edges` and 2 more | yes |
| 70 | kerfrac/measure.py | crossings: falling sample on the level missed | `test_crossings_sample_on_level_counts_once` | yes |
| 71 | kerfrac/measure.py | phase_errors: absolute value dropped in the pairing check | `test_phase_error_raises_on_missing_fb_edge` | yes |
| 72 | kerfrac/measure.py | phase_errors: edge half a period away accepted | `test_phase_error_refuses_fb_edge_half_a_period_away` | yes |
| 73 | kerfrac/measure.py | count_between: first interval dropped | `test_count_between_doubled_and_missing_edges` and 2 more | yes |
| 74 | kerfrac/measure.py | average_power: doubled | `test_average_power_constant_current` and 2 more | yes |
| 75 | kerfrac/measure.py | worst: abs key picks the smallest magnitude | `test_worst_abs_keeps_sign[values0]` and 3 more | yes |
| 76 | kerfrac/measure.py | increasing: repeated value accepted | `test_bad_input_raises[<lambda>2]` | yes |
| 77 | kerfrac/measure.py | series: one value short accepted | `test_bad_input_raises[<lambda>0]` and 5 more | yes |
| 78 | kerfrac/measure.py | finite_number: an infinity let through | `test_finite_number_parses_and_refuses` | yes |
| 79 | kerfrac/bench.py | require_packages: scipy not checked | `test_bench_without_scipy_fails_in_seconds` and 2 more | yes |
| 80 | kerfrac/bench.py | require_packages: nothing imported | `test_bench_without_scipy_fails_in_seconds` and 3 more | yes |
| 81 | kerfrac/bench.py | setup: packages not checked before the run | `test_setup_stops_before_writing_when_a_package_is_missing` | yes |
| 82 | kerfrac/bench.py | judged_at: corner list ignored | `test_judged_at_reads_corner_lists` | yes |
| 83 | kerfrac/bench.py | judged_at: row without corners skipped | `test_judged_at_holds_rows_without_a_list_everywhere` | yes |
| 84 | kerfrac/ring.py | overlaps: sign swapped | `test_overlap_each_pair` and 2 more | yes |
| 85 | kerfrac/ring.py | overlaps: share of the next band's bottom | `test_overlap_each_pair` and 2 more | yes |
| 86 | kerfrac/ring.py | overlaps: last pair dropped | `test_overlap_each_pair` and 2 more | yes |
| 87 | kerfrac/ring.py | control_for: band bottom refused | `test_acquisition_period_known` and 1 more | yes |
| 88 | kerfrac/ring.py | control_for: measured from the top | `test_control_for_ends_and_middle` | yes |
| 89 | kerfrac/ring.py | band_search: a count of 256 taken as fast | `test_band_search_matches_the_rtl` | yes |
| 90 | kerfrac/ring.py | band_search: a tie goes to the neighbour | `test_acquisition_period_known` and 3 more | yes |
| 91 | kerfrac/ring.py | band_search: absolute value dropped | `test_acquisition_period_least_over_bands` and 2 more | yes |
| 92 | kerfrac/ring.py | band_search: wrong neighbour | `test_acquisition_period_least_over_bands` and 7 more | yes |
| 93 | kerfrac/ring.py | band_search: count of a function unchecked | `test_band_search_refuses_bad_counts` | yes |
| 94 | kerfrac/ring.py | band_search: count of an unvisited band unchecked | `test_band_search_refuses_bad_counts` | yes |
| 95 | kerfrac/ring.py | band_search: top band end off by one | `test_acquisition_period_known` and 3 more | yes |
| 96 | kerfrac/ring.py | held_counts: counted at the window's top | `test_acquisition_period_least_over_bands` and 4 more | yes |
| 97 | kerfrac/ring.py | held_counts: doubled | `test_acquisition_period_least_over_bands` and 4 more | yes |
| 98 | kerfrac/ring.py | acquisition_period: modulus rounded up | `test_acquisition_period_least_over_bands` | yes |
| 99 | kerfrac/ring.py | acquisition_period: longest period | `test_acquisition_period_known` and 1 more | yes |
| 100 | kerfrac/agreement.py | largest_difference: absolute value dropped | `test_factor_of_two` | yes |
| 101 | kerfrac/agreement.py | largest_difference: halved | `test_factor_of_two` and 4 more | yes |
| 102 | kerfrac/agreement.py | cycles: a short reference period accepted | `test_missing_or_doubled_cycle` | yes |
| 103 | kerfrac/agreement.py | step_seen: sign of the step swapped | `test_identical_records` and 5 more | yes |
| 104 | kerfrac/agreement.py | model_error_pct: model one cycle out | `test_identical_records` and 4 more | yes |
| 105 | kerfrac/agreement.py | read_pairs: feedback edges for reference edges | `test_read_pairs` | yes |
| 106 | kerfrac/agreement.py | model_error_pct: one cycle short accepted | `test_record_one_cycle_short_of_least_fails` | yes |
| 107 | kerfrac/duty.py | duty_cycle: low time for high | `test_known_duty[0.25]` and 6 more | yes |
| 108 | kerfrac/duty.py | duty_cycle: cycles start on falling edges | `test_known_duty[0.25]` and 8 more | yes |
| 109 | kerfrac/duty.py | duty_cycle: one more cycle skipped | `test_least_cycles_is_a_bound_met_exactly` and 1 more | no |
| 110 | kerfrac/duty.py | duty_cycle: cycle without a fall accepted | `test_cycle_without_a_fall_fails` | no |
| 111 | kerfrac/duty.py | duty_cycle: halved | `test_known_duty[0.25]` and 8 more | yes |
| 112 | kerfrac/duty.py | duty_cycle: one cycle short accepted | `test_least_cycles_is_a_bound_met_exactly` | no |
| 113 | kerfrac/loop_figures.py | edges_per_cycle: first cycle dropped | `test_edge_just_inside_half_period_counts_in_its_own_cycle` and 4 more | yes |
| 114 | kerfrac/loop_figures.py | edges_per_cycle: boundary edge in the wrong cycle | `test_edge_on_a_boundary_counts_in_the_later_cycle` | no |
| 115 | kerfrac/loop_figures.py | missing_or_extra: missing edges not counted | `test_missing_and_doubled_edges_are_counted` and 1 more | yes |
| 116 | kerfrac/loop_figures.py | count_errors: counts paired with the previous modulus | `test_count_errors_known_answer` | yes |
| 117 | kerfrac/loop_figures.py | sign_errors: zero charge accepted | `test_sign_errors_known_answer` | yes |
| 118 | kerfrac/loop_figures.py | sign_errors: sign swapped | `test_pump_charges_ignore_ring_ripple_on_the_nodes` and 1 more | yes |
| 119 | kerfrac/loop_figures.py | relative_error: sign swapped | `test_relative_error_known_answer_and_sign` | yes |
| 120 | kerfrac/pump.py | pump_current: halved | `test_crossover_of_the_chosen_code` and 3 more | yes |
| 121 | kerfrac/pump.py | pump_code: off by one | `test_crossover_of_the_chosen_code` and 3 more | yes |
| 122 | kerfrac/pump.py | pump_code: code 16 allowed | `test_codes_clip` | yes |
| 123 | kerfrac/pump.py | crossover: off by one | `test_crossover_of_the_chosen_code` | yes |
| 124 | kerfrac/pump.py | positive: zero accepted | `test_bad_gain_fails[0]` and 3 more | yes |
| 125 | kerfrac/pump.py | pump_current: division ratio dropped | `test_crossover_of_the_chosen_code` and 4 more | yes |
| 126 | kerfrac/start.py | band_cycles: absolute value dropped | `test_frequency_just_inside_and_outside_the_tolerance` and 1 more | yes |
| 127 | kerfrac/start.py | band_cycles: first cycle never counted | `test_falling_edges` and 6 more | yes |
| 128 | kerfrac/start.py | band_cycles: one side of the swing enough | `test_swing_that_shrinks_stops_the_count` | yes |
| 129 | kerfrac/start.py | band_cycles: stopped ring counted | `test_ring_stopped_under_two_periods_before_the_end_counts_nothing` | no |
| 130 | kerfrac/start.py | band_cycles: edge argument ignored | `test_bad_input_fails` and 1 more | yes |
| 131 | kerfrac/divider_figures.py | read_table: half-length run accepted | `test_table_short_of_its_stop_time_fails` | yes |
| 132 | kerfrac/divider_figures.py | read_table: last row always dropped | `test_table_drops_a_repeated_last_time_only` and 1 more | yes |
| 133 | kerfrac/divider_figures.py | ring_shape: rise and fall swapped | `test_ring_shape_keeps_rise_and_fall_apart[2e-11-5e-11]` and 2 more | yes |
| 134 | kerfrac/divider_figures.py | flop_timing: clock to Q bound doubled | `test_flop_timing_keeps_the_directions_apart` and 1 more | yes |
| 135 | kerfrac/divider_figures.py | flop_timing: setup sign swapped | `test_flop_timing_keeps_the_directions_apart` and 1 more | yes |
| 136 | kerfrac/divider_figures.py | division_cycles: modulus read at the cycle's start | `test_counts_match_programmed_moduli` and 1 more | yes |
| 137 | kerfrac/divider_figures.py | division_cycles: MOD bus reversed | `test_counts_match_programmed_moduli` and 2 more | yes |
| 138 | kerfrac/divider_figures.py | check_sequence: off by one | `test_sequence_check` | yes |
| 139 | kerfrac/divider_figures.py | mod_arrival: latest change taken | `test_mod_arrival_takes_the_earliest_change_of_each_cycle` | no |
| 140 | kerfrac/divider_figures.py | retime_slack: hold time added | `test_retime_slack_takes_the_worst[order0]` and 2 more | yes |
| 141 | kerfrac/divider_figures.py | retime_slack: setup time added | `test_retime_slack_takes_the_worst[order0]` and 2 more | yes |
| 142 | kerfrac/dtc_figures.py | inl_lsb: absolute value dropped | `test_inl_known_answer_per_code` and 2 more | not applied |
| 143 | kerfrac/dtc_figures.py | inl_lsb: off by one | `test_inl_known_answer_per_code` and 2 more | yes |
| 144 | kerfrac/dtc_figures.py | gain_error_pct: against the whole period | `test_gain_error_sign_and_scale` | yes |
| 145 | kerfrac/dtc_figures.py | gain_error_pct: sign swapped | `test_gain_error_sign_and_scale` | yes |
| 146 | kerfrac/dtc_figures.py | step_errors: limit doubled | `test_step_errors_counts_each_kind` | yes |
| 147 | kerfrac/dtc_figures.py | pulse_edges: last edge taken | `test_doubled_pulse_keeps_the_first_delay` | no |
| 148 | kerfrac/dtc_figures.py | clean: doubled pulse accepted | `test_missing_and_doubled_pulses_show` and 1 more | yes |
| 149 | kerfrac/dtc_figures.py | least_width: late unit from the early input | `test_least_width_known_answer_in_both_orders` | yes |
| 150 | kerfrac/dtc_figures.py | least_width: least for largest | `test_least_width_known_answer_in_both_orders` | yes |
| 151 | kerfrac/dtc_figures.py | repeat_error_lsb: absolute value dropped | `test_repeat_error_known_answer_in_both_orders` | yes |
| 152 | kerfrac/flow_reports.py | route_violations: first count, not last | `test_clean_route_has_an_empty_report` and 1 more | yes |
| 153 | kerfrac/flow_reports.py | route_violations: short DRC report accepted | `test_route_count_must_match_report` | yes |
| 154 | kerfrac/flow_reports.py | corner_slacks: setup and hold swapped | `test_early_hold_miss_at_fast` and 23 more | yes |
| 155 | kerfrac/flow_reports.py | corner_slacks: ps read as ns | `test_early_hold_miss_at_fast` and 24 more | yes |
| 156 | kerfrac/flow_reports.py | worst_slacks: best setup slack | `test_early_setup_and_hold_miss_from_different_corners` and 18 more | yes |
| 157 | kerfrac/flow_reports.py | corner_power_mw: leakage column for the total | `test_power_of_each_corner` | yes |
| 158 | kerfrac/flow_reports.py | derates: early and late swapped | `test_derates` | yes |
| 159 | kerfrac/logic_figures.py | case_result: more failures reported than printed accepted | `test_case_result_refuses_more_failures_than_printed` | yes |
| 160 | kerfrac/logic_figures.py | case_result: pass and fail swapped | `test_case_result_counts_failures_and_flag` and 1 more | yes |
| 161 | kerfrac/logic_figures.py | case_result: another case's end line accepted | `test_case_result_refuses_end_line_of_another_case` | yes |
| 162 | kerfrac/logic_figures.py | unknown_outputs: only the last check counted | `test_unknown_outputs_takes_union_of_bits` | yes |
| 163 | kerfrac/logic_figures.py | unknown_outputs: early end accepted | `test_unknown_outputs_refuses_early_end` | yes |
| 164 | kerfrac/logic_figures.py | unknown_outputs: order unchecked | `test_unknown_outputs_refuses_checks_out_of_order` | yes |
| 165 | kerfrac/logic_figures.py | unknown_outputs: short mask accepted | `test_unknown_outputs_refuses_short_mask` | yes |
| 166 | kerfrac/phase_spectrum.py | spectrum_dbc: amplitude halved | `test_phase_from_oscillator_cycles` and 5 more | yes |
| 167 | kerfrac/phase_spectrum.py | spectrum_dbc: peak phase for the sideband | `test_phase_from_oscillator_cycles` and 5 more | yes |
| 168 | kerfrac/phase_spectrum.py | worst_spur: comparison flipped | `test_phase_from_oscillator_cycles` and 5 more | yes |
| 169 | kerfrac/phase_spectrum.py | output_phase: short spacing accepted | `test_doubled_edge_fails` | yes |
| 170 | kerfrac/phase_spectrum.py | output_phase: halved | `test_phase_from_oscillator_cycles` | yes |
| 171 | kerfrac/phase_spectrum.py | output_phase: stopped oscillator accepted | `test_stopped_oscillator_fails` | yes |
| 172 | kerfrac/range_table.py | read: row order reversed | `test_known_entries` and 1 more | yes |
| 173 | kerfrac/range_table.py | range_bits: N = 8 clipped to 9 | `test_known_entries` and 1 more | yes |
| 174 | kerfrac/range_table.py | range_bits: band 16 accepted | `test_rejects_bad_arguments` | yes |
| 175 | kerfrac/range_table.py | read: short row accepted | `test_garbled_tables_fail` | yes |
| 176 | kerfrac/range_table.py | read: repeated band accepted | `test_band_listed_twice_fails` | yes |
| 177 | kerfrac/retune.py | half_span: doubled | `test_half_span_known_answer` and 2 more | yes |
| 178 | kerfrac/retune.py | drift: absolute value dropped | `test_drift_is_share_of_lower_frequency[3300000000.0-3000000000.0]` | yes |
| 179 | kerfrac/retune.py | drift: share of the higher frequency | `test_drift_is_share_of_lower_frequency[3000000000.0-3300000000.0]` and 1 more | yes |
| 180 | kerfrac/retune.py | half_span_code: rounded up | `test_half_span_code_of_the_design` | yes |
| 181 | kerfrac/retune.py | least_half_span: largest for least | `test_least_half_span_finds_narrowest_band[narrow0]` and 1 more | yes |
| 182 | kerfrac/retune.py | band_table: corner with 15 bands accepted | `test_band_table_refuses_bad_tables[text3]` | yes |
| 183 | kerfrac/retune.py | read_trace: wrong column | `test_read_trace_refuses_bad_traces[4.000000000000e-09 0.35 0.0 3e9 1.200000000000e+01 11\n8.000000000000e-09 0.35 0.0 3e9 nan 11\n]` and 5 more | yes |
| 184 | kerfrac/retune.py | settle_time: last unsettled window taken | `test_retune_settle_agrees_with_bench` and 4 more | yes |
| 185 | kerfrac/retune.py | retune_settle: agreement bound doubled | `test_retune_settle_bound_is_one_reference_period` | yes |
| 186 | kerfrac/spur.py | tone_amplitude: halved | `test_double_ripple_is_six_db_up` and 2 more | yes |
| 187 | kerfrac/spur.py | fm_spur_dbc: peak for the sideband | `test_double_ripple_is_six_db_up` and 4 more | yes |
| 188 | kerfrac/spur.py | fm_spur_dbc: wide FM accepted | `test_wideband_fm_fails` | yes |
| 189 | kerfrac/spur.py | vctrl_spur_dbc: modulation doubled | `test_double_ripple_is_six_db_up` and 2 more | yes |
| 190 | kerfrac/spur.py | edge_spur_dbc: halved | `test_edge_phase_known_level` | yes |
| 191 | kerfrac/spur.py | edge_spur_dbc: one modulation period accepted | `test_short_edge_record_fails` | yes |
| 192 | kerfrac/wires.py | margin: sign swapped | `test_margin_of_each_kind` | yes |
| 193 | kerfrac/wires.py | figures: figure printed twice accepted | `test_figure_printed_twice_fails` | yes |
| 194 | kerfrac/wires.py | recovery: printed twice accepted | `test_recovery_printed_twice_fails` | yes |
| 195 | kerfrac/wires.py | bench_error: first error line, not last | `test_bench_error_of_several_is_the_last` | yes |
| 196 | kerfrac/wires.py | figures: missing figure accepted | `test_empty_log_fails` and 1 more | yes |
| 197 | model/budget.py | zero_hz: doubled | `test_oscillator_transfer_peaks_by_the_margin_at_crossover` and 1 more | yes |
| 198 | model/budget.py | phase_deg: pole sign swapped | `test_design_loop_near_plan` | yes |
| 199 | model/budget.py | closed: feedback sign swapped | `test_design_loop_near_plan` and 2 more | yes |
| 200 | model/budget.py | phase_margin_deg: sign swapped | `test_delay_costs_margin` and 2 more | yes |
| 201 | model/budget.py | loop_delay: whole period | `test_loop_delay_is_half_a_reference_period_plus_latency` | no |
| 202 | model/budget.py | integrated_jitter: one sideband | `test_jitter_of_flat_noise` | yes |
| 203 | model/budget.py | operating_point: slope halved | `test_operating_point_of_a_known_curve` | no |
| 204 | model/budget.py | settle_time: last unsettled window taken | `test_settle_time_of_a_known_trace` | yes |
| 205 | model/budget.py | phase_noise_dbc: resistor noise doubled | `test_resistor_noise_far_above_the_loop` | yes |
| 206 | model/budget.py | oscillator_transfer: feedback sign swapped | `test_oscillator_transfer_peaks_by_the_margin_at_crossover` | no |
| 207 | model/fit.py | ratio: fraction doubled | `test_ratio_and_window_known_answers` | no |
| 208 | model/fit.py | range_table: row order reversed | `test_range_table_columns_run_from_n8` | yes |
| 209 | model/fit.py | range_setting: off by one | `test_range_table_columns_run_from_n8` | yes |
| 210 | model/fit.py | window: top 0.1 V from the supply | `test_ratio_and_window_known_answers` | no |
| 211 | model/fit.py | pick_band: absolute value dropped | `test_band_walk_fits_exactly_the_picked_bands` and 1 more | yes |
| 212 | model/fit.py | pick_band: band bottom refused | `test_pick_band_takes_a_target_on_either_edge_of_the_window` | no |
| 213 | model/fit.py | vctrl_for: root farther from the middle | `test_vctrl_for_takes_the_root_nearer_the_middle` | no |
| 214 | model/fit.py | converter_fit: against the whole period | `test_converter_fit_recovers_gain_and_bow` and 1 more | yes |
| 215 | model/fit.py | converter_fit: bow doubled | `test_converter_fit_recovers_gain_and_bow` | yes |
| 216 | model/fit.py | converter_table: INL from code 1 | `test_converter_table_recovers_inl` | yes |
| 217 | model/fit.py | filter_values: corner spread not applied | `test_filter_values_take_the_spread` | yes |
| 218 | kerfrac/pump.py | currents_from_charges: down current sign swapped | `test_currents_from_charges[1.75e-05-1.75e-05]` and 2 more | not in that campaign |
| 219 | kerfrac/pump.py | currents_from_charges: short pulse not taken off | `test_currents_from_charges[1.75e-05-1.75e-05]` and 2 more | not in that campaign |
| 220 | kerfrac/pump.py | currents_from_charges: net current sign swapped | `test_currents_from_charges[2.9e-06-3e-06]` and 1 more | not in that campaign |
| 221 | kerfrac/pump.py | mismatch_pct: halved | `test_mismatch_sign_and_scale` | not in that campaign |
| 222 | kerfrac/pump.py | mismatch_pct: sign swapped | `test_mismatch_sign_and_scale` | not in that campaign |
| 223 | kerfrac/pump.py | unit_current: off by one | `test_unit_current_counts_code_plus_one` | not in that campaign |
| 224 | kerfrac/pump.py | static_offset: absolute value dropped in the shares | `test_static_offset_adds_magnitudes[-1]` and 1 more | not in that campaign |
| 225 | kerfrac/pump.py | static_offset: arbiter sign kept | `test_static_offset_adds_magnitudes[-1]` and 1 more | not in that campaign |
| 226 | kerfrac/pump.py | static_offset: first share, not the largest | `test_static_offset_takes_the_largest_share_either_sign` | not in that campaign |
| 227 | kerfrac/pump.py | arbiter_threshold: outer decisions taken | `test_arbiter_threshold_from_unsorted_decisions` | not in that campaign |
| 228 | kerfrac/pump.py | arbiter_threshold: whole gap for half | `test_arbiter_threshold_from_unsorted_decisions` | not in that campaign |
| 229 | kerfrac/pump.py | arbiter_threshold: two flips accepted | `test_arbiter_threshold_refuses_no_flip_or_two_flips` | not in that campaign |
| 230 | kerfrac/pump.py | logic_level: undecided high accepted | `test_lock_window_refuses_undecided_or_short_input` | not in that campaign |
| 231 | kerfrac/pump.py | lock_window_errors: first cycle counted | `test_lock_window_counts_each_kind_and_skips_the_first_cycle` and 1 more | not in that campaign |
| 232 | kerfrac/pump.py | lock_window_errors: early and late swapped | `test_lock_window_keeps_early_and_late_apart` | not in that campaign |
| 233 | kerfrac/pump.py | lock_window_errors: low with FB on time accepted | `test_lock_window_counts_each_kind_and_skips_the_first_cycle` | not in that campaign |
| 234 | kerfrac/pump.py | reset_pulse: later fall taken | `test_reset_pulse_is_the_overlap` and 1 more | not in that campaign |
| 235 | kerfrac/pump.py | reset_pulse: earlier rise taken | `test_reset_pulse_is_the_overlap` and 1 more | not in that campaign |
| 236 | kerfrac/pump.py | reset_pulse: no overlap accepted | `test_reset_pulse_refuses_pulses_that_only_touch` | not in that campaign |
| 237 | kerfrac/pump.py | late_charge_pct: halved | `test_late_charge_share` | not in that campaign |
| 238 | kerfrac/pump.py | net_pump_time: sign swapped | `test_net_pump_time_sign` | not in that campaign |
| 239 | kerfrac/duty.py | output_duty: threshold at 0.4 vdd | `test_output_duty_at_half_supply` and 1 more | not in that campaign |
| 240 | kerfrac/duty.py | output_frequency: threshold at 0.4 vdd | `test_output_frequency_reads_half_the_supply` | not in that campaign |
| 241 | kerfrac/duty.py | output_duty: start ignored | `test_output_duty_starts_after_start` | not in that campaign |
| 242 | kerfrac/duty.py | supply: zero accepted | `test_output_frequency_refuses_a_supply_of_zero` | not in that campaign |
| 243 | kerfrac/duty.py | near_target: absolute value dropped | `test_output_frequency_and_target` | not in that campaign |
| 244 | kerfrac/ring.py | picked_band: band that misses the target accepted | `test_picked_band_needs_sixteen_bands_and_a_band_that_reaches` | not in that campaign |
| 245 | kerfrac/ring.py | stage_frequency: one kind of crossing accepted | `test_stage_frequency_needs_two_kinds_seen_twice` | not in that campaign |
| 246 | kerfrac/ring.py | settled: spread doubled | `test_settled_takes_the_mean_within_the_spread` | not in that campaign |
| 247 | kerfrac/ring.py | settled: largest for the mean | `test_settled_needs_agreement` and 1 more | not in that campaign |
| 248 | kerfrac/ring.py | spans: share of the top | `test_spans` | not in that campaign |
| 249 | kerfrac/ring.py | change_ppm: inverted | `test_change_ppm_sign_and_scale` | not in that campaign |
| 250 | kerfrac/start.py | runs_at: one side of the swing enough | `test_runs_at_needs_both_sides_of_the_swing` | not in that campaign |
| 251 | kerfrac/start.py | runs_at: slow ring accepted | `test_runs_at_the_expected_frequency` | not in that campaign |
| 252 | kerfrac/start.py | off_checks: OUTN peak for its least | `test_off_checks_catch_each_level[outn-0.62]` | not in that campaign |
| 253 | kerfrac/start.py | off_checks: absolute value dropped | `test_off_checks_catch_currents_of_either_sign` | not in that campaign |
| 254 | kerfrac/start.py | least_stage_cycles: best stage | `test_least_stage_cycles_takes_the_worst_stage` | not in that campaign |
| 255 | kerfrac/start.py | least_stage_cycles: fewer of the two edges | `test_least_stage_cycles_takes_the_better_edge_of_a_stage` | not in that campaign |
| 256 | kerfrac/divider_figures.py | reachable_moduli: top modulus left out | `test_low_sequence_covers_the_moduli_of_its_multiples` and 1 more | not in that campaign |
| 257 | kerfrac/divider_figures.py | programmed_cycles: last start refused | `test_programmed_cycles_found_at_the_very_end` | not in that campaign |
| 258 | kerfrac/divider_figures.py | programmed_cycles: earliest ignored | `test_programmed_cycles_off_by_one_and_missing_fail` | not in that campaign |
| 259 | kerfrac/divider_figures.py | count_errors: modulus read a cycle early | `test_count_errors_known_answer` and 2 more | not in that campaign |
| 260 | kerfrac/divider_figures.py | count_errors: fractional count accepted | `test_count_errors_refuses_garbled_input[counts2-moduli2]` | not in that campaign |
| 261 | kerfrac/dtc_figures.py | inl_errors: off by one | `test_inl_known_answer_per_code` and 2 more | not in that campaign |
| 262 | kerfrac/dtc_figures.py | inl_errors: sign swapped | `test_inl_known_answer_per_code` and 1 more | not in that campaign |
| 263 | kerfrac/loop_figures.py | pump_charges: doubled | `test_pump_charges_belong_to_their_own_edge` and 2 more | not in that campaign |
| 264 | kerfrac/loop_figures.py | pump_charges: running total for each cycle | `test_pump_charges_belong_to_their_own_edge` and 2 more | not in that campaign |
| 265 | kerfrac/loop_figures.py | pump_charges: windows before the REF edges | `test_pump_charges_belong_to_their_own_edge` and 2 more | not in that campaign |
| 266 | kerfrac/loop_figures.py | cycle_moduli: modulus read a cycle early | `test_cycle_moduli_bit_order_and_weights` and 2 more | not in that campaign |
| 267 | kerfrac/loop_figures.py | cycle_moduli: modulus read at the cycle's start | `test_cycle_moduli_bit_order_and_weights` and 3 more | not in that campaign |
| 268 | kerfrac/loop_figures.py | cycle_moduli: MOD bus reversed | `test_cycle_moduli_bit_order_and_weights` and 2 more | not in that campaign |
| 269 | kerfrac/loop_figures.py | sign_errors: one-signed errors accepted | `test_sign_errors_refuse_errors_of_one_sign` | not in that campaign |
| 270 | kerfrac/loop_figures.py | cycle_change_rms: first cycle skipped | `test_cycle_change_rms_known_answer` and 1 more | not in that campaign |
| 271 | kerfrac/loop_figures.py | cycle_change_rms: pair after the step left out | `test_cycle_change_rms_known_answer` and 1 more | not in that campaign |
| 272 | kerfrac/loop_figures.py | cycle_change_rms: pair across the step kept | `test_cycle_change_rms_known_answer` and 1 more | not in that campaign |
| 273 | kerfrac/phase_spectrum.py | locked_record: first edge after start skipped | `test_locked_record_refuses_short_unlocked_or_garbled_records` and 1 more | not in that campaign |
| 274 | kerfrac/phase_spectrum.py | locked_record: one edge short accepted | `test_locked_record_refuses_short_unlocked_or_garbled_records` | not in that campaign |
| 275 | kerfrac/phase_spectrum.py | locked_record: absolute value dropped | `test_locked_record_refuses_short_unlocked_or_garbled_records` | not in that campaign |
| 276 | kerfrac/flow_reports.py | missed_before_routing: setup guard sign swapped | `test_early_stop_prints_only_failing_figures[-120--50]` and 11 more | not in that campaign |
| 277 | kerfrac/flow_reports.py | missed_before_routing: hold guard dropped | `test_early_stop_prints_only_failing_figures[-49--300]` and 10 more | not in that campaign |
| 278 | kerfrac/flow_reports.py | missed_before_routing: hold slack for setup | `test_early_setup_and_hold_miss_from_different_corners` and 12 more | not in that campaign |
| 279 | model/budget.py | step_settings: first setting below the middle | `test_step_settings_are_a_step_apart_about_the_middle` | not in that campaign |
| 280 | model/budget.py | step_settings: fraction in 4096ths | `test_step_settings_are_a_step_apart_about_the_middle` | not in that campaign |
| 281 | model/budget.py | step_settings: margin dropped | `test_step_settings_refuse_a_narrow_or_garbled_band` | not in that campaign |
| 282 | model/budget.py | step_response: absolute value dropped | `test_step_response_of_a_known_trace` and 1 more | not in that campaign |
| 283 | model/budget.py | step_response: first cycle only | `test_step_response_takes_the_largest_of_three_cycles_after_the_step` | not in that campaign |
| 284 | model/budget.py | step_response: one cycle short at the end | `test_step_response_takes_the_largest_of_three_cycles_after_the_step` | not in that campaign |
| 285 | model/budget.py | counted_frequency: one cycle short | `test_counted_frequency_leaves_out_a_cycle_ending_at_the_time` and 1 more | not in that campaign |
| 286 | model/budget.py | counted_frequency: cycle ending at the step counted | `test_counted_frequency_leaves_out_a_cycle_ending_at_the_time` | not in that campaign |
| 287 | model/budget.py | bandwidth_hz: last grid point below -3 dB | `test_design_loop_near_plan` and 3 more | not in that campaign |
| 288 | model/budget.py | crossover_hz: crossover at |G| = 2 | `test_design_loop_near_plan` and 3 more | not in that campaign |
| 289 | model/budget.py | sweep: target halved | `test_sweep_takes_every_band_that_holds_the_target` | not in that campaign |
| 290 | model/fit.py | gain_word: halved | `test_gain_word_of_the_span` | not in that campaign |
| 291 | model/fit.py | gain_word: span multiplied | `test_gain_word_of_the_span` | not in that campaign |
| 292 | model/fit.py | gain_word: zero span accepted | `test_gain_word_of_the_span` | not in that campaign |
| 293 | model/phase_noise.py | kick_starts: phase step off by one | `test_kick_starts_step_through_the_cycle` | not in that campaign |
| 294 | model/phase_noise.py | kick_sensitivity: late edge positive | `test_constant_late_shift_is_negative_sensitivity` and 2 more | not in that campaign |
| 295 | model/phase_noise.py | kick_sensitivity: halved | `test_constant_late_shift_is_negative_sensitivity` and 2 more | not in that campaign |
| 296 | model/phase_noise.py | kick_sensitivity: phase of the kick's start | `test_kicks_given_out_of_phase_order_come_back_sorted` and 1 more | not in that campaign |
| 297 | model/phase_noise.py | kick_sensitivity: left unsorted | `test_kicks_given_out_of_phase_order_come_back_sorted` | not in that campaign |
| 298 | model/phase_noise.py | kick_sensitivity: two clean edges accepted | `test_kick_sensitivity_refuses_short_or_garbled_edges` | not in that campaign |
| 299 | model/phase_noise.py | bias_points: last point on the window's end | `test_bias_points_sample_the_window` | not in that campaign |
| 300 | model/phase_noise.py | bias_points: window check removed | `test_bias_points_sample_the_window` | not in that campaign |
| 301 | model/phase_noise.py | white_and_flicker: white and flicker swapped | `test_flicker_through_a_sensitivity_without_mean_vanishes` and 2 more | not in that campaign |
| 302 | model/phase_noise.py | oscillator_phase_noise: both sidebands | `test_white_noise_with_constant_sensitivity` | not in that campaign |
| 303 | model/phase_noise.py | oscillator_phase_noise: one node only | `test_white_noise_with_constant_sensitivity` | not in that campaign |
| 304 | model/phase_noise.py | oscillator_phase_noise: absolute value in the flicker mean | `test_flicker_through_a_sensitivity_without_mean_vanishes` | not in that campaign |
| 305 | model/phase_noise.py | on_grid: linear interpolation | `test_noise_between_decades_is_log_interpolated` and 1 more | not in that campaign |
| 306 | model/phase_noise.py | level_at: frequency outside the spectrum accepted | `test_level_at_reads_between_grid_points` | not in that campaign |
| 307 | model/phase_noise.py | positive: zero accepted | `test_zero_period_or_charge_fails` | not in that campaign |
| 308 | kerfrac/waves.py | read_raw: names not lowered | `test_read_raw_lowers_names_and_refuses_infinity` | not in that campaign |
| 309 | kerfrac/waves.py | read_raw: an infinity let through | `test_read_raw_lowers_names_and_refuses_infinity` | not in that campaign |
| 310 | kerfrac/waves.py | read_raw: big-endian values | `test_read_raw_known_answer` and 2 more | not in that campaign |
| 311 | kerfrac/retune.py | settle_line: printed twice accepted | `test_settle_line_refuses_bad_lines[lines2]` | not in that campaign |
| 312 | kerfrac/retune.py | settle_line: target and settling time swapped | `test_retune_settle_agrees_with_bench` and 2 more | not in that campaign |
| 313 | model/budget.py | band_frequency: square dropped | `test_operating_point_of_a_known_curve` | not in that campaign |
| 314 | model/budget.py | pump_transfer: division ratio dropped | `test_pump_noise_doubles_with_its_duty` | not in that campaign |
| 315 | model/budget.py | resistor_transfer: C1 share dropped | `test_resistor_noise_divides_between_the_capacitors` | not in that campaign |
| 316 | model/fit.py | all_bands: scaled the wrong way | `test_all_bands_fills_every_band_in_order` and 1 more | not in that campaign |
| 317 | model/fit.py | all_bands: farthest fitted band | `test_all_bands_keeps_each_fitted_band_and_scales_from_the_nearest` | not in that campaign |

# Planted changes in the figure code

The figure code under kerfrac/ and model/, and the accumulator bench's own figure code, is checked by planting one-line changes of the kinds that let a figure pass without the run having done what its row says (Design review, Review of the first loop, L-7, and Review of the third landing, T-6), and by confirming that a test fails for each one. The changes are a swapped sign or edge, a factor of 2, an off-by-one, a dropped absolute value, a flipped comparison and a removed check. tests/planted/plant.py applies them one at a time to a copy of the project in a work folder outside the checkout, and never to the product. The first line of each changed copy says that it holds a deliberate test bug.

## Running the campaign

```
make planted
```

The target copies the checkout as it stands into a temporary folder and writes the result table to build/planted.md. It then runs each file's tests on the unchanged copy, and for each change applies it, runs that file's tests (tests/test_NAME.py, or the list in the script) and counts the tests that fail beyond those of the unchanged copy. The files are read when the campaign runs, so a change whose text is no longer found is reported as not applied, and it is never counted as caught. The script also names any module of kerfrac/ or model/ that no change covers. It exits with 1 unless every change was applied and caught. The whole campaign took about 8 minutes on this machine, so CI does not run it. Add a change to its list whenever you add a figure or a check to the figure code. With `--head-tests` (running plant.py directly) the tests as committed are used instead.

## Results

The campaign has 217 changes and covers every figure module. In run /work/runs/tests/planted_final (`make planted` at commit 1b9cfbe) 202 were caught, and none failed to apply. The tests of commit b2ce7cd caught 187 of the first 215 (run /work/runs/tests/planted_before). The new known-answer tests catch the first or last cycle left out of the cycle-to-cycle change (cancel), the first value left out of the RMS about the mean, a record one cycle short in the model agreement, more failures reported than printed and another case's end line in the logic bench's output, reset checks out of order, a doubled reference edge and a stopped oscillator in the output phase, a band listed twice in the range table, a wider agreement bound in the settling time, wideband FM in the spur level, and a repeat line printed twice or the first error line taken in the wire-load figures.

These 15 changes are not caught. Their files have tests that are kept with the files themselves:

| File | Changes not caught |
|---|---|
| kerfrac/duty.py | one more cycle skipped at the start, a cycle without a falling edge accepted, one cycle fewer than the least accepted |
| kerfrac/loop_figures.py | an FB edge exactly on a cycle boundary counted in the earlier cycle |
| kerfrac/start.py | a ring that stopped up to two periods before the end still counted |
| kerfrac/divider_figures.py | mod_arrival taking the latest MOD change in a DIVOUT cycle instead of the earliest |
| kerfrac/dtc_figures.py | the absolute value dropped in the INL, the last output edge after an input taken instead of the first |
| model/budget.py | a whole reference period of sampling delay, the band's slope halved in the operating point, the feedback sign swapped in the oscillator's transfer |
| model/fit.py | the fraction doubled in the ratio, the window's top at vdd − 0.1 V, the band bottom refused in pick_band, the root farther from the window's middle taken in vctrl_for |

The table names the first test that failed for each change and how many more did. The last column says whether the tests of commit b2ce7cd caught the change, or that it was not yet in that campaign.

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
| 64 | kerfrac/measure.py | rms_cycle_change: first cycle skipped | `test_rms_cycle_change_counts_the_first_and_last_cycle[values0]` and 2 more | no |
| 65 | kerfrac/measure.py | rms_cycle_change: last cycle skipped | `test_rms_cycle_change_counts_the_first_and_last_cycle[values0]` and 2 more | no |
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
| 93 | kerfrac/ring.py | band_search: count of a function unchecked | `test_band_search_refuses_bad_counts` | not planted |
| 94 | kerfrac/ring.py | band_search: count of an unvisited band unchecked | `test_band_search_refuses_bad_counts` | not planted |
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
| 106 | kerfrac/agreement.py | model_error_pct: one cycle short accepted | `test_record_one_cycle_short_of_least_fails` | no |
| 107 | kerfrac/duty.py | duty_cycle: low time for high | `test_known_duty[0.25]` and 3 more | yes |
| 108 | kerfrac/duty.py | duty_cycle: cycles start on falling edges | `test_known_duty[0.25]` and 4 more | yes |
| 109 | kerfrac/duty.py | duty_cycle: one more cycle skipped | not caught | no |
| 110 | kerfrac/duty.py | duty_cycle: cycle without a fall accepted | not caught | no |
| 111 | kerfrac/duty.py | duty_cycle: halved | `test_known_duty[0.25]` and 4 more | yes |
| 112 | kerfrac/duty.py | duty_cycle: one cycle short accepted | not caught | no |
| 113 | kerfrac/loop_figures.py | edges_per_cycle: first cycle dropped | `test_edge_just_inside_half_period_counts_in_its_own_cycle` and 3 more | yes |
| 114 | kerfrac/loop_figures.py | edges_per_cycle: boundary edge in the wrong cycle | not caught | no |
| 115 | kerfrac/loop_figures.py | missing_or_extra: missing edges not counted | `test_missing_and_doubled_edges_are_counted` and 1 more | yes |
| 116 | kerfrac/loop_figures.py | count_errors: counts paired with the previous modulus | `test_count_errors_known_answer` | yes |
| 117 | kerfrac/loop_figures.py | sign_errors: zero charge accepted | `test_sign_errors_known_answer` | yes |
| 118 | kerfrac/loop_figures.py | sign_errors: sign swapped | `test_sign_errors_known_answer` | yes |
| 119 | kerfrac/loop_figures.py | relative_error: sign swapped | `test_relative_error_known_answer_and_sign` | yes |
| 120 | kerfrac/pump.py | pump_current: halved | `test_crossover_of_the_chosen_code` and 3 more | yes |
| 121 | kerfrac/pump.py | pump_code: off by one | `test_crossover_of_the_chosen_code` and 3 more | yes |
| 122 | kerfrac/pump.py | pump_code: code 16 allowed | `test_codes_clip` | yes |
| 123 | kerfrac/pump.py | crossover: off by one | `test_crossover_of_the_chosen_code` | yes |
| 124 | kerfrac/pump.py | positive: zero accepted | `test_bad_gain_fails[0]` and 3 more | yes |
| 125 | kerfrac/pump.py | pump_current: division ratio dropped | `test_crossover_of_the_chosen_code` and 4 more | yes |
| 126 | kerfrac/start.py | band_cycles: absolute value dropped | `test_frequency_just_inside_and_outside_the_tolerance` and 1 more | yes |
| 127 | kerfrac/start.py | band_cycles: first cycle never counted | `test_falling_edges` and 3 more | yes |
| 128 | kerfrac/start.py | band_cycles: one side of the swing enough | `test_swing_that_shrinks_stops_the_count` | yes |
| 129 | kerfrac/start.py | band_cycles: stopped ring counted | not caught | no |
| 130 | kerfrac/start.py | band_cycles: edge argument ignored | `test_bad_input_fails` | yes |
| 131 | kerfrac/divider_figures.py | read_table: half-length run accepted | `test_table_short_of_its_stop_time_fails` | yes |
| 132 | kerfrac/divider_figures.py | read_table: last row always dropped | `test_table_drops_a_repeated_last_time_only` and 1 more | yes |
| 133 | kerfrac/divider_figures.py | ring_shape: rise and fall swapped | `test_ring_shape_known_answer` | yes |
| 134 | kerfrac/divider_figures.py | flop_timing: clock to Q bound doubled | `test_flop_timing_known_answer` | yes |
| 135 | kerfrac/divider_figures.py | flop_timing: setup sign swapped | `test_flop_timing_known_answer` | yes |
| 136 | kerfrac/divider_figures.py | division_cycles: modulus read at the cycle's start | `test_counts_match_programmed_moduli` and 1 more | yes |
| 137 | kerfrac/divider_figures.py | division_cycles: MOD bus reversed | `test_counts_match_programmed_moduli` and 2 more | yes |
| 138 | kerfrac/divider_figures.py | check_sequence: off by one | `test_sequence_check` | yes |
| 139 | kerfrac/divider_figures.py | mod_arrival: latest change taken | not caught | no |
| 140 | kerfrac/divider_figures.py | retime_slack: hold time added | `test_retime_slack_takes_the_worst[order0]` and 2 more | yes |
| 141 | kerfrac/divider_figures.py | retime_slack: setup time added | `test_retime_slack_takes_the_worst[order0]` and 2 more | yes |
| 142 | kerfrac/dtc_figures.py | inl_lsb: absolute value dropped | not caught | no |
| 143 | kerfrac/dtc_figures.py | inl_lsb: off by one | `test_inl_known_bow` | yes |
| 144 | kerfrac/dtc_figures.py | gain_error_pct: against the whole period | `test_gain_error_sign_and_scale` | yes |
| 145 | kerfrac/dtc_figures.py | gain_error_pct: sign swapped | `test_gain_error_sign_and_scale` | yes |
| 146 | kerfrac/dtc_figures.py | step_errors: limit doubled | `test_step_errors_counts_each_kind` | yes |
| 147 | kerfrac/dtc_figures.py | pulse_edges: last edge taken | not caught | no |
| 148 | kerfrac/dtc_figures.py | clean: doubled pulse accepted | `test_missing_and_doubled_pulses_show` and 1 more | yes |
| 149 | kerfrac/dtc_figures.py | least_width: late unit from the early input | `test_least_width_known_answer_in_both_orders` | yes |
| 150 | kerfrac/dtc_figures.py | least_width: least for largest | `test_least_width_known_answer_in_both_orders` | yes |
| 151 | kerfrac/dtc_figures.py | repeat_error_lsb: absolute value dropped | `test_repeat_error_known_answer_in_both_orders` | yes |
| 152 | kerfrac/flow_reports.py | route_violations: first count, not last | `test_clean_route_has_an_empty_report` and 1 more | yes |
| 153 | kerfrac/flow_reports.py | route_violations: short DRC report accepted | `test_route_count_must_match_report` | yes |
| 154 | kerfrac/flow_reports.py | corner_slacks: setup and hold swapped | `test_known_report_in_ns` and 5 more | yes |
| 155 | kerfrac/flow_reports.py | corner_slacks: ps read as ns | `test_known_report_in_ns` and 4 more | yes |
| 156 | kerfrac/flow_reports.py | worst_slacks: best setup slack | `test_known_report_worst` and 3 more | yes |
| 157 | kerfrac/flow_reports.py | corner_power_mw: leakage column for the total | `test_power_of_each_corner` | yes |
| 158 | kerfrac/flow_reports.py | derates: early and late swapped | `test_derates` | yes |
| 159 | kerfrac/logic_figures.py | case_result: more failures reported than printed accepted | `test_case_result_refuses_more_failures_than_printed` | no |
| 160 | kerfrac/logic_figures.py | case_result: pass and fail swapped | `test_case_result_counts_failures_and_flag` and 1 more | yes |
| 161 | kerfrac/logic_figures.py | case_result: another case's end line accepted | `test_case_result_refuses_end_line_of_another_case` | no |
| 162 | kerfrac/logic_figures.py | unknown_outputs: only the last check counted | `test_unknown_outputs_takes_union_of_bits` | yes |
| 163 | kerfrac/logic_figures.py | unknown_outputs: early end accepted | `test_unknown_outputs_refuses_early_end` | yes |
| 164 | kerfrac/logic_figures.py | unknown_outputs: order unchecked | `test_unknown_outputs_refuses_checks_out_of_order` | no |
| 165 | kerfrac/logic_figures.py | unknown_outputs: short mask accepted | `test_unknown_outputs_refuses_short_mask` | yes |
| 166 | kerfrac/phase_spectrum.py | spectrum_dbc: amplitude halved | `test_phase_from_oscillator_cycles` and 5 more | yes |
| 167 | kerfrac/phase_spectrum.py | spectrum_dbc: peak phase for the sideband | `test_phase_from_oscillator_cycles` and 5 more | yes |
| 168 | kerfrac/phase_spectrum.py | worst_spur: comparison flipped | `test_phase_from_oscillator_cycles` and 5 more | yes |
| 169 | kerfrac/phase_spectrum.py | output_phase: short spacing accepted | `test_doubled_edge_fails` | no |
| 170 | kerfrac/phase_spectrum.py | output_phase: halved | `test_phase_from_oscillator_cycles` | yes |
| 171 | kerfrac/phase_spectrum.py | output_phase: stopped oscillator accepted | `test_stopped_oscillator_fails` | no |
| 172 | kerfrac/range_table.py | read: row order reversed | `test_known_entries` and 1 more | yes |
| 173 | kerfrac/range_table.py | range_bits: N = 8 clipped to 9 | `test_known_entries` and 1 more | yes |
| 174 | kerfrac/range_table.py | range_bits: band 16 accepted | `test_rejects_bad_arguments` | yes |
| 175 | kerfrac/range_table.py | read: short row accepted | `test_garbled_tables_fail` | yes |
| 176 | kerfrac/range_table.py | read: repeated band accepted | `test_band_listed_twice_fails` | no |
| 177 | kerfrac/retune.py | half_span: doubled | `test_half_span_known_answer` and 2 more | yes |
| 178 | kerfrac/retune.py | drift: absolute value dropped | `test_drift_is_share_of_lower_frequency[3300000000.0-3000000000.0]` | yes |
| 179 | kerfrac/retune.py | drift: share of the higher frequency | `test_drift_is_share_of_lower_frequency[3000000000.0-3300000000.0]` and 1 more | yes |
| 180 | kerfrac/retune.py | half_span_code: rounded up | `test_half_span_code_of_the_design` | yes |
| 181 | kerfrac/retune.py | least_half_span: largest for least | `test_least_half_span_finds_narrowest_band[narrow0]` and 1 more | yes |
| 182 | kerfrac/retune.py | band_table: corner with 15 bands accepted | `test_band_table_refuses_bad_tables[text3]` | yes |
| 183 | kerfrac/retune.py | read_trace: wrong column | `test_read_trace_refuses_bad_traces[4.000000000000e-09 0.35 0.0 3e9 1.200000000000e+01 11\n8.000000000000e-09 0.35 0.0 3e9 nan 11\n]` and 5 more | yes |
| 184 | kerfrac/retune.py | settle_time: last unsettled window taken | `test_retune_settle_agrees_with_bench` and 4 more | yes |
| 185 | kerfrac/retune.py | retune_settle: agreement bound doubled | `test_retune_settle_bound_is_one_reference_period` | no |
| 186 | kerfrac/spur.py | tone_amplitude: halved | `test_double_ripple_is_six_db_up` and 2 more | yes |
| 187 | kerfrac/spur.py | fm_spur_dbc: peak for the sideband | `test_double_ripple_is_six_db_up` and 4 more | yes |
| 188 | kerfrac/spur.py | fm_spur_dbc: wide FM accepted | `test_wideband_fm_fails` | no |
| 189 | kerfrac/spur.py | vctrl_spur_dbc: modulation doubled | `test_double_ripple_is_six_db_up` and 2 more | yes |
| 190 | kerfrac/spur.py | edge_spur_dbc: halved | `test_edge_phase_known_level` | yes |
| 191 | kerfrac/spur.py | edge_spur_dbc: one modulation period accepted | `test_short_edge_record_fails` | yes |
| 192 | kerfrac/wires.py | margin: sign swapped | `test_margin_of_each_kind` | yes |
| 193 | kerfrac/wires.py | figures: figure printed twice accepted | `test_figure_printed_twice_fails` | yes |
| 194 | kerfrac/wires.py | recovery: printed twice accepted | `test_recovery_printed_twice_fails` | no |
| 195 | kerfrac/wires.py | bench_error: first error line, not last | `test_bench_error_of_several_is_the_last` | no |
| 196 | kerfrac/wires.py | figures: missing figure accepted | `test_empty_log_fails` and 1 more | yes |
| 197 | model/budget.py | zero_hz: doubled | `test_second_order_crossover_and_margin` | yes |
| 198 | model/budget.py | phase_deg: pole sign swapped | `test_design_loop_near_plan` | yes |
| 199 | model/budget.py | closed: feedback sign swapped | `test_design_loop_near_plan` and 2 more | yes |
| 200 | model/budget.py | phase_margin_deg: sign swapped | `test_delay_costs_margin` and 2 more | yes |
| 201 | model/budget.py | loop_delay: whole period | not caught | no |
| 202 | model/budget.py | integrated_jitter: one sideband | `test_jitter_of_flat_noise` | yes |
| 203 | model/budget.py | operating_point: slope halved | not caught | no |
| 204 | model/budget.py | settle_time: last unsettled window taken | `test_settle_time_of_a_known_trace` | yes |
| 205 | model/budget.py | phase_noise_dbc: resistor noise doubled | `test_resistor_noise_far_above_the_loop` | yes |
| 206 | model/budget.py | oscillator_transfer: feedback sign swapped | not caught | no |
| 207 | model/fit.py | ratio: fraction doubled | not caught | no |
| 208 | model/fit.py | range_table: row order reversed | `test_range_table_columns_run_from_n8` | yes |
| 209 | model/fit.py | range_setting: off by one | `test_range_table_columns_run_from_n8` | yes |
| 210 | model/fit.py | window: top 0.1 V from the supply | not caught | no |
| 211 | model/fit.py | pick_band: absolute value dropped | `test_band_walk_fits_exactly_the_picked_bands` and 1 more | yes |
| 212 | model/fit.py | pick_band: band bottom refused | not caught | no |
| 213 | model/fit.py | vctrl_for: root farther from the middle | not caught | no |
| 214 | model/fit.py | converter_fit: against the whole period | `test_converter_fit_recovers_gain_and_bow` and 1 more | yes |
| 215 | model/fit.py | converter_fit: bow doubled | `test_converter_fit_recovers_gain_and_bow` | yes |
| 216 | model/fit.py | converter_table: INL from code 1 | `test_converter_table_recovers_inl` | yes |
| 217 | model/fit.py | filter_values: corner spread not applied | `test_filter_values_take_the_spread` | yes |

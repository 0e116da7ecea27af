# Planted changes in the figure code

The shared figure code (kerfrac.measure, kerfrac.waves, kerfrac.bench, kerfrac.xspice) and the accumulator bench's figure code are checked by planting one-line changes of the kinds that let a figure pass without the run having done what its row says (Design review, Review of the first loop, L-7), and by confirming that a test fails for each one. The changes are applied by tests/planted/plant.py to copies of the code in a work folder outside the checkout, one change to each copy, and never to the product.

## Running the campaign

Run the script with a work folder outside the checkout:

```
python3 tests/planted/plant.py --work build/planted --table final.md
```

It first runs the tests on an unchanged copy, then copies the code again for each change, applies the change, runs the tests with PYTHONPATH set to the copy and lists the tests that fail beyond those of the unchanged copy. Each change takes about 5 s. The script is not collected by pytest, because its name does not start with test_. Add a change to its list whenever you add a check to the figure code.

With `--head-tests` the same changes are run against the tests as committed before this campaign. There, one test of the unchanged copy already fails (the truncated-file test expects the old message), and it is left out of the count.

## Results

All 63 changes are caught by the present tests. With the tests as committed before, 21 of the 63 were caught, and no test at all covered kerfrac.bench, kerfrac.xspice or the accumulator bench's figure code.

The table names the first test that failed for each change and how many more did. The last column says whether the tests as committed before caught the change.

| # | File | Planted change | Caught by | Caught before |
|---|---|---|---|---|
| 1 | kerfrac/measure.py | crossings: rising sample on the level missed | `test_crossings_sample_on_level_counts_once` | no |
| 2 | kerfrac/measure.py | crossings: rise and fall swapped | `test_bad_input_raises[<lambda>4]` and 6 more | yes |
| 3 | kerfrac/measure.py | crossings: interpolation from the wrong sample | `test_crossings_level_sets_the_time` and 4 more | yes |
| 4 | kerfrac/measure.py | periods: sign flipped | `test_frequency_of_3ghz_square_wave` and 1 more | yes |
| 5 | kerfrac/measure.py | frequency: edges counted, not intervals | `test_frequency_counts_intervals_not_edges` and 1 more | yes |
| 6 | kerfrac/measure.py | frequency: halved | `test_frequency_counts_intervals_not_edges` and 1 more | yes |
| 7 | kerfrac/measure.py | phase_errors: sign flipped | `test_phase_error_fb_early_is_negative` and 7 more | yes |
| 8 | kerfrac/measure.py | phase_errors: farther FB edge picked | `test_phase_error_fb_early_is_negative` and 9 more | yes |
| 9 | kerfrac/measure.py | phase_errors: pairing window doubled | `test_phase_error_raises_on_missing_fb_edge` and 1 more | yes |
| 10 | kerfrac/measure.py | phase_errors: missing FB edge check removed | `test_phase_error_raises_on_missing_fb_edge` and 1 more | yes |
| 11 | kerfrac/measure.py | phase_errors: doubled REF edge check removed | `test_phase_error_refuses_doubled_ref_edge` | no |
| 12 | kerfrac/measure.py | rms_about_mean: square root dropped | `test_rms_about_mean` | no |
| 13 | kerfrac/measure.py | rms_cycle_change: divided by root 2 | `test_rms_cycle_change` | yes |
| 14 | kerfrac/measure.py | count_between: boundary edge in the wrong interval | `test_count_between_edge_on_boundary_counts_in_later_interval` and 1 more | yes |
| 15 | kerfrac/measure.py | average_power: sign flipped | `test_average_power_constant_current` and 3 more | yes |
| 16 | kerfrac/measure.py | average_power: divided by the whole waveform | `test_average_power_scales_with_vdd_and_window` and 1 more | yes |
| 17 | kerfrac/measure.py | average_power: window check removed | `test_bad_input_raises[<lambda>14]` | yes |
| 18 | kerfrac/measure.py | worst: min for max | `test_worst_max_any_order[values0]` and 4 more | yes |
| 19 | kerfrac/measure.py | worst: abs key picks the largest value | `test_worst_abs_keeps_sign[values0]` and 1 more | yes |
| 20 | kerfrac/measure.py | series: an infinity let through | `test_bad_input_raises[<lambda>11]` and 6 more | yes |
| 21 | kerfrac/measure.py | series: None and objects let through | `test_bad_input_raises[<lambda>20]` and 6 more | no |
| 22 | kerfrac/waves.py | read: truncation check removed | `test_file_cut_inside_a_number_raises[1]` and 3 more | no |
| 23 | kerfrac/waves.py | read: names not lowered | `test_repeated_vector_names_raise` and 1 more | yes |
| 24 | kerfrac/waves.py | read: repeated time accepted | `test_time_not_increasing_raises[0.0]` | yes |
| 25 | kerfrac/waves.py | read: one row short accepted | `test_too_few_rows_raises` | yes |
| 26 | kerfrac/waves.py | read: an infinity let through | `test_non_finite_value_raises[-inf]` and 1 more | no |
| 27 | kerfrac/waves.py | read: one missing vector accepted | `test_missing_vector_raises` | yes |
| 28 | kerfrac/waves.py | read: repeated names accepted | `test_repeated_vector_names_raise` | no |
| 29 | kerfrac/bench.py | report: an infinity printed | `test_report_refuses_anything_but_a_finite_number[-inf]` and 3 more | no |
| 30 | kerfrac/bench.py | report: figure doubled | `test_bench_prints_its_figures` and 7 more | no |
| 31 | kerfrac/bench.py | check_log: log check disabled | `test_failure_in_log_raises[aborted]` and 15 more | no |
| 32 | kerfrac/bench.py | check_log: killed run passes | `test_exit_code_raises_with_clean_log` | no |
| 33 | kerfrac/bench.py | check_log: failed meas line passes | `test_failure_in_log_raises[control_meas_failed]` and 1 more | no |
| 34 | kerfrac/bench.py | run: old outputs kept | `test_run_deletes_old_output_before_a_failing_run` and 2 more | no |
| 35 | kerfrac/bench.py | run: wrdata files not deleted | `test_run_deletes_wrdata_files_it_was_not_told_about` | no |
| 36 | kerfrac/bench.py | run: unwritten output accepted | `test_run_refuses_a_named_output_it_did_not_write` | no |
| 37 | kerfrac/bench.py | check_log: blank log passes | `test_empty_log_raises[   \n]` and 1 more | no |
| 38 | kerfrac/bench.py | run_main: returned failure code ignored | `test_run_main_fails_on_returned_code[1]` and 1 more | no |
| 39 | kerfrac/bench.py | run_main: failure exits 0 | `test_run_main_ends_with_error_line_and_code_1[error0]` and 3 more | no |
| 40 | kerfrac/bench.py | corners: ff temperature sign | `test_setup_by_hand_writes_corner_header[ff-7nm_FF.pm-0.735--40-0.8]` | no |
| 41 | kerfrac/bench.py | setup: rscale read from the capacitor scale | `test_setup_under_signoff_reads_environment` | no |
| 42 | kerfrac/xspice.py | netlist: input bus reversed | `test_synthesised_buses_keep_bit_order[1-1]` and 1 more | no |
| 43 | kerfrac/xspice.py | netlist: output bus reversed | `test_constant_outputs_are_tied` and 8 more | no |
| 44 | kerfrac/xspice.py | netlist: AND and NAND swapped | `test_each_gate_keeps_its_function[0-0]` and 8 more | no |
| 45 | kerfrac/xspice.py | netlist: set and reset swapped | `test_flops_reset_set_and_clock` and 1 more | no |
| 46 | kerfrac/xspice.py | netlist: reset polarity not inverted | `test_flops_reset_set_and_clock` and 1 more | no |
| 47 | kerfrac/xspice.py | netlist: flop delay from the gate delay | `test_models_carry_the_given_delays` | no |
| 48 | kerfrac/xspice.py | netlist: constants swapped | `test_constant_outputs_are_tied` and 4 more | no |
| 49 | kerfrac/xspice.py | netlist: floating net accepted | `test_bad_design_raises[floating net]` and 1 more | no |
| 50 | kerfrac/xspice.py | netlist: second driver accepted | `test_bad_design_raises[driven input]` and 1 more | no |
| 51 | kerfrac/xspice.py | synthesise: old netlist kept | `test_old_netlist_is_not_returned` | no |
| 52 | benches/accumulator/run.py | accumulator: wrap test flipped | `test_bench_prints_its_figures` and 9 more | no |
| 53 | benches/accumulator/run.py | accumulator: carry without wrap not counted | `test_carry_without_wrap_counts` | no |
| 54 | benches/accumulator/run.py | accumulator: extra carry not counted | `test_carry_of_two_counts` and 1 more | no |
| 55 | benches/accumulator/run.py | accumulator: long step not counted | `test_every_wrong_step_counts` and 4 more | no |
| 56 | benches/accumulator/run.py | accumulator: residue doubled | `test_bench_prints_its_figures` and 11 more | no |
| 57 | benches/accumulator/run.py | accumulator: early end accepted | `test_truncated_output_raises[no done]` | no |
| 58 | benches/accumulator/run.py | accumulator: missing cycles accepted | `test_truncated_output_raises[last cycle missing]` | no |
| 59 | benches/accumulator/run.py | accumulator: garbled cycle skipped | `test_garbled_output_raises[extra garbled cycle]` | no |
| 60 | benches/accumulator/run.py | accumulator: start modulus unchecked | `test_start_outside_reset_raises[start1]` and 1 more | no |
| 61 | benches/accumulator/run.py | accumulator: carry while held not counted | `test_hold_cycle_change_counts[fields1]` | no |
| 62 | benches/accumulator/run.py | accumulator: run without saturation accepted | `test_run_without_saturation_raises` | no |
| 63 | benches/accumulator/run.py | accumulator: old outputs kept | `test_old_image_deleted_when_the_build_fails` | no |

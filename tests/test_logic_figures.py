"""Logic bench output tests"""

import pytest

from kerfrac.logic_figures import LogicOutputError, case_result, unknown_outputs

TRIM = """check trim lock pass 2161 cycles
check trim gain_trimmed pass GAIN 2162 against 2156
check trim no_cal_fail fail
check trim lock_kept pass
check trim model_assertions pass 0 model assertions
case trim end failures 1 cal_fail 0 cycles 8184
benches/logic/tb_logic.sv:253: $finish called at 32737000000 (1fs)
""".splitlines()

LABELS = ["reset", "released"]


# Testbench cases

def test_case_result_counts_failures_and_flag():
    result = case_result(TRIM, "trim")
    assert result["failures"] == 1
    assert result["cal_fail"] == 0
    assert result["cycles"] == 8184
    assert result["checks"]["no_cal_fail"] == [False]
    assert result["checks"]["gain_trimmed"] == [True]


def test_case_result_reads_raised_flag():
    lines = ["check calibration_failure cal_fail pass GAIN 2304 at cycle 4028",
             "case calibration_failure end failures 0 cal_fail 1 cycles 4228"]
    assert case_result(lines, "calibration_failure")["cal_fail"] == 1


def test_case_result_refuses_missing_end():
    with pytest.raises(LogicOutputError):
        case_result(TRIM[:4], "trim")


def test_case_result_refuses_other_case():
    with pytest.raises(LogicOutputError):
        case_result(TRIM, "integer")


def test_case_result_refuses_garbled_check():
    lines = list(TRIM)
    lines[1] = "check trim gain_trimmed maybe"
    with pytest.raises(LogicOutputError):
        case_result(lines, "trim")


def test_case_result_refuses_wrong_failure_count():
    lines = [line.replace("failures 1", "failures 0") for line in TRIM]
    with pytest.raises(LogicOutputError):
        case_result(lines, "trim")


def test_case_result_refuses_truncated_end():
    lines = [line.replace(" cycles 8184", "") for line in TRIM]
    with pytest.raises(LogicOutputError):
        case_result(lines, "trim")


def test_case_result_refuses_empty_output():
    with pytest.raises(LogicOutputError):
        case_result([], "trim")


# Reset test

def test_unknown_outputs_takes_union_of_bits():
    lines = ["check reset 0011", "check released 0110", "done"]
    assert unknown_outputs(lines, LABELS, 4) == 3


def test_unknown_outputs_zero_when_all_known():
    lines = ["check reset 0000", "check released 0000", "done"]
    assert unknown_outputs(lines, LABELS, 4) == 0


def test_unknown_outputs_refuses_early_end():
    with pytest.raises(LogicOutputError):
        unknown_outputs(["check reset 0000", "check released 0000"], LABELS, 4)


def test_unknown_outputs_refuses_missing_check():
    with pytest.raises(LogicOutputError):
        unknown_outputs(["check reset 0000", "done"], LABELS, 4)


def test_unknown_outputs_refuses_short_mask():
    with pytest.raises(LogicOutputError):
        unknown_outputs(["check reset 000", "check released 0000", "done"], LABELS, 4)


def test_unknown_outputs_refuses_unknown_in_mask():
    with pytest.raises(LogicOutputError):
        unknown_outputs(["check reset 00x0", "check released 0000", "done"], LABELS, 4)


def test_case_result_refuses_more_failures_than_printed():
    lines = [line.replace("failures 1", "failures 2") for line in TRIM]
    with pytest.raises(LogicOutputError):
        case_result(lines, "trim")


def test_case_result_refuses_end_line_of_another_case():
    lines = [line.replace("case trim end", "case integer end") for line in TRIM]
    with pytest.raises(LogicOutputError):
        case_result(lines, "trim")


def test_unknown_outputs_refuses_checks_out_of_order():
    lines = ["check released 0000", "check reset 0000", "done"]
    with pytest.raises(LogicOutputError):
        unknown_outputs(lines, LABELS, 4)
    assert unknown_outputs(["check reset 0000", "check released 0000", "done"], LABELS, 4) == 0

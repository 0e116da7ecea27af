"""Loop run figure tests"""

import numpy as np
import pytest

from kerfrac import loop_figures as lf

TREF = 4e-9
REF = np.arange(10) * TREF + 1e-9


# Edges per reference cycle

def test_one_feedback_edge_each_cycle():
    fb = REF + 30e-12
    assert list(lf.edges_per_cycle(REF, fb)) == [1] * 10
    assert lf.missing_or_extra(REF, fb) == 0


def test_missing_and_doubled_edges_are_counted():
    fb = np.sort(np.concatenate((np.delete(REF, 3) - 20e-12, [REF[6] + 1.5e-9])))
    per_cycle = lf.edges_per_cycle(REF, fb)
    assert per_cycle[3] == 0
    assert per_cycle[6] == 2
    assert lf.missing_or_extra(REF, fb) == 2


def test_edge_just_inside_half_period_counts_in_its_own_cycle():
    fb = REF.copy()
    fb[4] = REF[4] - 0.49 * TREF
    assert lf.missing_or_extra(REF, fb) == 0
    fb[4] = REF[4] - 0.51 * TREF
    assert list(lf.edges_per_cycle(REF, fb))[3:5] == [2, 0]


def test_no_feedback_edges_at_all():
    assert lf.missing_or_extra(REF, []) == 10


def test_edges_refuse_garbled_input():
    with pytest.raises(ValueError):
        lf.edges_per_cycle(REF[::-1], REF)
    with pytest.raises(ValueError):
        lf.edges_per_cycle([REF[0]], REF)
    with pytest.raises(ValueError):
        lf.edges_per_cycle(REF, [1e-9, float("nan")])


# Count and sign errors

def test_count_errors_known_answer():
    assert lf.count_errors([15, 16, 16, 15], [15, 16, 16, 15]) == 0
    assert lf.count_errors([15, 32, 16, 15], [15, 16, 16, 15]) == 1
    assert lf.count_errors([16, 15], [15, 16]) == 2


def test_count_errors_refuse_mismatched_or_empty():
    with pytest.raises(ValueError):
        lf.count_errors([15, 16], [15])
    with pytest.raises(ValueError):
        lf.count_errors([], [])
    with pytest.raises(ValueError):
        lf.count_errors(["x"], [15])


def test_sign_errors_known_answer():
    errors = [20e-12, -10e-12, 5e-12]
    assert lf.sign_errors([1e-15, -2e-15, 3e-15], errors) == 0
    assert lf.sign_errors([-1e-15, -2e-15, 3e-15], errors) == 1
    assert lf.sign_errors([-1e-15, 2e-15, -3e-15], errors) == 3
    assert lf.sign_errors([0.0, -2e-15, 3e-15], errors) == 1


def test_sign_errors_refuse_bad_input():
    with pytest.raises(ValueError):
        lf.sign_errors([1e-15], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        lf.sign_errors([float("inf")], [1e-12])


# Relative error

def test_relative_error_known_answer_and_sign():
    assert lf.relative_error(4.004e9, 4.0e9) == pytest.approx(1e-3)
    assert lf.relative_error(3.996e9, 4.0e9) == pytest.approx(-1e-3)
    assert lf.relative_error(8.0e9, 4.0e9) == pytest.approx(1.0)


def test_relative_error_refuses_bad_target():
    with pytest.raises(ValueError):
        lf.relative_error(1.0, 0.0)
    with pytest.raises(ValueError):
        lf.relative_error(float("nan"), 4e9)

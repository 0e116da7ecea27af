"""Tests of the model against the settling run"""

import math

import numpy as np
import pytest

from kerfrac import agreement

PERIOD = 4e-9
STEP = 100e-12
CYCLES = 125


def response(cycles=CYCLES):
    """A damped return from -100 ps, as a loop settles after the reference is delayed."""
    k = np.arange(cycles)
    return -STEP * np.exp(-k / 20) * np.cos(k / 8)


def edges(cycles=CYCLES, start=3e-9):
    return start + PERIOD * np.arange(cycles)


def test_known_answer():
    run = response()
    model = run.copy()
    model[7] += 6e-12
    model[40] -= 4e-12
    assert agreement.model_error_pct(edges(), model, edges(start=5e-9), run, PERIOD, STEP, 120) == pytest.approx(6.0)


def test_identical_records():
    run = response()
    assert agreement.model_error_pct(edges(), run, edges(), run, PERIOD, STEP, 120) == 0.0


def test_factor_of_two():
    run = response()
    assert agreement.largest_difference(2 * run, run, STEP) == pytest.approx(100.0)
    assert agreement.largest_difference(run, 2 * run, STEP) == pytest.approx(100.0)

    # The doubled record no longer opens on a 100 ps step
    with pytest.raises(ValueError, match="first phase error"):
        agreement.model_error_pct(edges(), 2 * run, edges(), run, PERIOD, STEP, 120)


def test_swapped_sign():
    run = response()
    assert agreement.largest_difference(-run, run, STEP) == pytest.approx(200.0)
    with pytest.raises(ValueError, match="model: first phase error"):
        agreement.model_error_pct(edges(), -run, edges(), run, PERIOD, STEP, 120)
    with pytest.raises(ValueError, match="settling run: first phase error"):
        agreement.model_error_pct(edges(), run, edges(), -run, PERIOD, STEP, 120)


def test_shifted_cycle():
    run = response(CYCLES + 1)
    late = run[:-1]
    early = run[1:]
    expected = 100 * np.max(np.abs(np.diff(run))) / STEP
    assert expected > 5
    assert agreement.largest_difference(early, late, STEP) == pytest.approx(expected)
    assert agreement.model_error_pct(edges(), early, edges(), late, PERIOD, STEP, 120) == pytest.approx(expected)


def test_step_size_scales_the_figure():
    run = response()
    model = run + 5e-12
    assert agreement.largest_difference(model, run, STEP) == pytest.approx(5.0)
    assert agreement.largest_difference(model, run, 2 * STEP) == pytest.approx(2.5)


def test_model_longer_than_run_is_cut():
    model = response(CYCLES + 10)
    run = response()
    model[CYCLES + 3] += 50e-12
    assert agreement.model_error_pct(edges(CYCLES + 10), model, edges(), run, PERIOD, STEP, 120) == 0.0


def test_unequal_lengths():
    run = response()
    with pytest.raises(ValueError, match="cycles"):
        agreement.largest_difference(run[:-1], run, STEP)
    with pytest.raises(ValueError, match="cycles"):
        agreement.largest_difference(run, run[:-1], STEP)
    with pytest.raises(ValueError, match="reference edges for"):
        agreement.cycles(edges()[:-1], run, PERIOD, "model")


def test_truncated_model_record():
    run = response()
    with pytest.raises(ValueError, match="model: 100 reference cycles"):
        agreement.model_error_pct(edges(100), run[:100], edges(), run, PERIOD, STEP, 120)
    with pytest.raises(ValueError, match="model: 122 reference cycles, the settling run has 125"):
        agreement.model_error_pct(edges(122), run[:122], edges(), run, PERIOD, STEP, 120)


def test_truncated_settling_record():
    run = response()
    with pytest.raises(ValueError, match="settling run: 100 reference cycles"):
        agreement.model_error_pct(edges(), run, edges(100), run[:100], PERIOD, STEP, 120)


def test_missing_or_doubled_cycle():
    run = response()
    gap = np.delete(edges(CYCLES + 1), 30)
    with pytest.raises(ValueError, match="2.000 periods apart"):
        agreement.model_error_pct(gap, run, edges(), run, PERIOD, STEP, 120)
    doubled = np.insert(edges(CYCLES - 1), 30, edges()[30] + 1e-12)
    with pytest.raises(ValueError, match="periods apart"):
        agreement.model_error_pct(edges(), run, doubled, run, PERIOD, STEP, 120)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_not_finite(bad):
    run = response()
    model = run.copy()
    model[50] = bad
    with pytest.raises(ValueError, match="not finite"):
        agreement.model_error_pct(edges(), model, edges(), run, PERIOD, STEP, 120)
    with pytest.raises(ValueError, match="not finite"):
        agreement.model_error_pct(edges(), run, edges(), model, PERIOD, STEP, 120)
    with pytest.raises(ValueError, match="not finite"):
        agreement.largest_difference(run, run, bad)


def test_empty():
    run = response()
    with pytest.raises(ValueError, match="0 values"):
        agreement.model_error_pct([], [], edges(), run, PERIOD, STEP, 120)
    with pytest.raises(ValueError, match="0 values"):
        agreement.largest_difference([], [], STEP)
    with pytest.raises(ValueError, match="0 values"):
        agreement.step_seen([], STEP, "model")


def test_garbled():
    run = response()
    with pytest.raises(ValueError, match="not numeric"):
        agreement.largest_difference(["a"] * CYCLES, run, STEP)
    with pytest.raises(ValueError, match="not numeric"):
        agreement.model_error_pct(edges(), run, edges(), [None] * CYCLES, PERIOD, STEP, 120)
    with pytest.raises(ValueError, match="must be positive"):
        agreement.largest_difference(run, run, -STEP)


def write_pairs(path, ref, errors):
    path.write_text("".join(f"{t:.12e} {t + e:.12e} {e:.9e}\n" for t, e in zip(ref, errors)))


def test_read_pairs(tmp_path):
    path = tmp_path / "pairs.txt"
    write_pairs(path, edges(), response())
    ref, errors = agreement.read_pairs(path)
    assert np.allclose(ref, edges(), rtol=0, atol=1e-18)
    assert np.allclose(errors, response(), rtol=0, atol=1e-18)


def test_read_pairs_truncated(tmp_path):
    path = tmp_path / "pairs.txt"
    write_pairs(path, edges(), response())
    text = path.read_text()
    path.write_text(text[:-20])
    with pytest.raises(ValueError, match="truncated"):
        agreement.read_pairs(path)


def test_read_pairs_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        agreement.read_pairs(tmp_path / "none.txt")
    path = tmp_path / "pairs.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty"):
        agreement.read_pairs(path)
    path.write_text("1e-9 1.1e-9 1e-10\n2e-9 x 1e-10\n")
    with pytest.raises(ValueError, match="line 2 is not numeric"):
        agreement.read_pairs(path)
    path.write_text("1e-9 1.1e-9\n")
    with pytest.raises(ValueError, match="2 columns"):
        agreement.read_pairs(path)
    path.write_text("1e-9 1.1e-9 nan\n")
    with pytest.raises(ValueError, match="not finite"):
        agreement.read_pairs(path)

    # An error with its sign swapped does not match its own edges
    path.write_text("1e-9 1.1e-9 -1e-10\n")
    with pytest.raises(ValueError, match="feedback edge less the reference edge"):
        agreement.read_pairs(path)


def test_record_one_cycle_short_of_least_fails():
    run = response(119)
    with pytest.raises(ValueError, match="the run needs 120"):
        agreement.model_error_pct(edges(119), run, edges(119), run, PERIOD, STEP, 120)
    assert agreement.model_error_pct(edges(120), response(120), edges(120), response(120), PERIOD, STEP, 120) == 0.0

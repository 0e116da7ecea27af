"""Arbiter decision and sample timing"""

import math

import numpy as np
import pytest

from kerfrac.early_timing import (
    decision_windows, feedback_leads, high_times, least_separation, window_separation,
)

NS = 1e-9
PS = 1e-12


def close(value, expected):
    # Relative only: pytest.approx would pass anything within 1e-12 of a figure in seconds
    return math.isclose(value, expected, rel_tol=1e-9)


# ---------------------------------------------------------------- pulse widths

def test_high_times():
    widths = high_times([1 * NS, 5 * NS], [1.8 * NS, 6.2 * NS])
    assert close(widths[0], 800 * PS) and close(widths[1], 1200 * PS)


def test_high_times_skip_an_earlier_fall():
    widths = high_times([1 * NS, 5 * NS], [0.5 * NS, 1.8 * NS, 6.2 * NS])
    assert close(widths[0], 800 * PS)


def test_pulse_without_fall_fails():
    with pytest.raises(ValueError):
        high_times([1 * NS, 5 * NS], [6.2 * NS])
    with pytest.raises(ValueError):
        high_times([1 * NS, 5 * NS], [1.8 * NS])
    with pytest.raises(ValueError):
        high_times([1 * NS, math.nan], [1.8 * NS, 6.2 * NS])


# ---------------------------------------------------------------- decision spans

VDD = 0.7
EDGE = 10 * PS


def early_wave(levels, stop=16 * NS, step=1 * PS):
    """EARLY from (time, level) changes, each a 10 ps ramp ending at its time."""
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    level = 0.0
    for at, value in levels:
        target = VDD if value else 0.0
        ramp = np.clip((time - (at - EDGE)) / EDGE, 0.0, 1.0)
        wave = np.where(time >= at - EDGE, level + (target - level) * ramp, wave)
        level = target
    return time, wave


def mid(at):
    """Crossing of half the supply by a ramp that ends at at."""
    return at - EDGE / 2


def test_span_of_a_held_decision():
    # Decisions at 1 and 5 ns: EARLY rises 60 ps after the first and falls 80 ps after the second
    time, wave = early_wave([(1.06 * NS, 1), (5.08 * NS, 0)])
    windows = decision_windows(time, wave, VDD, [1 * NS, 5 * NS], [True, False])
    assert close(windows[0][0], mid(1.06 * NS)) and close(windows[0][1], 5 * NS)
    assert close(windows[1][0], mid(5.08 * NS)) and close(windows[1][1], time[-1])
    assert close(window_separation(windows[:1], [3 * NS]), 3 * NS - mid(1.06 * NS))


def test_span_ends_where_early_lets_go():
    # EARLY rises at the decision and falls again at 1.9 ns, before the sample at 3 ns
    time, wave = early_wave([(1.06 * NS, 1), (1.9 * NS, 0)])
    windows = decision_windows(time, wave, VDD, [1 * NS], [True])
    assert close(windows[0][1], mid(1.9 * NS))
    assert close(window_separation(windows, [3 * NS]), mid(1.9 * NS) - 3 * NS)
    assert window_separation(windows, [3 * NS]) < 0


def test_level_already_taken_starts_at_the_decision():
    time, wave = early_wave([(1.06 * NS, 1), (1.9 * NS, 0)])
    windows = decision_windows(time, wave, VDD, [1 * NS, 5 * NS], [True, False])
    assert close(windows[1][0], 5 * NS)


def test_low_and_high_decisions_are_not_swapped():
    # With the levels swapped each span ends when EARLY takes the real decision
    time, wave = early_wave([(1.06 * NS, 1), (5.08 * NS, 0)])
    windows = decision_windows(time, wave, VDD, [1 * NS, 5 * NS], [False, True])
    assert close(windows[0][1], mid(1.06 * NS)) and close(windows[1][1], mid(5.08 * NS))
    assert window_separation(windows, [3 * NS, 7 * NS]) < 0


def test_separation_from_both_ends_in_both_orders():
    windows = [(0.1 * NS, 4 * NS), (0.3 * NS, 4 * NS)]
    assert close(window_separation(windows, [2 * NS, 2 * NS]), 1.7 * NS)
    assert close(window_separation(windows[::-1], [2 * NS, 2 * NS]), 1.7 * NS)
    assert close(window_separation([(0.1 * NS, 2.5 * NS)], [2 * NS]), 0.5 * NS)


def test_garbled_spans_fail():
    time, wave = early_wave([(1.06 * NS, 1)])
    with pytest.raises(ValueError):
        decision_windows(time, wave, VDD, [1 * NS, 5 * NS], [True])
    with pytest.raises(ValueError):
        decision_windows(time, wave, VDD, [1 * NS], [1])
    with pytest.raises(ValueError):
        decision_windows(time, wave[:-1], VDD, [1 * NS], [True])
    with pytest.raises(ValueError):
        decision_windows(time, wave, VDD, [20 * NS], [True])
    with pytest.raises(ValueError):
        decision_windows(time, wave, 0.0, [1 * NS], [True])
    with pytest.raises(ValueError):
        window_separation([(1 * NS, 2 * NS)], [1.5 * NS, 1.5 * NS])
    with pytest.raises(ValueError):
        window_separation([(2 * NS, 1 * NS)], [1.5 * NS])
    with pytest.raises(ValueError):
        window_separation([(1 * NS, math.nan)], [1.5 * NS])


# ---------------------------------------------------------------- FBCLK against FB

def test_leads_of_both_signs():
    # 500 ps period: FBCLK one period after P0, FB 470 ps and 966 ps after P0
    inputs = [2 * NS, 6 * NS]
    leads = feedback_leads(inputs, [470 * PS, 966 * PS], [2.509 * NS, 6.509 * NS])
    assert close(leads[0], 39 * PS)
    assert close(leads[1], -457 * PS)


def test_lead_takes_the_first_fbclk_after_its_own_p0():
    # The FBCLK of the edge before lies ahead of P0 and a later one follows it
    inputs = [2 * NS, 6 * NS]
    clock = [1.5 * NS, 2.509 * NS, 2.9 * NS, 6.509 * NS]
    leads = feedback_leads(inputs, [470 * PS, 470 * PS], clock)
    assert close(leads[0], 39 * PS)
    assert close(leads[1], 39 * PS)


def test_lead_is_fbclk_minus_fb_not_the_reverse():
    leads = feedback_leads([2 * NS], [400 * PS], [2.5 * NS])
    assert leads[0] > 0 and close(leads[0], 100 * PS)


def test_missing_fbclk_fails():
    with pytest.raises(ValueError):
        feedback_leads([2 * NS, 6 * NS], [470 * PS, 470 * PS], [2.509 * NS])
    with pytest.raises(ValueError):
        feedback_leads([2 * NS, 6 * NS], [470 * PS, 470 * PS], [1.0 * NS, 6.509 * NS])


def test_garbled_leads_fail():
    with pytest.raises(ValueError):
        feedback_leads([2 * NS, 6 * NS], [470 * PS], [2.509 * NS, 6.509 * NS])
    with pytest.raises(ValueError):
        feedback_leads([2 * NS], [-10 * PS], [2.509 * NS])
    with pytest.raises(ValueError):
        feedback_leads([2 * NS], [math.inf], [2.509 * NS])
    with pytest.raises(ValueError):
        feedback_leads([], [], [2.509 * NS])


# ---------------------------------------------------------------- separation

def test_sample_on_ref_falling_edge():
    # EARLY changes 80 ps after REF, the sample comes 2 ns after REF, the next change 4 ns later
    assert close(least_separation([2 * NS], [80 * PS], 4 * NS), 1920 * PS)


def test_sample_near_the_next_change():
    # A sample 3.95 ns after REF is 50 ps before the next change at 4 ns + 0
    assert close(least_separation([3.95 * NS], [0.0], 4 * NS), 50 * PS)


def test_sample_before_its_own_change_is_negative():
    # FBCLK 30 ps after FB samples 20 ps before EARLY's change 50 ps after FB
    assert close(least_separation([30 * PS], [50 * PS], 4 * NS), -20 * PS)


def test_worst_over_unequal_edges_in_both_orders():
    samples = [2 * NS, 2 * NS]
    assert close(least_separation(samples, [80 * PS, 300 * PS], 4 * NS), 1700 * PS)
    assert close(least_separation(samples, [300 * PS, 80 * PS], 4 * NS), 1700 * PS)


def test_period_scales_the_next_change():
    assert close(least_separation([3 * NS], [0.0], 4 * NS), 1 * NS)
    assert close(least_separation([3 * NS], [0.0], 8 * NS), 3 * NS)


def test_garbled_separation_fails():
    with pytest.raises(ValueError):
        least_separation([2 * NS, 2 * NS], [80 * PS], 4 * NS)
    with pytest.raises(ValueError):
        least_separation([2 * NS], [80 * PS], 0.0)
    with pytest.raises(ValueError):
        least_separation([2 * NS], [80 * PS], -4 * NS)
    with pytest.raises(ValueError):
        least_separation([math.nan], [80 * PS], 4 * NS)
    with pytest.raises(ValueError):
        least_separation([], [], 4 * NS)
    with pytest.raises(ValueError):
        least_separation(np.array([[2 * NS]]), [80 * PS], 4 * NS)

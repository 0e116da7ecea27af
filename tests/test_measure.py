"""Measurement tests"""

import numpy as np
import pytest

from kerfrac import measure

VDD = 0.7


def trapezoid_wave(frequency, cycles, ramp, step, delay=0.0):
    """Clock with linear edges, sampled every `step` seconds.

    The rising edge of cycle k starts at delay + k/frequency and the falling
    edge half a period later, so each mid-level crossing is known exactly.
    """
    period = 1.0 / frequency
    corners_t = []
    corners_v = []
    for k in range(cycles):
        start = delay + k * period
        corners_t += [start, start + ramp, start + period / 2, start + period / 2 + ramp]
        corners_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, delay + cycles * period, step)
    return t, np.interp(t, corners_t, corners_v)


# Crossings and frequency

def test_crossings_rise_and_fall_at_known_times():
    frequency = 3e9
    ramp = 10e-12
    t, v = trapezoid_wave(frequency, 30, ramp, 1e-12, delay=5e-12)
    period = 1 / frequency
    rise = measure.crossings(t, v, VDD / 2, "rise")
    fall = measure.crossings(t, v, VDD / 2, "fall")
    expected_rise = 5e-12 + ramp / 2 + period * np.arange(30)
    expected_fall = expected_rise + period / 2
    assert rise.size == 30
    assert fall.size == 30
    np.testing.assert_allclose(rise, expected_rise, rtol=0, atol=1e-16)
    np.testing.assert_allclose(fall, expected_fall, rtol=0, atol=1e-16)


def test_crossings_interpolate_between_samples():
    rise = measure.crossings([0.0, 1.0, 2.0], [0.0, 0.2, 1.0], 0.6)
    fall = measure.crossings([0.0, 1.0, 2.0], [1.0, 0.2, 0.0], 0.6, "fall")
    np.testing.assert_allclose(rise, [1.5], rtol=1e-12)
    np.testing.assert_allclose(fall, [0.5], rtol=1e-12)


def test_crossings_sample_on_level_counts_once():
    np.testing.assert_allclose(measure.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5), [1.0])
    np.testing.assert_allclose(measure.crossings([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.5, "fall"), [1.0])
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, "fall").size == 0


def test_crossings_level_sets_the_time():
    t = [0.0, 1.0]
    v = [0.0, 1.0]
    np.testing.assert_allclose(measure.crossings(t, v, 0.25), [0.25], rtol=1e-12)
    np.testing.assert_allclose(measure.crossings(t, v, 0.75), [0.75], rtol=1e-12)


def test_periods_in_order():
    np.testing.assert_allclose(measure.periods([1.0, 3.0, 4.0, 8.0]), [2.0, 1.0, 4.0], rtol=1e-12)


def test_frequency_of_uneven_edges():
    # three intervals over 7 s, whatever their order
    assert measure.frequency([1.0, 3.0, 4.0, 8.0]) == pytest.approx(3 / 7, rel=1e-12)
    assert measure.frequency([1.0, 5.0, 6.0, 8.0]) == pytest.approx(3 / 7, rel=1e-12)


def test_frequency_of_3ghz_square_wave():
    t, v = trapezoid_wave(3e9, 40, 10e-12, 1e-12)
    edges = measure.crossings(t, v, VDD / 2)
    assert measure.frequency(edges) == pytest.approx(3e9, rel=1e-6)
    np.testing.assert_allclose(measure.periods(edges), 1 / 3e9, rtol=1e-6)


def test_frequency_counts_intervals_not_edges():
    assert measure.frequency([0.0, 1e-9, 2e-9, 3e-9]) == pytest.approx(1e9, rel=1e-12)


# Phase error

def test_phase_error_fb_late_is_positive():
    ref = 4e-9 * np.arange(20)
    fb = ref + 20e-12
    np.testing.assert_allclose(measure.phase_errors(ref, fb), 20e-12, rtol=0, atol=1e-18)


def test_phase_error_fb_early_is_negative():
    ref = 1e-9 + 4e-9 * np.arange(20)
    fb = ref - 30e-12
    np.testing.assert_allclose(measure.phase_errors(ref, fb), -30e-12, rtol=0, atol=1e-18)


def test_phase_error_pairs_nearest_edge():
    ref = 4e-9 * np.arange(1, 9)
    offsets = np.array([5, -7, 12, -3, 0, 9, -11, 4]) * 1e-12
    # Extra FB edges far from any REF edge must not be picked
    fb = np.sort(np.concatenate((ref + offsets, ref[:-1] + 1.9e-9)))
    np.testing.assert_allclose(measure.phase_errors(ref, fb), offsets, rtol=0, atol=1e-18)


@pytest.mark.parametrize("offsets, expected", [((-5, 12), -5), ((12, -5), -5), ((-12, 5), 5), ((5, -12), 5)])
def test_phase_error_picks_nearer_of_two_fb_edges(offsets, expected):
    ref = 4000.0 * np.arange(1, 6)
    fb = np.sort(np.concatenate([ref + offset for offset in offsets]))
    np.testing.assert_allclose(measure.phase_errors(ref, fb), expected, rtol=0, atol=1e-9)


def test_phase_error_refuses_fb_edge_half_a_period_away():
    with pytest.raises(ValueError, match="REF edge 2"):
        measure.phase_errors([0.0, 4.0, 8.0, 12.0], [0.0, 4.0, 10.0, 12.0])
    np.testing.assert_allclose(measure.phase_errors([0.0, 4.0, 8.0, 12.0], [0.0, 4.0, 9.9, 12.0]),
                               [0.0, 0.0, 1.9, 0.0], rtol=0, atol=1e-12)


def test_phase_error_refuses_doubled_ref_edge():
    ref = [0.0, 4.0, 8.0, 8.5, 12.0, 16.0]
    with pytest.raises(ValueError, match="same FB edge"):
        measure.phase_errors(ref, [0.1, 4.1, 8.1, 12.1, 16.1])


def test_phase_error_raises_on_missing_fb_edge():
    ref = 4e-9 * np.arange(10)
    fb = np.delete(ref + 20e-12, 4)
    with pytest.raises(ValueError, match="REF edge 4"):
        measure.phase_errors(ref, fb)


def test_phase_error_raises_without_fb_edges():
    with pytest.raises(ValueError):
        measure.phase_errors(4e-9 * np.arange(5), [])


# Spread and cycle change

def test_rms_about_mean():
    assert measure.rms_about_mean([6.0, 4.0, 6.0, 4.0]) == pytest.approx(1.0, rel=1e-12)
    assert measure.rms_about_mean([107.0, 103.0, 107.0, 103.0]) == pytest.approx(2.0, rel=1e-12)
    assert measure.rms_about_mean([0.0, 0.0, 0.0, 9.0]) == pytest.approx(np.sqrt(15.1875), rel=1e-12)
    assert measure.rms_about_mean([3.0, 3.0, 3.0]) == 0.0


def test_rms_cycle_change():
    assert measure.rms_cycle_change([1.0, -1.0, 1.0, -1.0]) == pytest.approx(2.0, rel=1e-12)
    assert measure.rms_cycle_change(3.0 * np.arange(10)) == pytest.approx(3.0, rel=1e-12)
    assert measure.rms_cycle_change([5.0, 5.0, 5.0]) == 0.0


@pytest.mark.parametrize("values", [[0.0, 4.0, 4.0, 4.0], [4.0, 4.0, 4.0, 0.0]])
def test_rms_cycle_change_counts_the_first_and_last_cycle(values):
    # one change of 4 among three
    assert measure.rms_cycle_change(values) == pytest.approx(4 / np.sqrt(3), rel=1e-12)


def test_rms_cycle_change_unequal_changes_in_both_orders():
    # changes 3 and 4: sqrt((9 + 16) / 2)
    assert measure.rms_cycle_change([0.0, 3.0, 7.0]) == pytest.approx(np.sqrt(12.5), rel=1e-12)
    assert measure.rms_cycle_change([7.0, 3.0, 0.0]) == pytest.approx(np.sqrt(12.5), rel=1e-12)
    assert measure.rms_cycle_change([2.0, 5.0]) == pytest.approx(3.0, rel=1e-12)


def test_rms_about_mean_unequal_values_in_both_orders():
    assert measure.rms_about_mean([9.0, 0.0, 0.0, 0.0]) == pytest.approx(np.sqrt(15.1875), rel=1e-12)
    assert measure.rms_about_mean([0.0, 9.0, 0.0, 0.0]) == pytest.approx(np.sqrt(15.1875), rel=1e-12)
    # the mean is taken off: values far from zero give the same spread
    assert measure.rms_about_mean([109.0, 100.0, 100.0, 100.0]) == pytest.approx(np.sqrt(15.1875), rel=1e-9)


# Edge counts

def test_count_between_known_moduli():
    moduli = [12, 13, 12, 12, 13, 15, 16]
    period = 1 / 3e9
    edges = period * np.arange(sum(moduli))
    starts = period * np.concatenate(([0], np.cumsum(moduli)))
    np.testing.assert_array_equal(measure.count_between(edges, starts), moduli)


def test_count_between_doubled_and_missing_edges():
    counts = measure.count_between([0.1, 0.2, 1.5, 3.5], [0.0, 1.0, 2.0, 3.0, 4.0])
    np.testing.assert_array_equal(counts, [2, 1, 0, 1])
    np.testing.assert_array_equal(measure.count_between([], [0.0, 1.0, 2.0]), [0, 0])


def test_count_between_edge_on_boundary_counts_in_later_interval():
    counts = measure.count_between([0.5, 1.0, 1.5, 2.0], [0.0, 1.0, 2.0, 3.0])
    np.testing.assert_array_equal(counts, [1, 2, 1])


# Power

def test_average_power_constant_current():
    t = np.linspace(0, 10e-9, 11)
    i = np.full(t.size, -2e-3)
    assert measure.average_power(t, i, VDD, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-12)


def test_average_power_window_between_samples():
    # A current that grows linearly averages to its value at the middle of the window
    t = np.linspace(0, 10e-9, 101)
    i = -1e-3 * t / 10e-9
    power = measure.average_power(t, i, VDD, 2.05e-9, 6.05e-9)
    assert power == pytest.approx(VDD * 1e-3 * 0.405, rel=1e-9)


def test_average_power_scales_with_vdd_and_window():
    # Current -1 mA before 5 ns and -3 mA after, with a 1 ps ramp between
    t = np.array([0.0, 5e-9, 5.001e-9, 10e-9])
    i = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert measure.average_power(t, i, 0.7, 0.0, 4e-9) == pytest.approx(0.7e-3, rel=1e-9)
    assert measure.average_power(t, i, 0.35, 6e-9, 10e-9) == pytest.approx(1.05e-3, rel=1e-9)
    assert measure.average_power(t, i, 0.7, 4e-9, 6e-9) == pytest.approx(0.7 * 1.9995e-3, rel=1e-9)


def test_average_power_current_into_supply_is_negative():
    t = np.linspace(0, 1e-9, 5)
    assert measure.average_power(t, np.full(5, 1e-3), VDD, 0, 1e-9) < 0


# Worst of several

@pytest.mark.parametrize("values", [[1.0, 5.0, 3.0], [5.0, 3.0, 1.0], [3.0, 1.0, 5.0]])
def test_worst_max_any_order(values):
    assert measure.worst(values) == 5.0


@pytest.mark.parametrize("values", [[-2.0, 4.0], [4.0, -2.0]])
def test_worst_min_any_order(values):
    assert measure.worst(values, key="min") == -2.0


@pytest.mark.parametrize("values", [[-7.0, 5.0], [5.0, -7.0]])
def test_worst_abs_keeps_sign(values):
    assert measure.worst(values, key="abs") == -7.0


@pytest.mark.parametrize("values", [[7.0, -5.0], [-5.0, 7.0]])
def test_worst_abs_positive_larger(values):
    assert measure.worst(values, key="abs") == 7.0


def test_worst_of_named_figures():
    assert measure.worst({"tt": 1.2, "ss": 3.4, "ff": 0.7}) == 3.4
    assert measure.worst({"tt": 1.2, "ss": 3.4, "ff": 0.7}, key="min") == 0.7


def test_worst_of_one_figure_and_of_a_generator():
    assert measure.worst([2.5], key="min") == 2.5
    assert measure.worst(value for value in (1.0, 4.0, 2.0)) == 4.0


@pytest.mark.parametrize("values", [
    [], {}, [1.0, np.inf], [-np.inf, 1.0], [np.nan], [1.0, None], ["1.0", "2.0"], "12", 3.0, [[1.0, 2.0]],
    [1.0 + 2.0j, 3.0], [object(), 1.0],
])
@pytest.mark.parametrize("key", ["max", "min", "abs"])
def test_worst_refuses_bad_figures(values, key):
    with pytest.raises(ValueError):
        measure.worst(values, key=key)


# Garbled and short inputs

@pytest.mark.parametrize("call", [
    lambda: measure.crossings([0.0], [0.0], 0.35),
    lambda: measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.35),
    lambda: measure.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.35),
    lambda: measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.35),
    lambda: measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.35, "both"),
    lambda: measure.crossings([0.0, 1.0, 2.0], ["low", "high", "low"], 0.35),
    lambda: measure.periods([1e-9]),
    lambda: measure.frequency([2e-9, 1e-9]),
    lambda: measure.frequency([]),
    lambda: measure.phase_errors([1e-9], [1e-9]),
    lambda: measure.rms_about_mean([1.0]),
    lambda: measure.rms_cycle_change([np.inf, 1.0]),
    lambda: measure.count_between([1.0, 2.0], [0.0]),
    lambda: measure.count_between([2.0, 1.0], [0.0, 3.0]),
    lambda: measure.average_power([0.0, 1.0], [0.0, 1.0], VDD, 0.5, 2.0),
    lambda: measure.average_power([0.0, 1.0], [0.0, 1.0], VDD, 0.8, 0.2),
    lambda: measure.average_power([0.0, 1.0], [0.0], VDD, 0.0, 1.0),
    lambda: measure.average_power([0.0, 1.0], [0.0, 1.0], 0.0, 0.0, 1.0),
    lambda: measure.crossings([0.0, 1.0, 2.0], ["0", "0.7", "0"], 0.35),
    lambda: measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "0.35"),
    lambda: measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0 + 0.5j, 0.0], 0.35),
    lambda: measure.frequency(["1e-9", "2e-9"]),
    lambda: measure.phase_errors([0.0, 4.0, 8.0], [4.0, 0.0, 8.0]),
    lambda: measure.count_between([1.0, 2.0], [3.0, 0.0]),
    lambda: measure.average_power([0.0, 1.0], [0.0, 1.0], VDD, 0.5, 0.5),
    lambda: measure.average_power([0.0, 1.0], [0.0, 1.0], -VDD, 0.0, 1.0),
    lambda: measure.worst([]),
    lambda: measure.worst([1.0, np.nan]),
    lambda: measure.worst([1.0, 2.0], key="median"),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


# Printed numbers
def test_finite_number_parses_and_refuses():
    assert measure.finite_number("-2.5e-3", "x") == -2.5e-3
    for bad in ("nan", "inf", "-inf", "1.2.3", "", None):
        with pytest.raises(ValueError):
            measure.finite_number(bad, "x")

    class Special(ValueError):
        pass

    with pytest.raises(Special, match="slack: not finite"):
        measure.finite_number("nan", "slack", Special)

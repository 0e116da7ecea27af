"""Ring start figures"""

import math

import numpy as np
import pytest

from kerfrac import start

FREQUENCY = 4.0e9
PERIOD = 1 / FREQUENCY
SWING = 0.4
TOLERANCE = 0.1


def record(pieces, step=1e-13):
    """Differential output built from (length, frequency, amplitude) pieces, frequency 0 held at -amplitude."""
    times, values = [], []
    now, phase = 0.0, -0.25
    for length, frequency, amplitude in pieces:
        t = np.arange(now, now + length, step)
        if frequency:
            values.append(amplitude * np.sin(2 * np.pi * (phase + frequency * (t - now))))
            phase += frequency * length
        else:
            values.append(np.full(t.size, -amplitude))
        times.append(t)
        now += length
    return np.concatenate(times), np.concatenate(values)


def cycles(time, difference, expected=FREQUENCY):
    return start.band_cycles(time, difference, expected, TOLERANCE, SWING)


def test_running_ring_counts_its_cycles():
    # 4.1 periods from the negative peak: rising crossings at 0.25, 1.25, 2.25 and 3.25 periods
    time, difference = record([(4.1 * PERIOD, FREQUENCY, 0.6)])
    assert cycles(time, difference) == 3


def test_late_start_counts_only_the_band_cycles():
    # held for 2 periods, then 2.1 periods at the band's frequency
    time, difference = record([(2 * PERIOD, 0, 0.6), (2.1 * PERIOD, FREQUENCY, 0.6)])
    assert cycles(time, difference) == 1


def test_slow_mode_counts_nothing():
    # 3.5 times the band's period, as the slow mode at ff
    slow = FREQUENCY / 3.5
    time, difference = record([(12 * PERIOD, slow, 0.6)])
    assert cycles(time, difference) == 0
    assert cycles(time, difference, expected=slow) >= 2


def test_half_and_double_frequency_count_nothing():
    time, difference = record([(8 * PERIOD, FREQUENCY / 2, 0.6)])
    assert cycles(time, difference) == 0
    time, difference = record([(4 * PERIOD, 2 * FREQUENCY, 0.6)])
    assert cycles(time, difference) == 0


def test_frequency_just_inside_and_outside_the_tolerance():
    time, difference = record([(6 * PERIOD, 1.08 * FREQUENCY, 0.6)])
    assert cycles(time, difference) >= 4
    time, difference = record([(6 * PERIOD, 1.13 * FREQUENCY, 0.6)])
    assert cycles(time, difference) == 0


def test_small_swing_counts_nothing():
    time, difference = record([(5 * PERIOD, FREQUENCY, 0.3)])
    assert cycles(time, difference) == 0


def test_swing_that_shrinks_stops_the_count():
    time, difference = record([(3 * PERIOD, FREQUENCY, 0.6), (2 * PERIOD, FREQUENCY, 0.3)])
    assert cycles(time, difference) == 0
    time, difference = record([(3 * PERIOD, FREQUENCY, 0.3), (2.1 * PERIOD, FREQUENCY, 0.6)])
    assert cycles(time, difference) == 1


def test_ring_that_stops_counts_nothing():
    time, difference = record([(4 * PERIOD, FREQUENCY, 0.6), (2 * PERIOD, 0, 0.6)])
    assert cycles(time, difference) == 0


def test_ring_stopped_under_two_periods_before_the_end_counts_nothing():
    # the last rising crossing, at 3.25 periods, lies 1.95 periods before the end
    time, difference = record([(4 * PERIOD, FREQUENCY, 0.6), (1.2 * PERIOD, 0, 0.6)])
    assert cycles(time, difference) == 0
    time, difference = record([(4 * PERIOD, FREQUENCY, 0.6), (0.3 * PERIOD, 0, 0.6)])
    assert cycles(time, difference) == 3


def test_inverted_output_is_still_counted():
    time, difference = record([(4.1 * PERIOD, FREQUENCY, 0.6)])
    assert cycles(time, -difference) == 3


def test_falling_edges():
    # falling crossings at 0.75, 1.75, 2.75 and 3.75 periods
    time, difference = record([(4.1 * PERIOD, FREQUENCY, 0.6)])
    assert start.band_cycles(time, difference, FREQUENCY, TOLERANCE, SWING, "fall") == 3

    # the last falling crossing of 2.1 periods after a hold is at 3.75, one cycle after 2.75
    time, difference = record([(2 * PERIOD, 0, 0.6), (2.1 * PERIOD, FREQUENCY, 0.6)])
    assert start.band_cycles(time, difference, FREQUENCY, TOLERANCE, SWING, "fall") == 1


def test_bad_input_fails():
    time, difference = record([(4.3 * PERIOD, FREQUENCY, 0.6)])
    with pytest.raises(ValueError):
        cycles(time, difference[:-1])
    with pytest.raises(ValueError):
        cycles(time[::-1], difference)
    broken = difference.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        cycles(time, broken)
    with pytest.raises(ValueError):
        cycles(time, ["0.1"] * time.size)
    with pytest.raises(ValueError):
        cycles([], [])
    with pytest.raises(ValueError):
        cycles(time, difference, expected=0)
    with pytest.raises(ValueError):
        start.band_cycles(time, difference, FREQUENCY, 1.5, SWING)
    with pytest.raises(ValueError):
        start.band_cycles(time, difference, FREQUENCY, TOLERANCE, -SWING)
    with pytest.raises(ValueError):
        start.band_cycles(time, difference, float("inf"), TOLERANCE, SWING)
    with pytest.raises(ValueError):
        start.band_cycles(time, difference, FREQUENCY, TOLERANCE, SWING, "both")


def test_runs_at_the_expected_frequency():
    time, difference = record([(1e-9, 0, 0.6), (4 * PERIOD, FREQUENCY, 0.6)])
    assert start.runs_at(time, difference, FREQUENCY, 0.03, SWING)[0]
    assert not start.runs_at(time, difference, 1.05 * FREQUENCY, 0.03, SWING)[0]
    assert not start.runs_at(time, difference, 0.95 * FREQUENCY, 0.03, SWING)[0]
    assert start.runs_at(time, -difference, FREQUENCY, 0.03, SWING)[0]


def test_runs_at_needs_swing_and_crossings():
    time, difference = record([(1e-9, 0, 0.6), (4 * PERIOD, FREQUENCY, 0.3)])
    assert not start.runs_at(time, difference, FREQUENCY, 0.03, SWING)[0]
    time, difference = record([(4 * PERIOD, FREQUENCY, 0.6), (1e-9, 0, 0.6)])
    assert not start.runs_at(time, difference, FREQUENCY, 0.03, SWING)[0]
    with pytest.raises(ValueError):
        start.runs_at(time, difference[:-1], FREQUENCY, 0.03, SWING)


def test_least_stage_cycles_takes_the_worst_stage():
    time, running = record([(4.1 * PERIOD, FREQUENCY, 0.6)])
    _, stalled = record([(4.1 * PERIOD, FREQUENCY / 4, 0.6)])
    assert start.least_stage_cycles(time, [running, running], FREQUENCY, TOLERANCE, SWING) == 3
    assert start.least_stage_cycles(time, [running, stalled], FREQUENCY, TOLERANCE, SWING) == 0
    assert start.least_stage_cycles(time, [stalled, running], FREQUENCY, TOLERANCE, SWING) == 0
    with pytest.raises(ValueError):
        start.least_stage_cycles(time, [], FREQUENCY, TOLERANCE, SWING)


def stopped(vdd=0.7):
    levels = {"clkout": [0.0, 0.001], "outp": [0.0], "outn": [vdd]}
    levels.update({f"ring{stage}{side}": [vdd] for stage in range(1, 5) for side in "pn"})
    return levels


def test_off_checks_pass_a_stopped_ring():
    checks = start.off_checks(stopped(), 0.7, 80e-6, 0.01e-6, 200e-6, 10e-6)
    assert all(checks.values()) and len(checks) == 6


@pytest.mark.parametrize("node, value", [("clkout", 0.08), ("outp", 0.08), ("outn", 0.62), ("ring3n", 0.62)])
def test_off_checks_catch_each_level(node, value):
    levels = stopped()
    levels[node] = list(levels[node]) + [value]
    checks = start.off_checks(levels, 0.7, 80e-6, 0.01e-6, 200e-6, 10e-6)
    assert sum(not ok for ok in checks.values()) == 1


def test_off_checks_catch_currents_of_either_sign():
    for ring_current, buffer_current in ((250e-6, 0.0), (-250e-6, 0.0), (0.0, 20e-6), (0.0, -20e-6)):
        checks = start.off_checks(stopped(), 0.7, ring_current, buffer_current, 200e-6, 10e-6)
        assert sum(not ok for ok in checks.values()) == 1


def test_off_checks_refuse_missing_nodes():
    levels = stopped()
    del levels["ring2p"]
    with pytest.raises(ValueError):
        start.off_checks(levels, 0.7, 0.0, 0.0, 200e-6, 10e-6)
    levels = stopped()
    levels["clkout"] = [math.nan]
    with pytest.raises(ValueError):
        start.off_checks(levels, 0.7, 0.0, 0.0, 200e-6, 10e-6)


def test_runs_at_needs_both_sides_of_the_swing():
    time, difference = record([(1e-9, 0, 0.6), (4 * PERIOD, FREQUENCY, 0.6)])
    assert not start.runs_at(time, difference + 0.3, FREQUENCY, 0.03, SWING)[0]
    assert not start.runs_at(time, difference - 0.3, FREQUENCY, 0.03, SWING)[0]


def test_least_stage_cycles_takes_the_better_edge_of_a_stage():
    # After a hold, 2.6 periods give rising crossings 2.25, 3.25 and 4.25 periods in, falling 2.75 and 3.75
    time, difference = record([(2 * PERIOD, 0, 0.6), (2.6 * PERIOD, FREQUENCY, 0.6)])
    assert start.band_cycles(time, difference, FREQUENCY, TOLERANCE, SWING, "rise") == 2
    assert start.band_cycles(time, difference, FREQUENCY, TOLERANCE, SWING, "fall") == 1
    assert start.least_stage_cycles(time, [difference], FREQUENCY, TOLERANCE, SWING) == 2
    assert start.least_stage_cycles(time, [-difference], FREQUENCY, TOLERANCE, SWING) == 2

"""Fractional spur measurement"""

import math

import numpy as np
import pytest

from kerfrac import phase_spectrum

FREF = 250e6
RATIO = 12 + 2592 / 8192


def tone(level_dbc, freq, samples=8192, phase=0.3):
    beta = 2 * 10 ** (level_dbc / 20)
    t = np.arange(samples) / FREF
    return beta * np.sin(2 * math.pi * freq * t + phase)


@pytest.mark.parametrize("freq", [12.695e6, 12.75e6, 31.1e6])
def test_tone_at_known_level(freq):
    freq_found, level = phase_spectrum.worst_spur(tone(-40.0, freq), FREF)
    print(f"{freq_found / 1e6:.3f} MHz, {level:.3f} dBc")
    assert level == pytest.approx(-40.0, abs=0.05)
    assert freq_found == pytest.approx(freq, abs=FREF / 8192)


def test_twice_the_phase_is_6db_more():
    _, one = phase_spectrum.worst_spur(tone(-40.0, 12.7e6), FREF)
    _, two = phase_spectrum.worst_spur(2 * tone(-40.0, 12.7e6), FREF)
    assert two - one == pytest.approx(20 * math.log10(2), abs=0.02)


@pytest.mark.parametrize("order", [(-40.0, -50.0), (-50.0, -40.0)])
def test_worst_of_two_lines_in_both_orders(order):
    phase = tone(order[0], 12.7e6) + tone(order[1], 40.3e6)
    freq, level = phase_spectrum.worst_spur(phase, FREF)
    expected = 12.7e6 if order[0] > order[1] else 40.3e6
    assert level == pytest.approx(-40.0, abs=0.05)
    assert freq == pytest.approx(expected, abs=FREF / 8192)


def edges_and_cycles(samples=8192, level=-40.0, freq=12.7e6):
    times = 1e-6 + np.arange(samples) / FREF
    cycles = 100.0 + RATIO * np.arange(samples) + tone(level, freq, samples) / (2 * math.pi)
    # A small frequency offset must be taken off, not read as a line
    cycles += 3e-6 * RATIO * np.arange(samples)
    return times, cycles


def test_phase_from_oscillator_cycles():
    times, cycles = edges_and_cycles()
    phase = phase_spectrum.output_phase(times, cycles, RATIO, FREF)
    freq, level = phase_spectrum.worst_spur(phase, FREF)
    print(f"{freq / 1e6:.3f} MHz, {level:.3f} dBc")
    assert level == pytest.approx(-40.0, abs=0.05)
    assert freq == pytest.approx(12.7e6, abs=FREF / 8192)


def test_swapped_edges_fail():
    times, cycles = edges_and_cycles()
    times[[100, 101]] = times[[101, 100]]
    with pytest.raises(ValueError):
        phase_spectrum.output_phase(times, cycles, RATIO, FREF)
    times, cycles = edges_and_cycles()
    with pytest.raises(ValueError):
        phase_spectrum.output_phase(times[::-1], cycles[::-1], RATIO, FREF)


def test_missing_edge_fails():
    times, cycles = edges_and_cycles()
    keep = np.ones(times.size, dtype=bool)
    keep[500] = False
    with pytest.raises(ValueError):
        phase_spectrum.output_phase(times[keep], cycles[keep], RATIO, FREF)


def test_truncated_or_garbled_record_fails():
    with pytest.raises(ValueError):
        phase_spectrum.worst_spur(tone(-40.0, 12.7e6, samples=1000), FREF)
    times, cycles = edges_and_cycles()
    with pytest.raises(ValueError):
        phase_spectrum.output_phase(times, cycles[:-1], RATIO, FREF)
    cycles[10] = float("nan")
    with pytest.raises(ValueError):
        phase_spectrum.output_phase(times, cycles, RATIO, FREF)


def test_doubled_edge_fails():
    # an extra edge halfway makes two short spacings, each half a period
    times, cycles = edges_and_cycles()
    times = np.insert(times, 501, 0.5 * (times[500] + times[501]))
    cycles = np.insert(cycles, 501, 0.5 * (cycles[500] + cycles[501]))
    with pytest.raises(ValueError, match="apart"):
        phase_spectrum.output_phase(times, cycles, RATIO, FREF)


def test_stopped_oscillator_fails():
    times, cycles = edges_and_cycles()
    cycles[300:] -= cycles[300] - cycles[299]
    with pytest.raises(ValueError, match="does not advance"):
        phase_spectrum.output_phase(times, cycles, RATIO, FREF)


def test_locked_record_takes_the_first_edges_after_the_start():
    times = np.arange(1, 101) * 4e-9
    errors = np.full(100, 1e-12)
    index = phase_spectrum.locked_record(times, errors, 40e-9, 50, 10e-12)
    assert index[0] == 10 and index.size == 50 and index[-1] == 59

    # An edge at the start itself is not in the record
    index = phase_spectrum.locked_record(times, errors, 40e-9 - 1e-15, 50, 10e-12)
    assert index[0] == 9


def test_locked_record_refuses_short_unlocked_or_garbled_records():
    times = np.arange(1, 101) * 4e-9
    errors = np.full(100, 1e-12)
    with pytest.raises(ValueError):
        phase_spectrum.locked_record(times, errors, 40e-9, 91, 10e-12)
    assert phase_spectrum.locked_record(times, errors, 40e-9, 90, 10e-12).size == 90
    for sign in (1, -1):
        late = errors.copy()
        late[59] = sign * 11e-12
        with pytest.raises(ValueError):
            phase_spectrum.locked_record(times, late, 40e-9, 50, 10e-12)

        # One edge past the record is not read
        assert phase_spectrum.locked_record(times, late, 40e-9, 49, 10e-12).size == 49
    with pytest.raises(ValueError):
        phase_spectrum.locked_record(times[::-1], errors, 40e-9, 50, 10e-12)
    with pytest.raises(ValueError):
        phase_spectrum.locked_record(times, errors[:-1], 40e-9, 50, 10e-12)
    errors[20] = np.nan
    with pytest.raises(ValueError):
        phase_spectrum.locked_record(times, errors, 40e-9, 50, 10e-12)

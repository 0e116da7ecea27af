"""Fractional spur measurement"""

import math

import numpy as np
import pytest

from kerfrac import phase_spectrum

FREF = 250e6
RATIO = 12 + 2592 / 8192
# Low limit of the line search at F = 2592
LOW = FREF * 32 / 8192


def tone(level_dbc, freq, samples=8192, phase=0.3):
    beta = 2 * 10 ** (level_dbc / 20)
    t = np.arange(samples) / FREF
    return beta * np.sin(2 * math.pi * freq * t + phase)


@pytest.mark.parametrize("freq", [12.695e6, 12.75e6, 31.1e6])
def test_tone_at_known_level(freq):
    freq_found, level = phase_spectrum.worst_spur(tone(-40.0, freq), FREF, LOW)
    print(f"{freq_found / 1e6:.3f} MHz, {level:.3f} dBc")
    assert level == pytest.approx(-40.0, abs=0.05)
    assert freq_found == pytest.approx(freq, abs=FREF / 8192)


def test_twice_the_phase_is_6db_more():
    _, one = phase_spectrum.worst_spur(tone(-40.0, 12.7e6), FREF, LOW)
    _, two = phase_spectrum.worst_spur(2 * tone(-40.0, 12.7e6), FREF, LOW)
    assert two - one == pytest.approx(20 * math.log10(2), abs=0.02)


@pytest.mark.parametrize("order", [(-40.0, -50.0), (-50.0, -40.0)])
def test_worst_of_two_lines_in_both_orders(order):
    phase = tone(order[0], 12.7e6) + tone(order[1], 40.3e6)
    freq, level = phase_spectrum.worst_spur(phase, FREF, LOW)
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
    freq, level = phase_spectrum.worst_spur(phase, FREF, LOW)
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
        phase_spectrum.worst_spur(tone(-40.0, 12.7e6, samples=1000), FREF, LOW)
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


@pytest.mark.parametrize("fraction, expected", [(8, 244140.625), (2592, 976562.5), (4104, 244140.625),
                                                (8184, 244140.625), (4096, 125e6), (1, FREF / 8192)])
def test_pattern_frequency(fraction, expected):
    assert phase_spectrum.pattern_frequency(fraction, FREF) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("fraction", [0, 8192, -8, 8.0, True, "8"])
def test_pattern_frequency_refuses_integer_and_garbled_fractions(fraction):
    with pytest.raises(ValueError):
        phase_spectrum.pattern_frequency(fraction, FREF)


def test_lowest_line_is_half_a_bin_below_the_pattern():
    low = phase_spectrum.lowest_line(8, FREF, 4096)
    assert low == pytest.approx(244140.625 - FREF / 8192, rel=1e-12)
    with pytest.raises(ValueError):
        phase_spectrum.lowest_line(8, FREF, 1)


def test_line_at_200_khz_is_read():
    # A near-integer fraction's line lies below the 0.75 MHz that the search once started at
    phase = tone(-40.0, 0.2e6, samples=4096) + tone(-50.0, 12.7e6, samples=4096)
    low = phase_spectrum.lowest_line(6, FREF, 4096)
    freq, level = phase_spectrum.worst_spur(phase, FREF, low)
    print(f"{freq / 1e6:.4f} MHz, {level:.3f} dBc")
    assert level == pytest.approx(-40.0, abs=0.05)
    assert freq == pytest.approx(0.2e6, abs=FREF / 4096)
    _, above = phase_spectrum.worst_spur(phase, FREF, 0.75e6)
    assert above == pytest.approx(-50.0, abs=0.05)


def test_line_at_the_pattern_frequency_is_read():
    freq_line = phase_spectrum.pattern_frequency(8, FREF)
    phase = tone(-45.0, freq_line, samples=4096) + tone(-55.0, 3 * freq_line, samples=4096)
    freq, level = phase_spectrum.worst_spur(phase, FREF, phase_spectrum.lowest_line(8, FREF, 4096))
    assert level == pytest.approx(-45.0, abs=0.05)
    assert freq == pytest.approx(freq_line, abs=1.0)


@pytest.mark.parametrize("low", [0.0, -1e6, float("nan"), float("inf")])
def test_bad_low_limit_fails(low):
    with pytest.raises(ValueError):
        phase_spectrum.worst_spur(tone(-40.0, 12.7e6), FREF, low)

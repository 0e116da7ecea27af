"""Oscillator phase noise from kicks and bias-point noise"""

import math

import numpy as np
import pytest

from model import phase_noise

PERIOD = 300e-12
CHARGE = 10e-15
WIDTH = 4e-12
KICKS = 20
SPACING = 3
LEAD = 6


def ring_edges(shift_of, count=KICKS):
    """Rising edges of a ring that each kick moves by shift_of(phase) seconds (positive is late)."""
    starts = phase_noise.kick_starts(PERIOD, count, SPACING, LEAD)
    edges = np.arange(0, starts[-1] + SPACING * PERIOD + PERIOD, PERIOD) + 0.1e-12
    for start in starts:
        last = edges[edges < start][-1]
        phase = ((start + WIDTH / 2 - last) / PERIOD) % 1.0
        edges = np.where(edges > start, edges + shift_of(phase), edges)
    return edges, starts


def test_kick_starts_step_through_the_cycle():
    starts = phase_noise.kick_starts(PERIOD, 4, SPACING, LEAD)
    print(np.asarray(starts) / PERIOD)
    assert starts[0] == pytest.approx(LEAD * PERIOD)
    assert np.diff(starts) / PERIOD == pytest.approx([3.25, 3.25, 3.25])


def test_constant_late_shift_is_negative_sensitivity():
    # 0.1 ps late for a 10 fC kick: -2 pi 0.1 ps / 300 ps / 10 fC
    edges, starts = ring_edges(lambda phase: 0.1e-12)
    phases, shifts, period, window = phase_noise.kick_sensitivity(edges, starts, PERIOD, CHARGE, WIDTH, SPACING)
    expected = -2 * math.pi * 0.1e-12 / PERIOD / CHARGE
    print(shifts[:3], expected)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert shifts == pytest.approx(np.full(KICKS, expected), rel=1e-6)
    assert window[1] - window[0] == pytest.approx(PERIOD)
    assert window[1] < starts[0]


def test_sensitivity_follows_the_phase_in_order():
    # A sine sensitivity comes back sorted by phase, with its sign, and twice the shift is twice the figure
    law = lambda phase: 0.05e-12 * math.sin(2 * math.pi * phase)  # noqa: E731
    edges, starts = ring_edges(law)
    phases, shifts, _, _ = phase_noise.kick_sensitivity(edges, starts, PERIOD, CHARGE, WIDTH, SPACING)
    assert np.all(np.diff(phases) > 0)
    expected = [-2 * math.pi * law(phase) / PERIOD / CHARGE for phase in phases]
    assert shifts == pytest.approx(expected, abs=1e-3 * max(np.abs(expected)))
    double, _ = ring_edges(lambda phase: 2 * law(phase))
    moved, twice, _, _ = phase_noise.kick_sensitivity(double, starts, PERIOD, CHARGE, WIDTH, SPACING)
    expected = [-4 * math.pi * law(phase) / PERIOD / CHARGE for phase in moved]
    assert twice == pytest.approx(expected, abs=2e-3 * max(np.abs(expected)))


def test_kick_sensitivity_refuses_short_or_garbled_edges():
    edges, starts = ring_edges(lambda phase: 0.1e-12)
    with pytest.raises(ValueError):
        phase_noise.kick_sensitivity(edges[edges < starts[-1]], starts, PERIOD, CHARGE, WIDTH, SPACING)
    with pytest.raises(ValueError):
        phase_noise.kick_sensitivity(edges[::-1], starts, PERIOD, CHARGE, WIDTH, SPACING)
    garbled = edges.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        phase_noise.kick_sensitivity(garbled, starts, PERIOD, CHARGE, WIDTH, SPACING)
    with pytest.raises(ValueError):
        phase_noise.kick_sensitivity(edges[edges > 4 * PERIOD], starts, PERIOD, CHARGE, WIDTH, SPACING)


def test_bias_points_sample_the_window():
    time = np.linspace(0, 1e-9, 1001)
    points = phase_noise.bias_points(time, {"ramp": time * 1e9, "flat": np.ones_like(time)}, (0.2e-9, 0.6e-9), 4)
    assert points["ramp"] == pytest.approx([0.2, 0.3, 0.4, 0.5])
    assert points["flat"] == pytest.approx(np.ones(4))
    with pytest.raises(ValueError):
        phase_noise.bias_points(time, {"ramp": time[:-1]}, (0.2e-9, 0.6e-9), 4)
    with pytest.raises(ValueError):
        phase_noise.bias_points(time, {"ramp": time}, (0.6e-9, 1.2e-9), 4)


def test_white_and_flicker_fit():
    freqs = np.asarray(phase_noise.NOISE_FREQS)
    white, flicker = phase_noise.white_and_flicker(freqs, 2e-24 + 3e-18 / freqs)
    assert white == pytest.approx(2e-24, rel=1e-6, abs=0)
    assert flicker == pytest.approx(3e-18, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        phase_noise.white_and_flicker(freqs, np.zeros(freqs.size))
    with pytest.raises(ValueError):
        phase_noise.white_and_flicker(freqs[:-1], 2e-24 + 3e-18 / freqs)


def test_white_noise_with_constant_sensitivity():
    # L = nodes h^2 W / (2 (2 pi f)^2), halved for one sideband
    freqs = np.asarray(phase_noise.NOISE_FREQS)
    spectra = np.full((12, freqs.size), 4e-24)
    phases = np.arange(24) / 24
    level = phase_noise.oscillator_phase_noise([1e6], phases, np.full(24, 1e12), spectra)[0]
    expected = 10 * math.log10(8 * 1e24 * 4e-24 / (2 * math.pi * 1e6) ** 2 / 2)
    print(f"{level:.3f} dBc/Hz")
    assert level == pytest.approx(expected, abs=1e-6)
    doubled = phase_noise.oscillator_phase_noise([1e6], phases, np.full(24, 2e12), spectra)[0]
    assert doubled - level == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_flicker_through_a_sensitivity_without_mean_vanishes():
    # A sensitivity that averages to zero does not upconvert flicker noise
    freqs = np.asarray(phase_noise.NOISE_FREQS)
    spectra = np.tile(1e-18 / freqs, (12, 1))
    phases = np.arange(24) / 24
    odd = np.sin(2 * math.pi * phases) * 1e12
    even = np.full(24, 1e12)
    low = phase_noise.oscillator_phase_noise([1e4], phases, odd, spectra)[0]
    high = phase_noise.oscillator_phase_noise([1e4], phases, even, spectra)[0]
    print(low, high)
    assert high - low > 30


def test_noise_on_grid_is_log_interpolated():
    freqs = np.asarray(phase_noise.NOISE_FREQS)
    density = 1e-18 / freqs
    grid = np.geomspace(2e3, 5e8, 7)
    assert phase_noise.on_grid(grid, freqs, density) == pytest.approx(1e-18 / grid, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        phase_noise.on_grid(grid, freqs[::-1], density)
    with pytest.raises(ValueError):
        phase_noise.on_grid(grid, freqs, -density)


def test_level_at_reads_between_grid_points():
    grid = np.geomspace(1e4, 1e8, 5)
    level = np.array([-60.0, -80.0, -100.0, -120.0, -140.0])
    assert phase_noise.level_at(grid, level, 1e6) == pytest.approx(-100.0)
    assert phase_noise.level_at(grid, level, math.sqrt(1e6 * 1e7)) == pytest.approx(-110.0)
    with pytest.raises(ValueError):
        phase_noise.level_at(grid, level, 1e9)
    with pytest.raises(ValueError):
        phase_noise.level_at(grid, level[:-1], 1e6)


def test_kicks_given_out_of_phase_order_come_back_sorted():
    # Kicks land at 0, 3/8, 6/8, ... of the cycle, so the input is not in phase order
    law = lambda phase: 0.05e-12 * math.sin(2 * math.pi * phase)  # noqa: E731
    steps = np.array([0, 3, 6, 1, 4, 7, 2, 5]) / 8
    starts = [LEAD * PERIOD + k * SPACING * PERIOD + step * PERIOD for k, step in enumerate(steps)]
    edges = np.arange(0, starts[-1] + SPACING * PERIOD + PERIOD, PERIOD) + 0.1e-12
    for start in starts:
        last = edges[edges < start][-1]
        edges = np.where(edges > start, edges + law(((start + WIDTH / 2 - last) / PERIOD) % 1.0), edges)
    phases, shifts, _, _ = phase_noise.kick_sensitivity(edges, starts, PERIOD, CHARGE, WIDTH, SPACING)
    print("phases:", np.round(phases, 4))
    assert np.all(np.diff(phases) > 0)
    expected = [-2 * math.pi * law(phase) / PERIOD / CHARGE for phase in phases]
    assert shifts == pytest.approx(expected, abs=1e-3 * max(np.abs(expected)))


def test_noise_between_decades_is_log_interpolated():
    freqs = np.array([1e3, 1e4, 1e5])
    density = np.array([1e-20, 1e-22, 1e-23])
    found = phase_noise.on_grid(np.array([math.sqrt(1e7), math.sqrt(1e9)]), freqs, density)
    print("density between decades:", found)
    assert found == pytest.approx([1e-21, math.sqrt(1e-45)], rel=1e-9, abs=0)


def test_zero_period_or_charge_fails():
    with pytest.raises(ValueError):
        phase_noise.kick_starts(0.0, KICKS, SPACING, LEAD)
    edges, starts = ring_edges(lambda phase: 0.1e-12)
    with pytest.raises(ValueError):
        phase_noise.kick_sensitivity(edges, starts, PERIOD, 0.0, WIDTH, SPACING)

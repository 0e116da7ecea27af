"""Duty cycle measurement"""

import math

import numpy as np
import pytest

from kerfrac import duty
from kerfrac.duty import duty_cycle


def clock(duty, period=250e-12, cycles=8, edge=10e-12, step=0.5e-12, vdd=0.7):
    """Trapezoidal clock from 0 to vdd, high for duty of each period."""
    time = np.arange(0.0, cycles * period, step)
    phase = time % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip(1 - (phase - duty * period) / edge, 0, 1)
    return time, np.where(phase < duty * period, rise, fall) * vdd


@pytest.mark.parametrize("duty", [0.25, 0.40, 0.50, 0.60])
def test_known_duty(duty):
    time, wave = clock(duty)
    # edges are 10 ps ramps, so each crossing sits half an edge late on both sides
    assert duty_cycle(time, wave, 0.35) == pytest.approx(100 * duty, abs=0.1)


def test_swapped_edges():
    time, wave = clock(0.40)
    assert duty_cycle(time, 0.7 - wave, 0.35) == pytest.approx(60.0, abs=0.1)


def test_truncated_waveform_fails():
    time, wave = clock(0.40, cycles=3)
    with pytest.raises(ValueError):
        duty_cycle(time[:1200], wave[:1200], 0.35)


def test_flat_waveform_fails():
    time, _ = clock(0.40)
    with pytest.raises(ValueError):
        duty_cycle(time, np.full_like(time, 0.7), 0.35)


def test_garbled_waveform_fails():
    time, wave = clock(0.40)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        duty_cycle(time, wave, 0.35)
    with pytest.raises(ValueError):
        duty_cycle(time[::-1], wave, 0.35)


def test_length_mismatch_fails():
    time, wave = clock(0.40)
    with pytest.raises(ValueError):
        duty_cycle(time, wave[:-1], 0.35)


def ramped(duty, rise, fall, period=250e-12, cycles=8, step=0.5e-12, vdd=0.7):
    """Clock whose rising ramp starts each period and whose falling ramp starts at duty of it."""
    time = np.arange(0.0, cycles * period, step)
    phase = time % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip(1 - (phase - duty * period) / fall, 0, 1)
    return time, np.where(phase < duty * period, up, down) * vdd


def test_output_duty_at_half_supply():
    # Slow, unequal ramps: at vdd/2 the high time is half the period plus (fall - rise)/2
    time, wave = ramped(0.5, 20e-12, 80e-12)
    print(f"duty at vdd/2: {duty.output_duty(time, wave, 0.7, 0.0):.3f}%")
    assert duty.output_duty(time, wave, 0.7, 0.0) == pytest.approx(62.0, abs=0.1)
    assert duty.output_duty(time, wave, 0.7, 300e-12) == pytest.approx(62.0, abs=0.1)
    assert duty.output_duty(time, 0.7 - wave, 0.7, 0.0) == pytest.approx(38.0, abs=0.1)


def test_output_duty_with_equal_ramps_is_the_set_duty():
    time, wave = ramped(0.47, 60e-12, 60e-12)
    assert duty.output_duty(time, wave, 0.7, 0.0) == pytest.approx(47.0, abs=0.1)
    assert duty.output_duty(time, wave * 2, 1.4, 0.0) == pytest.approx(47.0, abs=0.1)


def test_output_duty_starts_after_start():
    time, wave = ramped(0.5, 20e-12, 20e-12, cycles=4)
    with pytest.raises(ValueError):
        duty.output_duty(time, wave, 0.7, 2.2 * 250e-12)
    with pytest.raises(ValueError):
        duty.output_duty(time, wave, 0.0, 0.0)


def test_output_frequency_and_target():
    time, wave = ramped(0.5, 20e-12, 80e-12)
    found = duty.output_frequency(time, wave, 0.7, 100e-12)
    assert found == pytest.approx(4.0e9, rel=1e-6)
    assert duty.near_target(found, 4.0e9 / 1.09, 0.10)
    assert not duty.near_target(found, 4.0e9 / 1.11, 0.10)
    assert not duty.near_target(found, 4.0e9 / 0.89, 0.10)
    with pytest.raises(ValueError):
        duty.near_target(math.nan, 4.0e9, 0.1)


def uneven(duties, period=250e-12, edge=10e-12, step=0.5e-12, vdd=0.7):
    """Trapezoidal clock whose cycle k is high for duties[k] of its period."""
    time = np.arange(0.0, len(duties) * period, step)
    cycle = np.minimum((time // period).astype(int), len(duties) - 1)
    phase = time - cycle * period
    high = np.asarray(duties)[cycle] * period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip(1 - (phase - high) / edge, 0, 1)
    return time, np.where(phase < high, rise, fall) * vdd


def test_settle_skips_exactly_the_first_cycles():
    # Rising edges 2 to 5 bound three whole cycles of 30%, 50% and 70%
    time, wave = uneven([0.9, 0.8, 0.3, 0.5, 0.7, 0.5])
    print(f"duty after two cycles: {duty_cycle(time, wave, 0.35):.3f}%")
    assert duty_cycle(time, wave, 0.35) == pytest.approx(50.0, abs=0.1)
    assert duty_cycle(time, wave, 0.35, settle=3) == pytest.approx(60.0, abs=0.1)
    assert duty_cycle(time, wave, 0.35, settle=1) == pytest.approx(57.5, abs=0.1)


def test_least_cycles_is_a_bound_met_exactly():
    time, wave = uneven([0.9, 0.8, 0.3, 0.5, 0.7, 0.5])
    assert duty_cycle(time, wave, 0.35, least=3) == pytest.approx(50.0, abs=0.1)
    with pytest.raises(ValueError):
        duty_cycle(time, wave, 0.35, least=4)
    with pytest.raises(ValueError):
        duty_cycle(time, wave, 0.35, settle=4, least=2)


def test_cycle_without_a_fall_fails():
    # A runt that only reaches the level gives a rising crossing and no falling one
    time = np.arange(12) * 10e-12
    wave = np.array([0.0, 0.7, 0.0, 0.7, 0.0, 0.35, 0.0, 0.7, 0.0, 0.7, 0.0, 0.7])
    with pytest.raises(ValueError):
        duty_cycle(time, wave, 0.35, settle=0)


def test_output_frequency_reads_half_the_supply():
    # The first rising edge ramps over 80 ps and the others over 20 ps, so the span
    # between the first and last crossings depends on the level: 4 periods less 30 ps at vdd/2
    corners = [0.0, 100e-12, 180e-12, 225e-12, 245e-12]
    levels = [0.0, 0.0, 0.7, 0.7, 0.0]
    for k in range(1, 5):
        begin = 100e-12 + 250e-12 * k
        corners += [begin, begin + 20e-12, begin + 125e-12, begin + 145e-12]
        levels += [0.0, 0.7, 0.7, 0.0]
    time = np.arange(0.0, 1.35e-9, 0.5e-12)
    wave = np.interp(time, corners, levels)
    found = duty.output_frequency(time, wave, 0.7, 0.0)
    print(f"frequency with a slow first edge: {found / 1e9:.5f} GHz")
    assert found == pytest.approx(4 / (1e-9 - 30e-12), rel=1e-6)


def test_output_frequency_refuses_a_supply_of_zero():
    time, wave = ramped(0.5, 20e-12, 20e-12)
    with pytest.raises(ValueError):
        duty.output_frequency(time, wave - 0.35, 0.0, 0.0)
    with pytest.raises(ValueError):
        duty.output_duty(time, wave - 0.35, 0.0, 0.0)

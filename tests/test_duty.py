"""Duty cycle measurement"""

import numpy as np
import pytest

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

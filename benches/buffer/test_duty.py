"""Checks of the duty measurement"""

import importlib.util
import pathlib

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("buffer_bench", HERE / "bench.py")
buffer_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(buffer_bench)
BenchError = buffer_bench.BenchError


def square(duty, period=250e-12, cycles=8, edge=10e-12, step=0.5e-12):
    """Trapezoidal clock from 0 to 0.7 V with a known duty cycle."""
    time = np.arange(0.0, cycles * period, step)
    phase = (time % period) / period
    high = duty * period
    rise = np.clip((time % period) / edge, 0, 1)
    fall = np.clip(1 - ((time % period) - high) / edge, 0, 1)
    wave = np.where(phase * period < high, rise, fall) * 0.7
    return time, wave


def test_known_duty():
    time, wave = square(0.40)
    assert buffer_bench.duty_cycle(time, wave, 0.35) == pytest.approx(40.0, abs=0.2)


def test_swapped_edges():
    time, wave = square(0.40)
    assert buffer_bench.duty_cycle(time, 0.7 - wave, 0.35) == pytest.approx(60.0, abs=0.2)


def test_truncated_waveform_fails():
    time, wave = square(0.40, cycles=3)
    with pytest.raises(BenchError):
        buffer_bench.duty_cycle(time[:300], wave[:300], 0.35)


def test_flat_waveform_fails():
    time, _ = square(0.40)
    with pytest.raises(BenchError):
        buffer_bench.duty_cycle(time, np.full_like(time, 0.7), 0.35)

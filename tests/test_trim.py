"""Converter gain trim figures"""

import math

import numpy as np
import pytest

from kerfrac import trim

RESET = 40e-12


def test_worst_seed_takes_the_largest_offset_in_both_orders():
    small = ([0.01, -0.02, 0.005], 0.1e-12)
    large = ([0.01, 0.03, -0.05], -0.3e-12)
    for seeds, index in (([small, large], 1), ([large, small], 0)):
        worst = trim.worst_seed(seeds, RESET)
        print(worst)
        assert worst["index"] == index
        assert worst["offset"] == pytest.approx(0.05 * RESET + 0.3e-12)
        assert worst["share"] == pytest.approx(-0.05)
        assert worst["arbiter"] == pytest.approx(-0.3e-12)


def test_worst_seed_adds_magnitudes():
    # A large arbiter offset wins over a larger share times the reset pulse
    seeds = [([0.02], 0.0), ([-0.001], 1.0e-12)]
    worst = trim.worst_seed(seeds, RESET)
    assert worst["index"] == 1
    assert worst["offset"] == pytest.approx(0.001 * RESET + 1.0e-12)


@pytest.mark.parametrize("seeds", [[], "ab", [([float("nan")], 0.0)], [([], 0.0)], [([0.01], float("inf"))]])
def test_worst_seed_refuses_bad_input(seeds):
    with pytest.raises(ValueError):
        trim.worst_seed(seeds, RESET)


def test_model_offsets_add():
    assert trim.model_offsets(0.03, 0.2e-12) == (0.03, pytest.approx(-0.2e-12))
    assert trim.model_offsets(0.03, -0.2e-12) == (0.03, pytest.approx(-0.2e-12))
    assert trim.model_offsets(-0.03, 0.2e-12) == (-0.03, pytest.approx(0.2e-12))
    assert trim.model_offsets(-0.03, -0.2e-12) == (-0.03, pytest.approx(0.2e-12))


@pytest.mark.parametrize("share, arbiter", [(float("nan"), 0.0), (0.01, float("inf")), (0.7, 0.0), (-0.5, 0.0)])
def test_model_offsets_refuse_bad_input(share, arbiter):
    with pytest.raises(ValueError):
        trim.model_offsets(share, arbiter)


def test_dead_zone():
    # 3.36 ps over 325 ps is 2.07%, or 42 words of 2048
    zone = trim.dead_zone(3.36e-12, 325e-12)
    assert zone == pytest.approx(0.02068, abs=1e-5)
    assert round(zone * 2048) == 42
    assert trim.dead_zone(0.0, 325e-12) == 0.0
    for offset, period in ((-1e-12, 325e-12), (1e-12, 0.0), (float("nan"), 325e-12)):
        with pytest.raises(ValueError):
            trim.dead_zone(offset, period)


def test_gain_record():
    times = np.arange(10) * 4e-9
    gains = [2048, 2047, 2046, 2046, 2045, 2046, 2047, 2047, 2048, 2049]
    record = trim.gain_record(times, gains, 16e-9)
    assert record == {"first": 2045, "last": 2049, "least": 2045, "largest": 2049, "changes": 4}


@pytest.mark.parametrize("gains", [[2048, 2048.5, 2048], [2048, 1791, 2048], [2048, 2305, 2048],
                                   [2048, float("nan"), 2048], [2048, 2048]])
def test_gain_record_refuses_bad_words(gains):
    with pytest.raises(ValueError):
        trim.gain_record(np.arange(3) * 4e-9, gains, 0.0)


def test_gain_record_refuses_short_or_unordered_records():
    with pytest.raises(ValueError):
        trim.gain_record([0.0, 4e-9, 8e-9], [2048, 2048, 2048], 8e-9)
    with pytest.raises(ValueError):
        trim.gain_record([0.0, 8e-9, 4e-9], [2048, 2048, 2048], 0.0)
    assert math.isclose(trim.gain_record([0.0, 4e-9], [2048, 2047], 0.0)["changes"], 1)

"""Band figures of the ring oscillator"""

import math

import numpy as np
import pytest

from kerfrac import ring

WINDOW = (0.2, 0.5)


def bands(count=16, bottom=1.0e9, ratio=1.2, span=1.5):
    """Bands whose bottoms rise by ratio and whose tops are span times their bottoms."""
    lows = [bottom * ratio ** k for k in range(count)]
    return lows, [span * low for low in lows]


def test_overlap_known():
    # top 3.0, next bottom 2.4: 20% of 3.0
    assert ring.overlaps([2.0e9, 2.4e9], [3.0e9, 3.6e9]) == pytest.approx([20.0])


def test_overlap_gap_is_negative():
    assert ring.overlaps([2.0e9, 3.3e9], [3.0e9, 4.0e9]) == pytest.approx([-10.0])


def test_overlap_each_pair():
    lows, highs = bands(count=4)
    assert ring.overlaps(lows, highs) == pytest.approx([100 * (1 - 1.2 / 1.5)] * 3)


def test_overlap_refuses_bad_input():
    with pytest.raises(ValueError):
        ring.overlaps([2.0e9, 2.4e9], [3.0e9])
    with pytest.raises(ValueError):
        ring.overlaps([2.0e9, float("nan")], [3.0e9, 3.6e9])
    with pytest.raises(ValueError):
        ring.overlaps([3.0e9, 2.4e9], [2.0e9, 3.6e9])
    with pytest.raises(ValueError):
        ring.overlaps([2.0e9], [3.0e9])


def test_control_for_ends_and_middle():
    assert ring.control_for(2.0e9, WINDOW, 2.0e9, 4.5e9) == pytest.approx(0.2)
    assert ring.control_for(4.5e9, WINDOW, 2.0e9, 4.5e9) == pytest.approx(0.5)
    assert ring.control_for(3.0e9, WINDOW, 2.0e9, 4.5e9) == pytest.approx(0.35)
    assert ring.control_for(1.9e9, WINDOW, 2.0e9, 4.5e9) is None


def test_picked_band_nearest_middle():
    lows, highs = bands()
    # band k is centred, in ln f, on 1.2^k * sqrt(1.5) GHz
    for band in (3, 7, 12):
        assert ring.picked_band(1.0e9 * 1.2 ** band * math.sqrt(1.5), WINDOW, lows, highs) == band


def test_picked_band_does_not_depend_on_order_of_ties():
    lows, highs = [2.0e9, 2.2e9], [3.0e9, 3.3e9]
    assert ring.picked_band(2.5e9, WINDOW, lows, highs) == 0
    assert ring.picked_band(2.75e9, WINDOW, lows, highs) == 1


def test_picked_band_outside_every_band_fails():
    lows, highs = bands(count=4)
    with pytest.raises(ValueError):
        ring.picked_band(10e9, WINDOW, lows, highs)


def test_acquisition_period_known():
    # one band from 2 to 4.5 GHz with a 5 GHz top: 2.0 GHz divides by 8, so 8 / 5 GHz
    period, (band, target) = ring.acquisition_period(WINDOW, [2.0e9], [4.5e9], {0: 5.0e9}, 250e6,
                                                     np.arange(2.0e9, 4.0e9 + 1, 1e8))
    assert period == pytest.approx(1.6e-9)
    assert (band, target) == (0, pytest.approx(2.0e9))


def test_acquisition_period_least_over_bands():
    # band 0 serves the low targets from a slow top, band 1 the high ones from a fast top
    lows, highs = [1.9e9, 3.0e9], [3.2e9, 4.5e9]
    targets = np.arange(2.0e9, 4.0e9 + 1, 1e7)
    slow_first = ring.acquisition_period(WINDOW, lows, highs, {0: 3.5e9, 1: 9.0e9}, 250e6, targets)
    fast_first = ring.acquisition_period(WINDOW, lows, highs, {0: 9.0e9, 1: 3.5e9}, 250e6, targets)
    # band 1 is picked from about 3.1 GHz, where N.F passes 12
    assert slow_first[0] == pytest.approx(12 / 9.0e9)
    assert slow_first[1][0] == 1
    assert fast_first[0] == pytest.approx(8 / 9.0e9)
    assert fast_first[1][0] == 0


def test_acquisition_period_needs_picked_top():
    with pytest.raises(ValueError):
        ring.acquisition_period(WINDOW, [2.0e9], [4.5e9], {}, 250e6, [3.0e9])
    with pytest.raises(ValueError):
        ring.acquisition_period(WINDOW, [2.0e9], [4.5e9], {0: 5e9}, 250e6, [])


def stages(frequency=4.0e9, length=3e-9, step=0.5e-12, amplitude=0.6):
    """Four differential stage outputs a quarter period apart, as a running ring shows."""
    time = np.arange(0.0, length, step)
    return time, [amplitude * np.sin(2 * np.pi * (frequency * time - k / 8)) for k in range(4)]


def test_stage_frequency_from_a_short_window():
    time, differences = stages()
    found = ring.stage_frequency(time, differences, (1e-9, 1e-9 + 1.3 / 4.0e9))
    print(f"{len(found)} estimates from {min(found) / 1e9:.4f} to {max(found) / 1e9:.4f} GHz")
    assert len(found) >= 2
    assert ring.settled(found) == pytest.approx(4.0e9, rel=1e-4)


def test_stage_frequency_too_short_a_window_gives_none():
    time, differences = stages()
    assert ring.stage_frequency(time, differences, (1e-9, 1e-9 + 0.5 / 4.0e9)) is None


def test_stage_frequency_refuses_bad_input():
    time, differences = stages()
    with pytest.raises(ValueError):
        ring.stage_frequency(time, [differences[0][:-1]], (1e-9, 2e-9))
    with pytest.raises(ValueError):
        ring.stage_frequency(time, differences, (2e-9, 1e-9))


def test_settled_needs_agreement():
    assert ring.settled([4.0e9, 4.02e9]) == pytest.approx(4.01e9)
    assert ring.settled([4.02e9, 4.0e9]) == pytest.approx(4.01e9)
    for found in ([4.0e9, 4.1e9], [4.1e9, 4.0e9], [4.0e9, math.nan], [], [-4.0e9, -4.0e9]):
        with pytest.raises(ValueError):
            ring.settled(found)


def test_spans():
    assert ring.spans([2.0e9, 3.0e9], [3.0e9, 3.3e9]) == pytest.approx([50.0, 10.0])
    with pytest.raises(ValueError):
        ring.spans([3.0e9], [2.0e9])


def test_change_ppm_sign_and_scale():
    assert ring.change_ppm(7.899301e9, 7.905347e9) == pytest.approx(-764.8, abs=0.1)
    assert ring.change_ppm(7.905347e9, 7.899301e9) == pytest.approx(765.4, abs=0.1)
    with pytest.raises(ValueError):
        ring.change_ppm(math.nan, 7.9e9)
    with pytest.raises(ValueError):
        ring.change_ppm(7.9e9, 0.0)

"""Band figures of the ring oscillator"""

import math
import pathlib
import random
import subprocess

import numpy as np
import pytest

from kerfrac import ring

WINDOW = (0.2, 0.5)
ROOT = pathlib.Path(__file__).resolve().parents[1]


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


def held(target, lows, highs):
    return [256 * math.sqrt(low * high) / target for low, high in zip(lows, highs)]


# Band search replay, known answers
def test_band_search_keeps_bits_of_slow_bands():
    # bands 0 to 5 count at most 256, so the search ends on 5 and checks 6
    counts = [250 - k for k in range(6)] + [300 + k for k in range(10)]
    assert ring.band_search(counts) == 5
    counts[5] = 255
    counts[6] = 256.5
    assert ring.band_search(counts) == 6


def test_band_search_last_trial_fast_checks_slower_neighbour():
    # the search ends on band 6 (fast), so band 5 is counted
    counts = [100] * 5 + [250, 258] + [400] * 9
    assert ring.band_search(counts) == 6
    counts[6] = 263
    assert ring.band_search(counts) == 5


def test_band_search_tie_keeps_the_first_trial():
    # the last trial, band 5, is kept when its neighbour is exactly as far from 256
    assert ring.band_search([100] * 5 + [250, 262] + [400] * 9) == 5
    assert ring.band_search([100] * 5 + [244, 256] + [400] * 9) == 6
    # and the same when the last trial was the faster one, band 6
    assert ring.band_search([100] * 5 + [250, 262, 400] + [400] * 8) == 5
    assert ring.band_search([100] * 6 + [256, 262] + [400] * 8) == 6


def test_band_search_ends_of_the_table():
    # every band slow: band 15, with no neighbour counted
    assert ring.band_search([100 + k for k in range(16)]) == 15
    assert ring.band_search([300] + [200] * 15) == 15
    # every band fast: the search ends on band 1 and counts band 0
    assert ring.band_search([300 + k for k in range(16)]) == 0
    assert ring.band_search([300] * 16) == 1


def test_band_search_counts_exactly_256_is_slow():
    counts = [200 + 8 * k for k in range(16)]
    assert counts[7] == 256
    assert ring.band_search(counts) == 7


def test_band_search_refuses_bad_counts():
    for counts in ([256] * 15, [256] * 17, [256] * 15 + [-1], [256] * 15 + [4096], [256] * 15 + [float("nan")]):
        with pytest.raises(ValueError):
            ring.band_search(counts)
        with pytest.raises(ValueError):
            ring.band_search(counts[::-1])
    with pytest.raises(ValueError):
        ring.band_search(lambda band: float("inf"))
    with pytest.raises(ValueError):
        ring.band_search(lambda band: "256")
    with pytest.raises(ValueError):
        ring.band_search(lambda band: 4096)


def test_band_search_counts_only_the_bands_it_visits():
    counts = [200 + 8 * k for k in range(16)]
    visited = []

    def count(band):
        visited.append(band)
        return counts[band]

    assert ring.band_search(count) == ring.band_search(counts) == 7
    assert sorted(set(visited)) == [4, 6, 7, 8]
    assert len(visited) == len(set(visited))


# Band search replay against Icarus on the RTL
def icarus_bands(tmp_path, tables):
    hexfile = tmp_path / "counts.hex"
    hexfile.write_text("".join(f"{count:03x}\n" for table in tables for count in table))
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pband_search_tb.CASES={len(tables)}", "-o", str(image),
                    str(ROOT / "rtl" / "band_search.sv"), str(ROOT / "tests" / "band_search_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+counts={hexfile}"], check=True, capture_output=True, text=True)
    lines = run.stdout.splitlines()
    assert "end" in lines
    chosen = [int(line.split()[3]) for line in lines if line.startswith("case ")]
    assert len(chosen) == len(tables)
    return chosen


def test_band_search_matches_the_rtl(tmp_path):
    generator = random.Random(7)
    tables = [
        [100 + k for k in range(16)],
        [300 + k for k in range(16)],
        [300] + [200] * 15,
        [300] * 16,
        [100] * 5 + [250, 262] + [400] * 9,
        [100] * 5 + [244, 256] + [400] * 9,
        [100] * 6 + [256, 262] + [400] * 8,
        [200 + 8 * k for k in range(16)],
    ]
    # bands rising by 3 to 25% from a random bottom, and unordered counts
    for _ in range(60):
        bottom = generator.uniform(120, 300)
        table = [bottom]
        for _ in range(15):
            table.append(table[-1] * generator.uniform(1.03, 1.25))
        tables.append([min(int(count), 4095) for count in table])
    for _ in range(40):
        tables.append([generator.randint(230, 285) for _ in range(16)])
    expected = [ring.band_search(table) for table in tables]
    assert icarus_bands(tmp_path, tables) == expected


# Band choice on a band table
def test_picked_band_is_the_rtl_choice_at_held_vctrl():
    lows, highs = bands()
    for target in np.arange(2.0e9, 4.0e9, 7.3e6):
        assert ring.picked_band(target, WINDOW, lows, highs) == ring.band_search(held(target, lows, highs))


def test_picked_band_at_band_centres():
    lows, highs = bands()
    # band k is centred, in ln f, on 1.2^k * sqrt(1.5) GHz
    for band in (3, 7, 12):
        assert ring.picked_band(1.0e9 * 1.2 ** band * math.sqrt(1.5), WINDOW, lows, highs) == band


def test_picked_band_lower_band_where_the_middle_rule_differs():
    # Between bands of centres A and 1.2 A, the middle of the window moves to the upper band
    # above 1.0954 A, and the nearer count only above 1.1 A
    lows, highs = bands()
    centre = 1.0e9 * 1.2 ** 5 * math.sqrt(1.5)
    assert ring.picked_band(1.098 * centre, WINDOW, lows, highs) == 5
    assert ring.picked_band(1.102 * centre, WINDOW, lows, highs) == 6
    assert ring.picked_band(1.093 * centre, WINDOW, lows, highs) == 5


def test_held_counts_known():
    # a band from 2 to 4.5 GHz runs at 3 GHz at the window's middle: 256 at 3 GHz, 384 at 2 GHz
    lows, highs = [2.0e9] * 16, [4.5e9] * 16
    assert ring.held_counts(3.0e9, WINDOW, lows, highs) == pytest.approx([256.0] * 16)
    assert ring.held_counts(2.0e9, WINDOW, lows, highs) == pytest.approx([384.0] * 16)


def test_window_count_known():
    # 256 at the target, in proportion to the oscillator, and not symmetric in its arguments
    assert ring.window_count(3.0e9, 3.0e9) == pytest.approx(256.0)
    assert ring.window_count(6.0e9, 3.0e9) == pytest.approx(512.0)
    assert ring.window_count(2.0e9, 3.0e9) == pytest.approx(512.0 / 3)
    assert ring.window_count(3.0e9, 2.0e9) == pytest.approx(384.0)
    # band 7 at 1.87 GHz with N.F = 8.0 in force
    assert ring.window_count(1.87e9, 8.0 * 250e6) == pytest.approx(239.36)


def test_window_count_refuses_bad_input():
    for freq, target in ((0.0, 3e9), (3e9, 0.0), (-3e9, 3e9), (float("nan"), 3e9), (3e9, float("inf")), ("3e9", 3e9)):
        with pytest.raises(ValueError):
            ring.window_count(freq, target)


def test_picked_band_needs_sixteen_bands_and_a_band_that_reaches():
    lows, highs = bands(count=4)
    with pytest.raises(ValueError):
        ring.picked_band(2.0e9, WINDOW, lows, highs)
    lows, highs = bands()
    with pytest.raises(ValueError):
        ring.picked_band(100e9, WINDOW, lows, highs)
    # a narrow band 0 that the search picks but that cannot reach a target below its window
    with pytest.raises(ValueError):
        ring.picked_band(0.9e9, WINDOW, lows, highs)


def test_acquisition_period_known():
    # sixteen equal bands from 2 to 4.5 GHz with a 5 GHz top: 2.0 GHz divides by 8, so 8 / 5 GHz.
    # Below 3 GHz every band counts fast and the search ends on band 1, which ties with band 0.
    lows, highs = [2.0e9] * 16, [4.5e9] * 16
    period, (band, target) = ring.acquisition_period(WINDOW, lows, highs, {1: 5.0e9, 15: 5.0e9}, 250e6,
                                                     np.arange(2.0e9, 4.0e9 + 1, 1e8))
    assert period == pytest.approx(1.6e-9)
    assert (band, target) == (1, pytest.approx(2.0e9))


def test_acquisition_period_least_over_bands():
    lows, highs = bands(bottom=1.0e9)
    targets = np.arange(2.0e9, 4.0e9 + 1, 1e7)
    picked = sorted({ring.picked_band(target, WINDOW, lows, highs) for target in targets})
    low = ring.picked_band(2.0e9, WINDOW, lows, highs)
    fast = {band: 9.0e9 for band in picked}
    period, (band, target) = ring.acquisition_period(WINDOW, lows, highs, fast, 250e6, targets)
    assert period == pytest.approx(8 / 9.0e9)
    assert (band, target) == (low, pytest.approx(2.0e9))

    # with the lowest band slow, the next band's first target sets it, at N = 9
    slow = dict(fast)
    slow[low] = 3.5e9
    period, (band, target) = ring.acquisition_period(WINDOW, lows, highs, slow, 250e6, targets)
    assert period == pytest.approx(9 / 9.0e9)
    assert band == low + 1 and 2.25e9 <= target < 2.5e9
    assert ring.picked_band(target - 1e7, WINDOW, lows, highs) == low


def test_acquisition_period_needs_picked_top():
    lows, highs = bands()
    with pytest.raises(ValueError):
        ring.acquisition_period(WINDOW, lows, highs, {}, 250e6, [3.0e9])
    with pytest.raises(ValueError):
        ring.acquisition_period(WINDOW, lows, highs, {band: 5e9 for band in range(16)}, 250e6, [])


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


def test_stage_frequency_needs_two_kinds_seen_twice():
    # One stage over 1.3 periods from just before a rising crossing: two rises and one fall
    time, differences = stages()
    window = (1e-9 - 0.1 / 4.0e9, 1e-9 + 1.2 / 4.0e9)
    assert ring.stage_frequency(time, differences[:1], window) is None
    assert len(ring.stage_frequency(time, differences[:2], window)) >= 2


def test_settled_takes_the_mean_within_the_spread():
    assert ring.settled([4.0e9, 4.039e9]) == pytest.approx(4.0195e9, rel=1e-12)
    assert ring.settled([4.039e9, 4.0e9, 4.0e9, 4.0e9]) == pytest.approx(4.00975e9, rel=1e-12)
    with pytest.raises(ValueError):
        ring.settled([4.0e9, 4.05e9])
    with pytest.raises(ValueError):
        ring.settled([4.05e9, 4.0e9], spread=0.01)

"""Band search of the loop bench's fit"""

import math

import pytest

from kerfrac import ring
from kerfrac.bench import load_bench

loop = load_bench("loop")
COUNT_LEVEL = 0.35


class FakeSetup:
    vdd = 0.7


# Bands 7 and 8 run at 1.87 and 2.135 GHz with VCTRL at vdd/2, and 2.0 GHz (N.F = 8.0) lies
# between their geometric and arithmetic means: the nearer count is band 7's.
def middle_of(band):
    return 1.87e9 * (2.135 / 1.87) ** (band - 7)


def law(band, v):
    return middle_of(band) * (1 + 2 * (v - COUNT_LEVEL))


def fake_fit():
    fit = loop.Fit(FakeSetup())
    runs = []

    def staircase(band, levels, lowest_hz, name=None):
        runs.append((band, tuple(round(level, 6) for level in levels), name))
        return [law(band, level) for level in levels]

    fit.staircase = staircase
    return fit, runs


def test_search_picks_the_lower_band_at_nf_8():
    fit, runs = fake_fit()
    target = 8.0 * loop.FREF
    band, vctrl, _ = fit.search(target)
    print(f"band {band}, VCTRL {vctrl:.4f} V, runs {runs}")

    # The middle of the window in ln f would take band 8
    assert min((7, 8), key=lambda b: abs(math.log(target / middle_of(b)))) == 8
    assert band == 7
    assert vctrl == pytest.approx(COUNT_LEVEL + (target / middle_of(7) - 1) / 2, abs=1e-9)


def test_search_counts_only_visited_bands_at_vdd_half():
    fit, runs = fake_fit()
    fit.search(8.0 * loop.FREF)
    counts = [run for run in runs if len(run[1]) == 1]
    print(f"count runs {counts}")
    assert [run[0] for run in counts] == [8, 4, 6, 7]
    assert all(run[1] == (COUNT_LEVEL,) for run in counts)

    # Only the picked band runs at the three search levels
    assert [run[0] for run in runs if len(run[1]) == 3] == [7]


def test_search_agrees_with_the_replay_over_the_range():
    fit, runs = fake_fit()
    for ratio in (8.0, 9.5, 12.31640625, 15.31640625, 16.0):
        target = ratio * loop.FREF
        expected = ring.band_search([ring.window_count(middle_of(band), target) for band in range(16)])
        band, _, _ = fit.search(target)
        print(f"N.F {ratio}: band {band}")
        assert band == expected

    # Every band is counted once however many targets share it
    counted = [run[0] for run in runs if len(run[1]) == 1]
    assert len(counted) == len(set(counted))


def test_fit_bands_refines_each_picked_band():
    fit, runs = fake_fit()
    targets = [8.0 * loop.FREF, 16.0 * loop.FREF]
    fit.fit_bands(targets)
    assert [fit.fitted[target]["band"] for target in targets] == [7, 13]
    for target in targets:
        curve = fit.fitted[target]
        c0, c1, c2 = curve["coeffs"]
        assert c0 + c1 * curve["vctrl"] + c2 * curve["vctrl"] ** 2 == pytest.approx(target)
    assert fit.band_curve(targets[0]) is fit.fitted[targets[0]]

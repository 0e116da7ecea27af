"""Reference current over the supply"""

import numpy as np
import pytest

from kerfrac.bias_figures import startup_share_pct, supply_spread_pct

SUPPLIES = np.linspace(0.665, 0.735, 15)
NOMINAL = 0.700


def sweep(low_pct, high_pct, current=10e-6):
    """Currents that move linearly from low_pct at 0.665 V through 0 at 0.700 V to high_pct at 0.735 V."""
    share = np.where(SUPPLIES < NOMINAL, low_pct * (NOMINAL - SUPPLIES) / 0.035,
                     high_pct * (SUPPLIES - NOMINAL) / 0.035)
    return current * (1 + share / 100)


def test_flat_current_has_no_spread():
    assert supply_spread_pct(SUPPLIES, np.full(15, 10e-6), NOMINAL) == 0.0


@pytest.mark.parametrize("low, high, spread", [(-2.0, 1.0, 2.0), (1.0, -2.0, 2.0), (-1.0, 2.5, 2.5), (2.5, -1.0, 2.5)])
def test_known_spread_either_end(low, high, spread):
    found = supply_spread_pct(SUPPLIES, sweep(low, high), NOMINAL)
    print(f"{low:+.1f}% at 0.665 V, {high:+.1f}% at 0.735 V: spread {found:.4f}%")
    assert found == pytest.approx(spread, rel=1e-9)


def test_spread_is_taken_from_the_nominal_point():
    # Against the point after the nominal one this sweep reads 2.14%, against the first one 3.06%
    assert supply_spread_pct(SUPPLIES, sweep(-2.0, 1.0), NOMINAL) == pytest.approx(2.0, rel=1e-9)


def test_other_nominal_supply():
    currents = sweep(-2.0, 1.0)
    expected = 100 * (1 - currents[0] / currents[8])
    assert supply_spread_pct(SUPPLIES, currents, 0.705) == pytest.approx(expected, rel=1e-9)


def test_doubled_current_reads_100_pct():
    currents = np.full(15, 10e-6)
    currents[-1] *= 2
    assert supply_spread_pct(SUPPLIES, currents, NOMINAL) == pytest.approx(100.0, rel=1e-12)


def test_halved_current_reads_50_pct():
    currents = np.full(15, 10e-6)
    currents[0] /= 2
    assert supply_spread_pct(SUPPLIES, currents, NOMINAL) == pytest.approx(50.0, rel=1e-12)


def test_sign_of_the_current_does_not_matter():
    currents = sweep(-1.5, 0.5)
    assert supply_spread_pct(SUPPLIES, -currents, NOMINAL) == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("supplies, currents, nominal", [
    (SUPPLIES, np.full(14, 10e-6), NOMINAL),                           # one current missing
    (SUPPLIES[::-1], np.full(15, 10e-6), NOMINAL),                     # supply falling
    (SUPPLIES, np.full(15, 10e-6), 0.6),                               # nominal supply not swept
    (SUPPLIES, np.where(SUPPLIES < 0.7, 10e-6, -10e-6), NOMINAL),      # sign changes
    (SUPPLIES, np.where(SUPPLIES < 0.7, 10e-6, 0.0), NOMINAL),         # current stops
    (SUPPLIES, np.r_[np.full(14, 10e-6), np.nan], NOMINAL),           # not a number
    (SUPPLIES, np.r_[np.full(14, 10e-6), np.inf], NOMINAL),           # infinite
    (SUPPLIES, ["10u"] * 15, NOMINAL),                                 # text
    ([0.7], [10e-6], NOMINAL),                                         # a single point
    ([], [], NOMINAL),                                                 # nothing
])
def test_bad_sweep_raises(supplies, currents, nominal):
    with pytest.raises(ValueError):
        supply_spread_pct(supplies, currents, nominal)


def test_known_startup_share():
    currents = np.full(15, 10e-6)
    startup = np.full(15, 1e-9)
    assert startup_share_pct(startup, currents) == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_share_is_the_worst_point(order):
    # The largest start-up current sits where the reference is not the largest
    currents = np.linspace(9e-6, 11e-6, 15)[::order]
    startup = np.linspace(1e-9, 4e-9, 15)[::order]
    found = startup_share_pct(startup, currents)
    print(f"order {order}: worst start-up share {found:.6f}%")
    assert found == pytest.approx(100 * 4e-9 / 11e-6, rel=1e-9)

    # Against a reference current of the other end the share is 4/9 instead of 4/11
    assert found != pytest.approx(100 * 4e-9 / 9e-6, rel=1e-3)


def test_startup_share_of_either_sign():
    currents = np.full(15, -10e-6)
    startup = np.r_[np.full(14, 1e-9), -2e-9]
    assert startup_share_pct(startup, currents) == pytest.approx(0.02, rel=1e-9)


def test_startup_share_doubles_with_the_current():
    currents = np.full(15, 10e-6)
    assert startup_share_pct(np.full(15, 2e-9), currents) == pytest.approx(2 * startup_share_pct(np.full(15, 1e-9), currents),
                                                                          rel=1e-12)


@pytest.mark.parametrize("startup, currents", [
    (np.full(14, 1e-9), np.full(15, 10e-6)),                           # one point missing
    (np.full(15, 1e-9), np.r_[np.full(14, 10e-6), 0.0]),               # reference stops
    (np.full(15, 1e-9), np.r_[np.full(14, 10e-6), -10e-6]),            # reference changes sign
    (np.r_[np.full(14, 1e-9), np.nan], np.full(15, 10e-6)),            # not a number
    (np.full(15, 1e-9), np.r_[np.full(14, 10e-6), np.inf]),            # infinite
    (None, np.full(15, 10e-6)),                                        # nothing measured
])
def test_bad_startup_raises(startup, currents):
    with pytest.raises(ValueError):
        startup_share_pct(startup, currents)

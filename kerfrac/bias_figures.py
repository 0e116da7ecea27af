"""Reference current over the supply"""

import numpy as np

from kerfrac.measure import worst

# A sweep point counts as the nominal supply when it lies this close to it
SUPPLY_TOLERANCE = 1e-4


def _points(values, name, count=None):
    """Finite 1-D float array, of count values when count is given."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not numeric") from None
    if array.dtype.kind not in "biuf" or array.ndim != 1:
        raise ValueError(f"{name}: not a 1-D series of numbers")
    array = array.astype(float)
    if array.size < 2:
        raise ValueError(f"{name}: {array.size} values, at least 2 needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: value not finite")
    if count is not None and array.size != count:
        raise ValueError(f"{name}: {array.size} values, {count} expected")
    return array


def _one_sign(currents, name):
    """Currents of one sign and none zero, as magnitudes."""
    if np.all(currents > 0):
        return currents
    if np.all(currents < 0):
        return -currents
    raise ValueError(f"{name}: zero or of both signs")


def supply_spread_pct(supplies, currents, nominal):
    """Largest change of a current over a supply sweep, in percent of its value at the nominal supply.

    The sweep must rise through its points and hold the nominal supply as one of them.
    """
    supplies = _points(supplies, "supplies")
    if np.any(np.diff(supplies) <= 0):
        raise ValueError("supplies: do not rise")
    currents = _one_sign(_points(currents, "currents", supplies.size), "currents")
    nominal = float(nominal)
    at = np.flatnonzero(np.abs(supplies - nominal) <= SUPPLY_TOLERANCE)
    if at.size != 1:
        raise ValueError(f"supplies: {at.size} points at the nominal {nominal:.4f} V")
    return 100 * worst(np.abs(currents / currents[at[0]] - 1), "max")


def startup_share_pct(startup, currents):
    """Largest start-up device current over the sweep, in percent of the reference current at the same point."""
    currents = _one_sign(_points(currents, "currents"), "currents")
    startup = _points(startup, "start-up currents", currents.size)
    return 100 * worst(np.abs(startup) / currents, "max")

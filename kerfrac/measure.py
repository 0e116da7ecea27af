"""Waveform measurements"""

import math
from collections.abc import Mapping

import numpy as np


def _series(values, name, least=2):
    """Return values as a finite 1-D float array of at least `least` points."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not numeric") from None

    # Refuse strings and objects, which numpy would otherwise convert or keep
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name}: not numeric")
    array = array.astype(float)
    if array.ndim != 1:
        raise ValueError(f"{name}: not a 1-D series")
    if array.size < least:
        raise ValueError(f"{name}: {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: value not finite")
    return array


def _increasing(values, name, least=2):
    array = _series(values, name, least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: does not increase")
    return array


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples."""
    t = _increasing(t, "time")
    v = _series(v, "signal")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, signal {v.size}")
    level = _series([level], "level", least=1)[0]

    # Find the sample pairs that straddle the level
    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    elif edge == "fall":
        index = np.flatnonzero((before > level) & (after <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Interpolate within each pair
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(times):
    """Intervals between successive edges."""
    return np.diff(_increasing(times, "edges"))


def frequency(times):
    """Mean frequency from the first edge to the last."""
    times = _increasing(times, "edges")
    return float((times.size - 1) / (times[-1] - times[0]))


def phase_errors(ref_edges, fb_edges):
    """FB edge time minus REF edge time, for each REF edge.

    Each REF edge is paired with the nearest FB edge, which must lie within
    half the median reference period.
    """
    ref = _increasing(ref_edges, "REF edges")
    fb = _increasing(fb_edges, "FB edges", least=1)
    half_period = 0.5 * np.median(np.diff(ref))

    # Pick the nearer of the FB edges on either side
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    early = fb[before] - ref
    late = fb[after] - ref
    nearer = np.where(np.abs(early) <= np.abs(late), before, after)
    errors = fb[nearer] - ref

    # An edge half a period away could pair with two REF edges, so it is refused
    unpaired = np.flatnonzero(np.abs(errors) >= half_period)
    if unpaired.size:
        first = unpaired[0]
        raise ValueError(f"REF edge {first} at {ref[first]:.6g} s has no FB edge within half a period")

    # A doubled REF edge would take the same FB edge twice
    shared = np.flatnonzero(np.diff(nearer) == 0)
    if shared.size:
        first = shared[0] + 1
        raise ValueError(f"REF edges {first - 1} and {first} pair with the same FB edge")
    return errors


def rms_about_mean(x):
    """RMS of x about its own mean."""
    x = _series(x, "values")
    return float(np.sqrt(np.mean((x - x.mean()) ** 2)))


def rms_cycle_change(x):
    """RMS of x[k+1] - x[k]."""
    x = _series(x, "values")
    return float(np.sqrt(np.mean(np.diff(x) ** 2)))


def count_between(edges, start_edges):
    """Number of edges in each interval [start_k, start_k+1)."""
    edges = _increasing(edges, "edges", least=0)
    starts = _increasing(start_edges, "start edges")
    return np.diff(np.searchsorted(edges, starts, side="left"))


def average_power(t, i, vdd, t0, t1):
    """Mean supply power between t0 and t1, by the trapezoid rule.

    ngspice gives a voltage source's current as flowing into its positive
    terminal, so a supply that delivers current reads negative. The result is
    positive for power drawn from the supply.
    """
    t = _increasing(t, "time")
    i = _series(i, "current")
    if t.size != i.size:
        raise ValueError(f"time has {t.size} points, current {i.size}")
    vdd, t0, t1 = _series([vdd, t0, t1], "supply and window", least=3)
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.6g} to {t1:.6g} s not inside the waveform")

    # Clip the waveform to the window
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    drawn = -np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))

    charge = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(times))
    return float(vdd * charge / (t1 - t0))


def worst(values, key="max"):
    """Worst of several figures: the largest, the smallest or the largest magnitude."""
    if isinstance(values, Mapping):
        values = values.values()
    if isinstance(values, (str, bytes)):
        raise ValueError("figures: not numeric")
    try:
        values = list(values)
    except TypeError:
        raise ValueError("figures: not a collection of figures") from None
    values = _series(values, "figures", least=1)
    if key == "max":
        return float(values.max())
    if key == "min":
        return float(values.min())
    if key == "abs":
        return float(values[np.argmax(np.abs(values))])
    raise ValueError(f"key must be 'max', 'min' or 'abs', not {key!r}")


def finite_number(text, what, error=ValueError):
    """A printed number, raising error unless it parses as a finite float."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{what}: not a number ({text!r})") from None
    if not math.isfinite(value):
        raise error(f"{what}: not finite ({text!r})")
    return value

"""Band figures of the ring oscillator"""

import math

import numpy as np

from kerfrac.measure import _series, crossings, frequency, worst


def _bands(lows, highs):
    lows = _series(lows, "band bottoms", least=1)
    highs = _series(highs, "band tops", least=1)
    if lows.size != highs.size:
        raise ValueError(f"{lows.size} band bottoms, {highs.size} band tops")
    if np.any(lows <= 0):
        raise ValueError("band frequency not positive")
    if np.any(highs <= lows):
        raise ValueError("a band does not speed up with VCTRL")
    return lows, highs


def overlaps(lows, highs):
    """Overlap of each band with the next, in percent of the lower band's top.

    lows and highs are each band's frequency at the bottom and top of the control window,
    band 0 first.
    """
    lows, highs = _bands(lows, highs)
    if lows.size < 2:
        raise ValueError("overlap needs two bands or more")
    return [float(100 * (highs[k] - lows[k + 1]) / highs[k]) for k in range(lows.size - 1)]


def control_for(target, window, low, high):
    """VCTRL at which a band reaches target, from its two window ends, or None outside them.

    ln f is taken as linear in VCTRL between the ends.
    """
    v_low, v_high = window
    if not v_high > v_low:
        raise ValueError("control window is empty")
    if not low <= target <= high:
        return None
    return v_low + (v_high - v_low) * math.log(target / low) / math.log(high / low)


def picked_band(target, window, lows, highs):
    """Band whose curve passes through target nearest the middle of the control window."""
    lows, highs = _bands(lows, highs)
    middle = 0.5 * (window[0] + window[1])
    distances = {}
    for band in range(lows.size):
        vctrl = control_for(target, window, lows[band], highs[band])
        if vctrl is not None:
            distances[band] = abs(vctrl - middle)
    if not distances:
        raise ValueError(f"no band reaches {target / 1e9:.4f} GHz")
    return min(distances, key=distances.get)


def acquisition_period(window, lows, highs, tops, fref, targets):
    """Shortest feedback period that acquisition can make, with the band and target that set it.

    For each target the picked band runs at its top (VCTRL at vdd) and divides by
    floor(N.F), N.F = target / fref. tops maps each picked band to that top frequency.
    """
    targets = _series(targets, "targets", least=1)
    periods, cases = [], []
    for target in targets:
        band = picked_band(target, window, lows, highs)
        if band not in tops:
            raise ValueError(f"band {band} is picked for {target / 1e9:.4f} GHz but its top was not measured")
        modulus = math.floor(target / fref + 1e-9)
        periods.append(modulus / tops[band])
        cases.append((band, float(target)))
    least = worst(periods, "min")
    return least, cases[periods.index(least)]


def stage_frequency(time, differences, window):
    """Frequency estimates inside window, one from each kind of crossing seen at least twice there.

    differences are the stages' differential outputs (p - n), and each stage's rising and
    falling zero crossings are two kinds. The kinds are spread over a period, so a window of
    1.3 periods shows at least two of them twice. Returns None if fewer than two kinds do.
    """
    time = np.asarray(time, dtype=float)
    begin, end = (float(edge) for edge in window)
    if not end > begin:
        raise ValueError("window is empty")
    inside = (time >= begin) & (time <= end)
    found = []
    for difference in differences:
        difference = np.asarray(difference, dtype=float)
        if difference.shape != time.shape:
            raise ValueError(f"time has {time.size} points, a stage {difference.size}")
        for edge in ("rise", "fall"):
            edges = crossings(time[inside], difference[inside], 0.0, edge)
            if edges.size >= 2:
                found.append(frequency(edges))
    return found if len(found) >= 2 else None


def settled(found, spread=0.01):
    """Mean of frequency estimates, which must agree within spread (a fraction)."""
    found = _series(found, "frequency estimates", least=1)
    if np.any(found <= 0):
        raise ValueError("frequency estimate not positive")
    if found.max() / found.min() - 1 > spread:
        raise ValueError(f"estimates from {found.min() / 1e9:.4f} to {found.max() / 1e9:.4f} GHz, not settled")
    return float(np.mean(found))


def spans(lows, highs):
    """Each band's span over the control window, top over bottom less one, in percent."""
    lows, highs = _bands(lows, highs)
    return [float(100 * (high / low - 1)) for low, high in zip(lows, highs)]


def change_ppm(found, reference):
    """Change of a frequency from its reference, in parts per million."""
    found, reference = _series([found, reference], "frequencies", least=2)
    if found <= 0 or reference <= 0:
        raise ValueError("frequencies must be positive")
    return float(1e6 * (found / reference - 1))

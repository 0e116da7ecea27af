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


# Band search in the control logic, with four band bits and a 12-bit count over 256 reference cycles
BANDS = 16
WINDOW_CYCLES = 256
COUNT_LIMIT = 2 ** 12


def band_search(counts):
    """Band that the logic's band search chooses from the feedback count of each band.

    counts holds, for band 0 to 15, the feedback edges counted over the 256-cycle window
    (whole numbers in the chip), or is a function that returns the count of a band, which
    is then called only for the five bands that the search visits. This replays module
    band_search step by step: a binary search from the top bit keeps a bit while the
    count is 256 or less, the last trial's neighbour is counted, and the first of the two
    stays unless the neighbour's count is strictly nearer 256.
    """
    if callable(counts):
        count_of = counts
    else:
        table = _series(counts, "band counts", least=BANDS)
        if table.size != BANDS:
            raise ValueError(f"{table.size} band counts, {BANDS} needed")
        if np.any(table < 0) or np.any(table >= COUNT_LIMIT):
            raise ValueError("band counts must fit 12 bits")
        count_of = table.__getitem__
    seen = {}

    def count(band):
        if band not in seen:
            value = _series([count_of(band)], f"count of band {band}", least=1)[0]
            if not 0 <= value < COUNT_LIMIT:
                raise ValueError(f"count of band {band} is {value}, which does not fit 12 bits")
            seen[band] = value
        return seen[band]

    # Binary search over the four bits
    result, trial = 0, 8
    for bit in (2, 1, 0):
        if count(trial) <= WINDOW_CYCLES:
            result = trial
        trial = result | (1 << bit)

    # Count the last trial's neighbour. The last trial is odd, so it has one on either side.
    first = trial
    if count(first) <= WINDOW_CYCLES and first == BANDS - 1:
        return first
    neighbour = first + 1 if count(first) <= WINDOW_CYCLES else first - 1
    if abs(count(neighbour) - WINDOW_CYCLES) < abs(count(first) - WINDOW_CYCLES):
        return neighbour
    return first


def window_count(freq, target):
    """Feedback edges over the band search's window with the oscillator at freq.

    target is N.F times the reference, the frequency the divider's N.F in force asks for,
    so the count is 256 at the target. The count is left unrounded (see held_counts).
    """
    freq, target = _series([freq, target], "oscillator and target frequencies", least=2)
    if freq <= 0 or target <= 0:
        raise ValueError("oscillator and target frequencies must be positive")
    return float(WINDOW_CYCLES * freq / target)


def held_counts(target, window, lows, highs):
    """Feedback count of each band over the window with VCTRL held at the window's middle.

    The logic holds VCTRL at vdd/2, the middle of the benches' window, where ln f is taken
    as linear in VCTRL. The counts are left unrounded: the chip's whole count can be one
    edge less or more, by the phase of the first feedback edge, which moves the choice only
    for targets within 1/256 of a decision point.
    """
    lows, highs = _bands(lows, highs)
    target = _series([target], "target", least=1)[0]
    if target <= 0:
        raise ValueError("target frequency not positive")
    if not window[1] > window[0]:
        raise ValueError("control window is empty")
    return [window_count(math.sqrt(low * high), target) for low, high in zip(lows, highs)]


def picked_band(target, window, lows, highs):
    """Band that the logic's band search picks for target, which must reach target in the window."""
    lows, highs = _bands(lows, highs)
    if lows.size != BANDS:
        raise ValueError(f"{lows.size} bands, band search needs {BANDS}")
    band = band_search(held_counts(target, window, lows, highs))
    if control_for(target, window, lows[band], highs[band]) is None:
        raise ValueError(f"band search picks band {band}, which does not reach {target / 1e9:.4f} GHz "
                         f"between {lows[band] / 1e9:.4f} and {highs[band] / 1e9:.4f} GHz")
    return band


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

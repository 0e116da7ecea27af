"""Ring start figures"""

import numpy as np

from kerfrac.measure import _increasing, _series, crossings


def band_cycles(time, difference, expected, tolerance, swing, edge="rise"):
    """Whole cycles at the end of a record that run at the expected frequency.

    Cycles run between zero crossings of a stage's differential output in the direction
    edge ("rise" or "fall") and are counted back from the last one. The count stops at
    the first cycle whose period is more than tolerance away from 1/expected or whose
    swing does not pass both +swing and -swing. A record whose last such crossing lies
    more than one expected period and the tolerance before its end counts no cycle,
    because the ring has stopped or runs slower there.
    """
    time = _increasing(time, "time")
    difference = _series(difference, "difference")
    if time.size != difference.size:
        raise ValueError(f"time has {time.size} points, difference {difference.size}")
    expected, tolerance, swing = _series([expected, tolerance, swing], "expected, tolerance and swing", least=3)
    if expected <= 0 or swing <= 0 or not 0 < tolerance < 1:
        raise ValueError("expected and swing must be positive and tolerance between 0 and 1")
    period = 1 / expected

    # count nothing if the last rising crossing is too old
    edges = crossings(time, difference, 0.0, edge)
    if edges.size == 0 or time[-1] - edges[-1] > (1 + tolerance) * period:
        return 0

    # walk back one cycle at a time
    count = 0
    for end in range(edges.size - 1, 0, -1):
        begin = edges[end - 1]
        if abs((edges[end] - begin) / period - 1) > tolerance:
            break
        inside = difference[(time >= begin) & (time <= edges[end])]
        if inside.size == 0 or inside.max() < swing or inside.min() > -swing:
            break
        count += 1
    return count

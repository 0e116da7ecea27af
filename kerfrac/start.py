"""Ring start figures"""

import numpy as np

from kerfrac.measure import _increasing, _series, crossings, frequency, worst


def _record(time, difference, expected, tolerance, swing):
    """A stage's differential record and its checks, refused where they cannot be read."""
    time = _increasing(time, "time")
    difference = _series(difference, "difference")
    if time.size != difference.size:
        raise ValueError(f"time has {time.size} points, difference {difference.size}")
    expected, tolerance, swing = _series([expected, tolerance, swing], "expected, tolerance and swing", least=3)
    if expected <= 0 or swing <= 0 or not 0 < tolerance < 1:
        raise ValueError("expected and swing must be positive and tolerance between 0 and 1")
    return time, difference, expected, tolerance, swing


def band_cycles(time, difference, expected, tolerance, swing, edge="rise"):
    """Whole cycles at the end of a record that run at the expected frequency.

    Cycles run between zero crossings of a stage's differential output in the direction
    edge ("rise" or "fall") and are counted back from the last one. The count stops at
    the first cycle whose period is more than tolerance away from 1/expected or whose
    swing does not pass both +swing and -swing. A record whose last such crossing lies
    more than one expected period and the tolerance before its end counts no cycle,
    because the ring has stopped or runs slower there.
    """
    time, difference, expected, tolerance, swing = _record(time, difference, expected, tolerance, swing)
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


def runs_at(time, difference, expected, tolerance, swing, periods=2.2):
    """Whether the last periods of a record show full swing at the expected frequency, and why.

    The differential output must pass both +swing and -swing, and its rising zero crossings
    in that stretch must give a frequency within tolerance of expected.
    """
    time, difference, expected, tolerance, swing = _record(time, difference, expected, tolerance, swing)
    late = time > time[-1] - periods / expected
    if not (difference[late].max() > swing and difference[late].min() < -swing):
        return False, f"differential swing {difference[late].min():.3f} to {difference[late].max():.3f} V"
    edges = crossings(time[late], difference[late], 0.0)
    if edges.size < 2:
        return False, f"{edges.size} rising crossings in the last {periods:g} periods"
    found = frequency(edges)
    if abs(found / expected - 1) > tolerance:
        return False, f"{found / 1e9:.3f} GHz against {expected / 1e9:.3f} GHz"
    return True, f"runs at {found / 1e9:.3f} GHz"


def off_checks(levels, vdd, ring_current, buffer_current, ring_limit, buffer_limit, low=0.1, high=0.9):
    """Pass or fail of each check of the stopped ring, by name.

    levels maps clkout, outp, outn and each ring node (ring1p and so on) to its samples in the
    last stretch of the run. CLKOUT and OUTP must stay below low × vdd, OUTN and every ring
    node above high × vdd, and each supply current's magnitude below its limit.
    """
    vdd = _series([vdd], "vdd", least=1)[0]
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    peak = {name: _series(values, name, least=1) for name, values in levels.items()}
    nodes = [name for name in peak if name.startswith("ring")]
    for name in ["clkout", "outp", "outn"]:
        if name not in peak:
            raise ValueError(f"no samples of {name}")
    if len(nodes) != 8:
        raise ValueError(f"{len(nodes)} ring nodes, 8 needed")
    ring_current, buffer_current, ring_limit, buffer_limit = _series(
        [ring_current, buffer_current, ring_limit, buffer_limit], "currents and limits", least=4)
    return {
        "CLKOUT low": peak["clkout"].max() < low * vdd,
        "OUTP low": peak["outp"].max() < low * vdd,
        "OUTN high": peak["outn"].min() > high * vdd,
        "every ring node high": min(peak[name].min() for name in nodes) > high * vdd,
        f"d2s below {buffer_limit * 1e6:.0f} uA": abs(buffer_current) < buffer_limit,
        f"ring below {ring_limit * 1e6:.0f} uA": abs(ring_current) < ring_limit,
    }


def least_stage_cycles(time, differences, expected, tolerance, swing):
    """Least count over the stages of whole cycles at the end of the record at the expected frequency.

    A stage's count is the larger of those between its rising and between its falling crossings.
    """
    counts = []
    for difference in differences:
        counts.append(worst([band_cycles(time, difference, expected, tolerance, swing, edge)
                             for edge in ("rise", "fall")], "max"))
    if not counts:
        raise ValueError("no stage given")
    return int(worst(counts, "min"))

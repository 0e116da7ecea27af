"""Clock duty cycle"""

import numpy as np

from kerfrac.measure import crossings, frequency


def duty_cycle(time, wave, level, settle=2, least=2):
    """Mean high time over period, in percent, of the whole cycles after the first few.

    Cycles run from one rising crossing of level to the next, and each must hold
    exactly one falling crossing.
    """
    rises = crossings(time, wave, level, "rise")[settle:]
    falls = crossings(time, wave, level, "fall")
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the cycle from {start:.6g} s")
        duties.append((inside[0] - start) / (end - start))
    if len(duties) < least:
        raise ValueError(f"{len(duties)} whole cycles, at least {least} needed")
    return 100 * float(np.mean(duties))


def _supply(vdd):
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply must be finite and positive, not {vdd!r}")
    return vdd


def output_frequency(time, clock, vdd, start):
    """Frequency of a rail-to-rail clock after start, from its rising crossings of vdd/2."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.shape != clock.shape:
        raise ValueError(f"time has {time.size} points, clock {clock.size}")
    late = time > float(start)
    return frequency(crossings(time[late], clock[late], _supply(vdd) / 2))


def output_duty(time, clock, vdd, start, least=2):
    """Duty cycle in percent of a rail-to-rail clock after start, over whole cycles at vdd/2."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.shape != clock.shape:
        raise ValueError(f"time has {time.size} points, clock {clock.size}")
    late = time > float(start)
    return duty_cycle(time[late], clock[late], _supply(vdd) / 2, settle=0, least=least)


def near_target(found, target, tolerance):
    """Whether a frequency lies within tolerance (a fraction) of its target."""
    found, target, tolerance = float(found), float(target), float(tolerance)
    if not all(np.isfinite([found, target, tolerance])) or target <= 0 or not 0 < tolerance < 1:
        raise ValueError("frequency, target and tolerance must be finite, target positive, tolerance below 1")
    return abs(found / target - 1) <= tolerance

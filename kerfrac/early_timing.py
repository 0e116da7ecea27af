"""Timing of the arbiter's decision and of its sample"""

import math

import numpy as np

from kerfrac import measure


def high_times(rises, falls):
    """Time from each rising edge to the first falling edge after it.

    Each pulse must fall before the next one rises.
    """
    rises = measure._increasing(rises, "rising edges", least=1)
    falls = measure._increasing(falls, "falling edges", least=1)
    ends = list(rises[1:]) + [math.inf]
    widths = []
    for rise, end in zip(rises, ends):
        after = falls[(falls > rise) & (falls < end)]
        if after.size == 0:
            raise ValueError(f"the pulse from {rise:.6g} s does not fall before the next one")
        widths.append(float(after[0] - rise))
    return widths


def decision_windows(time, early, vdd, decisions, values):
    """Span in which EARLY holds each decision, as (start, end) pairs.

    decisions holds the time of each decision's later input and values the level that
    EARLY must take (True for high). The span starts when EARLY first stands at that
    level after the decision, and ends when EARLY next leaves it or the next decision
    comes, whichever is first. The last span may end with the waveform.
    """
    time = measure._increasing(time, "time")
    early = measure._series(early, "EARLY")
    if early.size != time.size:
        raise ValueError(f"time has {time.size} points, EARLY {early.size}")
    vdd = float(vdd)
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError("vdd must be finite and positive")
    decisions = measure._increasing(decisions, "decisions", least=1)
    values = list(values)
    if len(values) != decisions.size or not all(isinstance(value, (bool, np.bool_)) for value in values):
        raise ValueError(f"{len(values)} levels for {decisions.size} decisions, each True or False")
    if decisions[0] <= time[0] or decisions[-1] >= time[-1]:
        raise ValueError("decisions lie outside the waveform")

    half = vdd / 2
    rises = measure.crossings(time, early, half, "rise")
    falls = measure.crossings(time, early, half, "fall")
    ends = list(decisions[1:]) + [float(time[-1])]

    windows = []
    for decision, bound, value in zip(decisions, ends, values):
        arrive, leave = (rises, falls) if value else (falls, rises)
        level = np.interp(decision, time, early) > half
        if level == value:
            start = float(decision)
        else:
            inside = arrive[(arrive > decision) & (arrive < bound)]
            if inside.size == 0:
                raise ValueError(f"EARLY never took the decision at {decision:.6g} s")
            start = float(inside[0])
        later = leave[(leave > start) & (leave < bound)]
        windows.append((start, float(later[0]) if later.size else float(bound)))
    return windows


def window_separation(windows, samples):
    """Least time between each sample and the ends of its decision's span.

    A negative result means a sample lies outside its span, so it reads another value.
    """
    samples = measure._series(samples, "sample times", least=1)
    if len(windows) != samples.size:
        raise ValueError(f"{len(windows)} spans for {samples.size} samples")
    bounds = measure._series([bound for window in windows for bound in window], "spans", least=2)
    starts, ends = bounds[0::2], bounds[1::2]
    if np.any(ends < starts):
        raise ValueError("a span ends before it starts")
    return measure.worst(np.minimum(samples - starts, ends - samples), "min")


def feedback_leads(inputs, fb_delays, fbclk_rises):
    """FBCLK minus FB for each divider edge, in seconds.

    inputs holds P0's rising edges, fb_delays the delay from each to FB, and
    fbclk_rises FBCLK's rising crossings. Each edge takes the first FBCLK after its P0,
    which must come before the next P0.
    """
    starts = measure._increasing(inputs, "P0 edges", least=1)
    delays = measure._series(fb_delays, "FB delays", least=1)
    if starts.size != delays.size:
        raise ValueError(f"{starts.size} P0 edges for {delays.size} FB delays")
    if np.any(delays <= 0):
        raise ValueError("FB came before its P0 edge")
    clock = measure._increasing(fbclk_rises, "FBCLK edges", least=1)
    ends = list(starts[1:]) + [math.inf]

    leads = []
    for start, delay, end in zip(starts, delays, ends):
        after = clock[(clock > start) & (clock < end)]
        if after.size == 0:
            raise ValueError(f"no FBCLK edge after the P0 edge at {start:.6g} s")
        leads.append(float(after[0] - (start + delay)))
    return leads


def least_separation(samples, changes, period):
    """Least time between each sample and the changes of the signal that it reads.

    samples[k] and changes[k] are times of edge k's sample and of the change that it
    must read, from the same origin. The next change comes one period later. A
    negative result means a sample comes before the change it must read, or after the
    next one.
    """
    samples = measure._series(samples, "sample times", least=1)
    changes = measure._series(changes, "change times", least=1)
    if samples.size != changes.size:
        raise ValueError(f"{samples.size} samples for {changes.size} changes")
    period = float(period)
    if not math.isfinite(period) or period <= 0:
        raise ValueError("period must be finite and positive")
    after = samples - changes
    before = changes + period - samples
    return measure.worst(np.minimum(after, before), "min")

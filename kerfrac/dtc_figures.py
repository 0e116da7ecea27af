"""Converter figures"""

import math

import numpy as np

from kerfrac import measure


def pulse_edges(time, inputs, output, vdd, spacing_min=None):
    """Per input rising edge: the output's first rising edge after it and its edge count.

    Each input edge owns the span up to the next input edge (the last one up to the
    end of the waveform). The count holds the output's rising and falling crossings of
    20% and 80% of vdd in that span, so a clean pulse gives [1, 1, 1, 1]. A runt or a
    doubled pulse shows in the count. The delay is None when no edge came.
    """
    time = np.asarray(time, dtype=float)
    starts = measure.crossings(time, inputs, vdd / 2, "rise")
    if starts.size == 0:
        raise ValueError("no input edge")
    if spacing_min is not None and np.any(np.diff(starts) < spacing_min):
        raise ValueError("input edges closer than the pulse spacing")
    rises = measure.crossings(time, output, vdd / 2, "rise")
    levels = [measure.crossings(time, output, fraction * vdd, edge)
              for fraction in (0.2, 0.8) for edge in ("rise", "fall")]
    bounds = list(starts[1:]) + [time[-1]]
    edges = []
    for start, end in zip(starts, bounds):
        inside = rises[(rises > start) & (rises <= end)]
        counts = [int(np.count_nonzero((level > start) & (level <= end))) for level in levels]
        edges.append({"input": float(start), "delay": float(inside[0] - start) if inside.size else None,
                      "counts": counts})
    return edges


def clean(edge):
    """True for one full-swing output pulse."""
    return edge["delay"] is not None and edge["counts"] == [1, 1, 1, 1]


def gain_error_pct(delay_low, delay_high, period):
    """Span from code 0 to code 127 against 127/128 of the period, in percent."""
    measure._series([delay_low, delay_high, period], "delays and period", least=3)
    if not period > 0:
        raise ValueError("period must be positive")
    return ((delay_high - delay_low) / (127 / 128 * period) - 1) * 100


def step_errors(codes, edges, static, lsb, limit_lsb=2.0):
    """Edges missing, doubled or more than limit_lsb from their code's static delay."""
    if len(codes) != len(edges):
        raise ValueError(f"{len(codes)} codes for {len(edges)} edges")
    if not lsb > 0 or not math.isfinite(lsb):
        raise ValueError("lsb must be positive")
    errors = 0
    for code, edge in zip(codes, edges):
        if code not in static:
            raise ValueError(f"no static delay for code {code}")
        if not clean(edge):
            errors += 1
            continue
        errors += not abs(edge["delay"] - static[code]) <= limit_lsb * lsb
    return errors


def inl_errors(delays):
    """Endpoint INL of every code of a full transfer (all 128 codes), in LSB, with its sign.

    The line runs through codes 0 and 127, and a code that comes late is positive.
    """
    delays = np.asarray(measure._series(delays, "delays", least=128), dtype=float)
    if delays.size != 128:
        raise ValueError(f"{delays.size} delays, 128 needed")
    step = (delays[-1] - delays[0]) / 127
    if not step > 0:
        raise ValueError("transfer does not increase from code 0 to code 127")
    return (delays - delays[0]) / step - np.arange(128)


def inl_lsb(delays):
    """Largest endpoint INL of a full transfer (all 128 codes), in LSB, either sign."""
    return measure.worst(np.abs(inl_errors(delays)), "max")


def least_width(starts, fires):
    """Longest time a stage 1 unit needs its inputs high to fire, over every pulse.

    starts holds (early input, late input) fall times of each pulse and fires the
    (early, middle, late) unit output fall times. The early and middle units count
    from the early input, the late unit from the late input.
    """
    if len(starts) != len(fires) or not starts:
        raise ValueError(f"{len(starts)} input pairs for {len(fires)} unit triples")
    needs = []
    for (early, late), (fire_early, fire_middle, fire_late) in zip(starts, fires):
        pulse = [fire_early - early, fire_middle - early, fire_late - late]
        if not late >= early or min(pulse) <= 0:
            raise ValueError("a unit fired before its input, or the inputs are swapped")
        needs += pulse
    return measure.worst(needs, "max")


def repeat_error_lsb(reference, repeat, lsb):
    """Largest difference between two measurements of the same codes, in LSB.

    reference and repeat hold one delay a code in the same order, for instance the
    delays at the acquisition spacing and again at the short spacing of a stepped run.
    """
    reference = measure._series(reference, "reference delays", least=1)
    repeat = measure._series(repeat, "repeated delays", least=1)
    if reference.size != repeat.size:
        raise ValueError(f"{reference.size} reference delays, {repeat.size} repeats")
    if not lsb > 0 or not math.isfinite(lsb):
        raise ValueError("lsb must be positive")
    return measure.worst(np.abs(repeat - reference) / lsb, "max")


def edges_lost(edges, pulses):
    """Input pulses of a train whose output edge is missing, doubled or a runt.

    edges holds pulse_edges' result for the pulses that carry a code, and pulses is how
    many the train sent, so a pulse that phase3 or the analysis dropped also counts.
    """
    if isinstance(pulses, bool) or int(pulses) != pulses or pulses < 1:
        raise ValueError(f"{pulses!r} pulses: a positive count is needed")
    if len(edges) != pulses:
        raise ValueError(f"{len(edges)} input edges for {pulses} pulses")
    return sum(not clean(edge) for edge in edges)


def reset_margins(time, inputs, fires, reset, vdd, after=None):
    """Time from the last unit's firing to the start of the reset, for each input pulse.

    fires holds the output waveforms of the last stage's units, which fall when a unit
    fires. In each input pulse's span, up to the next input edge, the latest first fall
    of those outputs is taken against the first rise of the reset that follows the input
    edge. A reset that starts before the last unit fires gives a negative margin. A span
    without a firing or a reset is an error. With after, only the input edges after that
    time are taken.
    """
    time = np.asarray(time, dtype=float)
    starts = measure.crossings(time, inputs, vdd / 2, "rise")
    if after is not None:
        starts = starts[starts > after]
    if starts.size == 0:
        raise ValueError("no input edge")
    if not fires:
        raise ValueError("no unit outputs")
    falls = [measure.crossings(time, wave, vdd / 2, "fall") for wave in fires]
    rises = measure.crossings(time, reset, vdd / 2, "rise")
    bounds = list(starts[1:]) + [time[-1]]
    margins = []
    for start, end in zip(starts, bounds):
        firsts = []
        for fall in falls:
            inside = fall[(fall > start) & (fall <= end)]
            if not inside.size:
                raise ValueError(f"a unit did not fire after the input edge at {start:.4e} s")
            firsts.append(inside[0])
        resets = rises[(rises > start) & (rises <= end)]
        if not resets.size:
            raise ValueError(f"no reset after the input edge at {start:.4e} s")
        margins.append(float(resets[0] - max(firsts)))
    return margins

"""Loop run figures"""

import numpy as np

from kerfrac.measure import _increasing, _series, crossings


def edges_per_cycle(ref_edges, fb_edges):
    """Number of FB edges in each reference cycle, centred on its REF edge.

    Cycle k runs from halfway between REF edges k - 1 and k to halfway between
    k and k + 1. The first and last cycles take the same half period on their
    open side.
    """
    ref = _increasing(ref_edges, "REF edges")
    fb = _increasing(fb_edges, "FB edges", least=0)
    half = np.diff(ref) / 2
    bounds = np.concatenate(([ref[0] - half[0]], ref[:-1] + half, [ref[-1] + half[-1]]))
    return np.diff(np.searchsorted(fb, bounds, side="left"))


def missing_or_extra(ref_edges, fb_edges):
    """Reference cycles without exactly one FB edge."""
    return int(np.count_nonzero(edges_per_cycle(ref_edges, fb_edges) != 1))


def followed_edges(ref_edges, fb_edges, count, most):
    """Delays of the first `count` REF edges behind the FB edge each follows, and the REF edges after them.

    Before its ring starts, the bench's reference answers each feedback edge with a
    REF edge of its own, so the detector resets and the pump stays in lock. Each of
    those REF edges must come after an FB edge and within `most` of it.
    """
    ref = _increasing(ref_edges, "REF edges")
    fb = _increasing(fb_edges, "FB edges", least=1)
    count = int(count)
    if count < 1 or ref.size <= count:
        raise ValueError(f"{ref.size} REF edges, more than {count} needed")
    most = _series([most], "most", least=1)[0]
    if not most > 0:
        raise ValueError(f"most must be positive, not {most:.3g} s")
    delays = []
    for edge in ref[:count]:
        before = fb[fb <= edge]
        if before.size == 0 or edge - before[-1] > most:
            raise ValueError(f"REF edge at {edge:.6g} s follows no FB edge within {most:.3g} s")
        delays.append(edge - before[-1])
    return np.array(delays), ref[count:]


def count_errors(counts, moduli):
    """Division cycles whose oscillator count differs from the modulus in force."""
    counts = _series(counts, "counts", least=1)
    moduli = _series(moduli, "moduli", least=1)
    if counts.size != moduli.size:
        raise ValueError(f"{counts.size} counts against {moduli.size} moduli")
    return int(np.count_nonzero(counts != moduli))


def sign_errors(charges, errors):
    """Cycles whose pump charge does not pull the phase error towards zero.

    A positive error (FB late) must pump up, which is positive charge onto the
    filter. A zero charge is an error too. The errors must take both signs, or a
    pump that works one way only could pass.
    """
    charges = _series(charges, "charges", least=1)
    errors = _series(errors, "errors", least=1)
    if charges.size != errors.size:
        raise ValueError(f"{charges.size} charges against {errors.size} errors")
    if not (np.any(errors > 0) and np.any(errors < 0)):
        raise ValueError("the phase errors do not take both signs")
    return int(np.count_nonzero(charges * errors <= 0))


def pump_charges(time, current, ref_edges, after):
    """Net pump charge onto the filter for each REF edge after the first, from the pump's output current.

    The charge of REF edge k is the current integrated by the trapezoid rule from
    `after` past edge k - 1 to `after` past edge k, so the windows tile the run and
    no charge is lost between them. Taken over a whole reference cycle, the figure
    does not depend on where the ring's ripple stands at the window's ends, as a
    difference of two node samples would.
    """
    t = _increasing(time, "time")
    i = _series(current, "current")
    if t.size != i.size:
        raise ValueError(f"time has {t.size} points, current {i.size}")
    ref = _increasing(ref_edges, "REF edges")
    after = _series([after], "after", least=1)[0]
    if not 0 < after < np.min(np.diff(ref)):
        raise ValueError(f"after must be positive and shorter than a reference cycle, not {after:.3g} s")
    bounds = ref + after
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError(f"windows from {bounds[0]:.6g} to {bounds[-1]:.6g} s not inside the waveform")

    # Running integral, read at each bound
    running = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    index = np.clip(np.searchsorted(t, bounds, side="right") - 1, 0, t.size - 2)
    level = i[index] + (i[index + 1] - i[index]) * (bounds - t[index]) / (t[index + 1] - t[index])
    at_bounds = running[index] + 0.5 * (i[index] + level) * (bounds - t[index])
    return np.diff(at_bounds)


def cycle_moduli(time, bits, ends, threshold, before):
    """MOD word in force in each division cycle, read `before` seconds ahead of the cycle's end.

    bits are the MOD bus levels, MSB first, and ends the DIVOUT edges. A MOD change
    acts on the cycle that is running when it arrives, so the word is read late in
    the cycle that ends at ends[k + 1], never at its start.
    """
    t = _increasing(time, "time")
    ends = _increasing(ends, "cycle ends")
    if not before > 0 or not np.isfinite(before):
        raise ValueError("the read must come before the cycle's end")
    at = ends[1:] - before
    if np.any(at <= ends[:-1]):
        raise ValueError(f"a cycle is shorter than the {before:.3g} s read ahead of its end")
    if at[0] < t[0] or ends[-1] > t[-1]:
        raise ValueError("the cycles are not inside the waveform")
    if not bits:
        raise ValueError("no MOD bits")
    value = np.zeros(at.size, dtype=int)
    for bit in bits:
        level = _series(bit, "MOD bit")
        if level.size != t.size:
            raise ValueError(f"time has {t.size} points, a MOD bit {level.size}")
        value = 2 * value + (np.interp(at, t, level) > threshold)
    return value


def cycle_change_rms(errors, step=None):
    """RMS change of the phase error from one reference cycle to the next.

    With step given, the change from error step - 1 to error step is left out,
    because the offset applied there is not the loop's own.
    """
    errors = _series(errors, "errors", least=2)
    changes = np.diff(errors)
    if step is not None:
        if not isinstance(step, (int, np.integer)) or not 1 <= step < errors.size:
            raise ValueError(f"step must be an error index from 1 to {errors.size - 1}, not {step!r}")
        changes = np.delete(changes, step - 1)
    if changes.size < 1:
        raise ValueError("no cycle pair left")
    return float(np.sqrt(np.mean(changes ** 2)))


def relative_error(measured, target):
    """(measured - target) / target, for a positive target."""
    measured, target = _series([measured, target], "measured and target", least=2)
    if target <= 0:
        raise ValueError("target must be positive")
    return float((measured - target) / target)


def change_delays(time, bits, edges, threshold):
    """Delay of every bit crossing after the clock edge before it, over the clock's cycles.

    bits holds one waveform a bit. A crossing before the first edge, or after the last
    edge's cycle (as long as the cycle before it), is not counted.
    """
    t = _increasing(time, "time")
    clock = _increasing(edges, "clock edges")
    if not len(bits):
        raise ValueError("no bits given")
    threshold = _series([threshold], "threshold", least=1)[0]
    end = clock[-1] + (clock[-1] - clock[-2])
    delays = []
    for bit in bits:
        v = _series(bit, "bit")
        if v.size != t.size:
            raise ValueError(f"time has {t.size} points, a bit {v.size}")
        both = np.sort(np.concatenate((crossings(t, v, threshold, "rise"), crossings(t, v, threshold, "fall"))))
        both = both[(both >= clock[0]) & (both < end)]
        before = clock[np.searchsorted(clock, both, side="right") - 1]
        delays.extend(both - before)
    return np.array(sorted(delays))

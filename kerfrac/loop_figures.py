"""Loop run figures"""

import numpy as np

from kerfrac.measure import _increasing, _series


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
    filter. A zero charge is an error too, because the offset applied at the start
    keeps every error away from zero.
    """
    charges = _series(charges, "charges", least=1)
    errors = _series(errors, "errors", least=1)
    if charges.size != errors.size:
        raise ValueError(f"{charges.size} charges against {errors.size} errors")
    return int(np.count_nonzero(charges * errors <= 0))


def relative_error(measured, target):
    """(measured - target) / target, for a positive target."""
    measured, target = _series([measured, target], "measured and target", least=2)
    if target <= 0:
        raise ValueError("target must be positive")
    return float((measured - target) / target)

"""Converter gain trim figures"""

import math

import numpy as np

from kerfrac import measure, pump

GAIN_RESET = 2048
GAIN_MIN = 1792
GAIN_MAX = 2304


def worst_seed(seeds, reset):
    """The seed with the largest static offset, from (shares, arbiter) of each seed.

    Returns its index, its static offset (pump.static_offset), the share of largest
    magnitude with its sign, and its arbiter offset.
    """
    if isinstance(seeds, (str, bytes)):
        raise ValueError("seeds: not a list of (shares, arbiter)")
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seed")
    offsets = [pump.static_offset(shares, reset, arbiter) for shares, arbiter in seeds]
    largest = measure.worst(offsets, "max")
    index = offsets.index(largest)
    shares, arbiter = seeds[index]
    return {"index": index, "offset": largest, "share": measure.worst(shares, "abs"), "arbiter": float(arbiter)}


def model_offsets(share, arbiter):
    """Pump mismatch and arbiter threshold for the model, set so that their offsets add.

    A pump whose up current is larger by share locks with FB leading REF by share times the
    reset pulse, and EARLY flips at a lead of the threshold, so the threshold is given the
    sign opposite to share. The static offset that the loop sees is then the one the pump
    bench bounds, |share| times the reset pulse plus |arbiter|.
    """
    share = float(share)
    arbiter = float(arbiter)
    if not (math.isfinite(share) and math.isfinite(arbiter)):
        raise ValueError(f"mismatch {share!r} or arbiter offset {arbiter!r} not finite")
    if not -0.5 < share < 0.5:
        raise ValueError(f"mismatch share {share:.3g} outside +-0.5")
    return share, -math.copysign(abs(arbiter), share)


def dead_zone(offset, period):
    """Gain error (share of full scale) below which a sign-sign trim stops: 2 offset / period."""
    offset = float(offset)
    period = float(period)
    if not math.isfinite(offset) or offset < 0:
        raise ValueError(f"static offset must be finite and not negative, not {offset!r}")
    if not math.isfinite(period) or period <= 0:
        raise ValueError(f"period must be finite and positive, not {period!r}")
    return 2 * offset / period


def gain_record(times, gains, start):
    """GAIN over the record from start: first, last, least, largest and the number of changes.

    Every word must be a whole number within the LMS's range.
    """
    times = measure._increasing(times, "GAIN times")
    gains = measure._series(gains, "GAIN words")
    if times.size != gains.size:
        raise ValueError(f"{times.size} times, {gains.size} GAIN words")
    if np.any(gains != np.round(gains)):
        raise ValueError("GAIN word not a whole number")
    if np.any((gains < GAIN_MIN) | (gains > GAIN_MAX)):
        raise ValueError(f"GAIN outside {GAIN_MIN} to {GAIN_MAX}")
    inside = gains[times >= start]
    if inside.size < 2:
        raise ValueError(f"{inside.size} GAIN words after {start:.6g} s")
    return {"first": int(inside[0]), "last": int(inside[-1]), "least": int(inside.min()),
            "largest": int(inside.max()), "changes": int(np.count_nonzero(np.diff(inside)))}

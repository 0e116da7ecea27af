"""Clock duty cycle"""

import numpy as np

from kerfrac.measure import crossings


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

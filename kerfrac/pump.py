"""Pump figures"""

from kerfrac.measure import finite_number

CODES = 16


def _finite(value, name):
    return finite_number(value, name)


def currents_from_charges(charges, both, alone):
    """Up and down currents in amperes from the charge into VCTRL at five marks.

    charges are the integrated current into the control source at the marks before, between
    and after two pulses with both switches on (widths both) and two with down alone (widths
    alone). Differences of equal-edge pulses cancel the switching charge. ngspice gives a
    source's current into its positive node, so the pump's net current into VCTRL counts
    positive and a down pulse gives a negative charge.
    """
    if len(charges) != 5:
        raise ValueError(f"{len(charges)} charges, 5 needed")
    q = [_finite(value, f"charge {k}") for k, value in enumerate(charges)]
    both_short, both_long = (_finite(width, "both width") for width in both)
    alone_short, alone_long = (_finite(width, "down width") for width in alone)
    if not both_long > both_short > 0 or not alone_long > alone_short > 0:
        raise ValueError("pulse widths must be positive, short first")

    # charge of the long pulse minus the short one, in each pair
    net = (q[2] - q[1]) - (q[1] - q[0])
    down = (q[4] - q[3]) - (q[3] - q[2])
    current_down = -down / (alone_long - alone_short)
    current_up = current_down + net / (both_long - both_short)
    return current_up, current_down


def mismatch_pct(up, down):
    """Up minus down over their mean, in percent."""
    up, down = _finite(up, "up current"), _finite(down, "down current")
    if not (up > 0 and down > 0):
        raise ValueError(f"currents must be positive, not {up!r} and {down!r}")
    return 200 * (up - down) / (up + down)


def unit_current(up, down, code):
    """Pump current of one unit, the mean of up and down over ICP + 1."""
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {CODES - 1}, not {code!r}")
    mismatch_pct(up, down)
    return (float(up) + float(down)) / 2 / (code + 1)


def static_offset(shares, reset, arbiter):
    """Static offset in seconds: the largest pump mismatch share times the reset pulse, plus the arbiter's offset.

    shares are (up - down) / mean at each control level, reset the detector's reset pulse
    and arbiter the arbiter's decision offset, each of either sign. The magnitudes add,
    because the loop cannot tell which way the two parts push.
    """
    if isinstance(shares, (str, bytes)):
        raise ValueError("shares: not numeric")
    shares = [_finite(share, "mismatch share") for share in shares]
    if not shares:
        raise ValueError("no mismatch share")
    reset = _finite(reset, "reset pulse")
    if reset <= 0:
        raise ValueError(f"reset pulse must be positive, not {reset!r}")
    arbiter = _finite(arbiter, "arbiter offset")
    return max(abs(share) for share in shares) * reset + abs(arbiter)


def arbiter_threshold(decisions):
    """FB lead at which EARLY flips, and half the gap that brackets it, from (lead, early) decisions.

    early is True where EARLY came out high. Every high decision must lie at a larger lead
    than every low one.
    """
    decisions = sorted((_finite(lead, "lead"), bool(early)) for lead, early in decisions)
    high = [lead for lead, early in decisions if early]
    low = [lead for lead, early in decisions if not early]
    if not high or not low:
        raise ValueError(f"EARLY did not flip over the leads: {decisions}")
    if min(high) < max(low):
        raise ValueError(f"EARLY does not switch once as FB goes from late to early: {decisions}")
    return (min(high) + max(low)) / 2, (min(high) - max(low)) / 2


def logic_level(value, vdd, name):
    """True for a high node, False for a low one; a node between 20% and 80% of vdd is an error."""
    level = _finite(value, name) / _finite(vdd, "vdd")
    if 0.2 < level < 0.8:
        raise ValueError(f"{name} undecided at {100 * level:.0f}% of vdd")
    return level > 0.5


def lock_window_errors(levels, offsets, vdd):
    """Wrong PHASE_OK decisions with FB on time, early and late.

    levels are PHASE_OK's voltage sampled after each reference edge, offsets FB's offset
    from REF in that cycle. PHASE_OK must be high only with FB on time. The first cycle is
    the detector's start and is not counted.
    """
    if len(levels) != len(offsets):
        raise ValueError(f"{len(levels)} decisions for {len(offsets)} offsets")
    if len(levels) < 2:
        raise ValueError("at least two cycles needed")
    wrong = {"on_time": 0, "early": 0, "late": 0}
    for cycle, (level, offset) in enumerate(zip(levels, offsets)):
        high = logic_level(level, vdd, f"PHASE_OK in cycle {cycle}")
        offset = _finite(offset, "offset")
        if cycle == 0:
            continue
        kind = "on_time" if offset == 0 else ("early" if offset < 0 else "late")
        wrong[kind] += int(high != (offset == 0))
    return wrong


def reset_pulse(up_rise, up_fall, dn_rise, dn_fall):
    """Time UP and DN are both high in one cycle, from their crossing times."""
    up_rise, up_fall, dn_rise, dn_fall = (_finite(value, name) for value, name in
                                          zip((up_rise, up_fall, dn_rise, dn_fall), ("UP rise", "UP fall", "DN rise", "DN fall")))
    if not (up_fall > up_rise and dn_fall > dn_rise):
        raise ValueError("a pulse falls before it rises")
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if not overlap > 0:
        raise ValueError(f"UP and DN do not overlap ({overlap:.3g} s)")
    return overlap


def late_charge_pct(charge, current, late):
    """Charge delivered with FB late by late, as a share of the up current times late."""
    charge = _finite(charge, "charge")
    current = _finite(current, "up current")
    late = _finite(late, "lateness")
    if current <= 0 or late <= 0:
        raise ValueError("current and lateness must be positive")
    return 100 * charge / (current * late)


def net_pump_time(up_width, down_width):
    """Up pulse width less down pulse width, in seconds, for FB late by much of a period."""
    up_width, down_width = _finite(up_width, "UP width"), _finite(down_width, "DN width")
    if up_width <= 0 or down_width <= 0:
        raise ValueError("pulse widths must be positive")
    return up_width - down_width

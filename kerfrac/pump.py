"""Pump current code"""

import math

CROSSOVER_HZ = 3.5e6
CODES = 16


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name}: must be finite and positive, not {value!r}")
    return number


def pump_current(kvco_hz_per_v, n_ratio, r1_ohm, crossover_hz=CROSSOVER_HZ):
    """Pump current in amperes that puts the open-loop crossover at crossover_hz.

    The loop gain at crossover is Icp R1 Kvco / (N 2 pi f_c), with the zero well below
    and the pole well above f_c.
    """
    kvco = _positive(kvco_hz_per_v, "oscillator gain")
    n_ratio = _positive(n_ratio, "division ratio")
    r1 = _positive(r1_ohm, "R1")
    crossover = _positive(crossover_hz, "crossover")
    return n_ratio * 2 * math.pi * crossover / (r1 * kvco)


def pump_code(kvco_hz_per_v, n_ratio, unit_current_a, r1_ohm, crossover_hz=CROSSOVER_HZ):
    """ICP code for a crossover near 3.5 MHz from the measured gain and unit current.

    Icp is unit_current_a x (ICP + 1). The nearest code is taken and clipped to 0..15.
    """
    unit = _positive(unit_current_a, "unit current")
    current = pump_current(kvco_hz_per_v, n_ratio, r1_ohm, crossover_hz)
    return max(0, min(CODES - 1, round(current / unit) - 1))


def crossover(kvco_hz_per_v, n_ratio, unit_current_a, r1_ohm, code):
    """Crossover frequency in Hz that a code gives."""
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {CODES - 1}, not {code!r}")
    kvco = _positive(kvco_hz_per_v, "oscillator gain")
    n_ratio = _positive(n_ratio, "division ratio")
    unit = _positive(unit_current_a, "unit current")
    r1 = _positive(r1_ohm, "R1")
    return unit * (code + 1) * r1 * kvco / (n_ratio * 2 * math.pi)

"""Reference spur figures"""

import math

import numpy as np

from kerfrac import measure

# Uniform samples a period for the Fourier sum
SAMPLES = 4096


def _positive(value, name):
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name}: must be finite and positive, not {value!r}")
    return number


def tone_amplitude(t, v, start, period):
    """Peak amplitude of the component of v at 1/period over [start, start + period].

    The line through the window's end values is taken off first, because a loop in lock
    removes the drift per period that an open-loop run shows. A periodic signal is left
    unchanged by this. The waveform must cover the whole window.
    """
    t = measure._increasing(t, "time")
    v = measure._series(v, "signal")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, signal {v.size}")
    period = _positive(period, "period")
    start = float(start)
    stop = start + period
    if not t[0] <= start or not stop <= t[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s not inside the waveform "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")

    # Resample one period and take off the drift
    grid = start + period * np.arange(SAMPLES + 1) / SAMPLES
    values = np.interp(grid, t, v)
    values = values - (values[0] + (values[-1] - values[0]) * np.arange(SAMPLES + 1) / SAMPLES)

    # Sum the fundamental over the period, end point dropped
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    component = 2 / SAMPLES * np.sum(values[:-1] * np.exp(-1j * phase))
    return float(abs(component))


def fm_spur_dbc(amplitude_v, kvco_hz_per_v, modulation_hz):
    """Sideband level of narrowband FM: a ripple of amplitude_v on the control line."""
    amplitude = float(amplitude_v)
    if not math.isfinite(amplitude) or amplitude < 0:
        raise ValueError(f"ripple amplitude must be finite and not negative, not {amplitude_v!r}")
    kvco = _positive(kvco_hz_per_v, "oscillator gain")
    modulation = _positive(modulation_hz, "modulation frequency")
    beta = kvco * amplitude / modulation
    if beta > 0.2:
        raise ValueError(f"modulation index {beta:.3g} is too large for the narrowband form")
    if beta == 0:
        raise ValueError("no ripple at the reference frequency")
    return 20 * math.log10(beta / 2)


def vctrl_spur_dbc(t, vctrl, ref_edges, kvco_hz_per_v):
    """Reference spur from the control ripple over the last whole reference period.

    Returns the level in dBc and the ripple amplitude in volts.
    """
    edges = measure._increasing(ref_edges, "REF edges")
    period = edges[-1] - edges[-2]
    amplitude = tone_amplitude(t, vctrl, edges[-2], period)
    return fm_spur_dbc(amplitude, kvco_hz_per_v, 1 / period), amplitude


def edge_spur_dbc(edges, modulation_hz):
    """Spur at modulation_hz from the phase of an oscillator's rising edges.

    The edges' deviation from a straight line is fitted with a sine at modulation_hz,
    and the phase amplitude (radians of the mean period) gives the sideband level.
    Needs at least two whole modulation periods of edges.
    """
    edges = measure._increasing(edges, "oscillator edges", least=8)
    modulation = _positive(modulation_hz, "modulation frequency")
    span = edges[-1] - edges[0]
    if span * modulation < 2:
        raise ValueError(f"edges span {span:.4g} s, less than two modulation periods")

    # Fit time = a + b k + c cos + d sin over the edge index k
    index = np.arange(edges.size)
    angle = 2 * np.pi * modulation * (edges - edges[0])
    basis = np.column_stack([np.ones(edges.size), index, np.cos(angle), np.sin(angle)])
    coeffs, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    period = coeffs[1]
    deviation = math.hypot(coeffs[2], coeffs[3])
    beta = 2 * np.pi * deviation / period
    if beta == 0:
        raise ValueError("no phase modulation at the spur frequency")
    return 20 * math.log10(beta / 2)

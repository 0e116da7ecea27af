"""Output phase spectrum and fractional spurs"""

import math

import numpy as np
from scipy.signal import windows

from kerfrac import measure

# Samples needed so that the flat-top window resolves lines 1 MHz apart at 250 MHz
LEAST_SAMPLES = 4096
MODULUS = 8192
# Spacing of the reference edges may differ from 1/fref by this share
SPACING_TOLERANCE = 1e-3


def output_phase(times, cycles, ratio, fref):
    """Output phase in radians at each reference edge, about its own mean frequency.

    cycles is the oscillator's phase in cycles at each reference edge. The edges must be
    evenly spaced at 1/fref: a missing, doubled or swapped edge fails.
    """
    times = measure._increasing(times, "reference edges", least=3)
    cycles = measure._series(cycles, "oscillator cycles", least=3)
    if times.size != cycles.size:
        raise ValueError(f"{times.size} reference edges, {cycles.size} phase values")
    period = 1 / fref
    spacing = np.diff(times)
    if np.any(np.abs(spacing / period - 1) > SPACING_TOLERANCE):
        worst = spacing[np.argmax(np.abs(spacing / period - 1))]
        raise ValueError(f"reference edges {worst * 1e9:.4f} ns apart, {period * 1e9:.4f} ns expected")
    if np.any(np.diff(cycles) <= 0):
        raise ValueError("oscillator phase does not advance at every reference edge")

    # Take off the set ratio, then the mean frequency and phase that remain
    index = np.arange(times.size)
    deviation = cycles - cycles[0] - ratio * index
    slope, offset = np.polyfit(index, deviation, 1)
    return 2 * math.pi * (deviation - slope * index - offset)


def spectrum_dbc(phase, fs, least=LEAST_SAMPLES):
    """Frequency and sideband level in dBc of a phase record sampled at fs.

    A tone of beta radians peak in the phase gives a sideband of (beta / 2) against the
    carrier. The flat-top window reads a tone's level within 0.01 dB wherever it falls.
    """
    phase = measure._series(phase, "phase", least=least)
    window = windows.flattop(phase.size, sym=False)
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / window.sum()
    freqs = np.fft.rfftfreq(phase.size, 1 / fs)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / 2)
    return freqs, level


def pattern_frequency(fraction, fref, modulus=MODULUS):
    """Lowest line of a fraction's residue pattern: fref gcd(F, modulus) / modulus.

    The residues repeat every modulus / gcd(F, modulus) reference cycles, so every line of
    the pattern and of its harmonics, folded, lies at a multiple of this frequency. It is
    F / modulus fref for F = 8, and 2 (F / modulus fref - fref / 2) near a half.
    """
    if isinstance(fraction, bool) or not isinstance(fraction, (int, np.integer)):
        raise ValueError(f"fraction must be a whole number, not {fraction!r}")
    if not 0 < fraction < modulus:
        raise ValueError(f"fraction {fraction} outside 1 to {modulus - 1}")
    if not math.isfinite(fref) or fref <= 0:
        raise ValueError(f"reference frequency {fref!r}")
    return fref * math.gcd(int(fraction), modulus) / modulus


def lowest_line(fraction, fref, samples, modulus=MODULUS):
    """Low limit of the spur search: the pattern frequency less half a bin of the record.

    A line at the pattern frequency peaks within half a bin of it.
    """
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 2:
        raise ValueError(f"samples must be a whole number of at least 2, not {samples!r}")
    return pattern_frequency(fraction, fref, modulus) - fref / (2 * samples)


def worst_spur(phase, fs, low, least=LEAST_SAMPLES):
    """Frequency and level in dBc of the strongest line from low to fs/2."""
    low = float(low)
    if not math.isfinite(low) or low <= 0:
        raise ValueError(f"low limit must be finite and positive, not {low!r}")
    freqs, level = spectrum_dbc(phase, fs, least)
    inside = (freqs >= low) & np.isfinite(level)
    if not np.any(inside):
        raise ValueError("no spectral line above the low limit")
    k = int(np.flatnonzero(inside)[np.argmax(level[inside])])
    return float(freqs[k]), measure.worst([level[k]])


def locked_record(times, errors, start, count, limit):
    """Indices of the first count reference edges after start, whose phase errors all lie within limit.

    A record with fewer edges, or with a larger error, fails.
    """
    times = measure._increasing(times, "reference edges")
    errors = measure._series(errors, "phase errors")
    if times.size != errors.size:
        raise ValueError(f"{times.size} reference edges, {errors.size} phase errors")
    index = np.flatnonzero(times > start)[:count]
    if index.size < count:
        raise ValueError(f"{index.size} reference edges after {start:.6g} s, {count} needed")
    largest = float(np.max(np.abs(errors[index])))
    if largest > limit:
        raise ValueError(f"phase error up to {largest * 1e12:.1f} ps, not in lock")
    return index

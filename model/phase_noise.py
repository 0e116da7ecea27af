"""Oscillator phase noise from kicks and bias-point noise"""

import math

import numpy as np

from kerfrac import measure

# Frequencies at which the .noise runs are read
NOISE_FREQS = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
RING_NODES = 8


def kick_starts(period, kicks, spacing, lead):
    """Start times of kicks spaced spacing periods apart, each a kicks-th of a period later in the cycle."""
    period = _positive(period, "period")
    return [lead * period + k * spacing * period + (k / kicks) * period for k in range(kicks)]


def kick_sensitivity(edges, starts, period_guess, charge, width, spacing):
    """Phase and shift per unit charge (rad/C) of each kick, the clean period and its last whole cycle.

    edges are the ring node's rising crossings. The period is measured on the edges from two
    guessed periods to the first kick, where the ring runs undisturbed. Each kick's shift is
    the mean offset of the edges 1.5 to spacing - 0.1 periods after it from the last edge
    before it stepped on by whole periods; a late edge is a negative shift. The result is
    sorted by phase.
    """
    edges = measure._increasing(edges, "ring edges", least=3)
    starts = measure._increasing(starts, "kick starts", least=1)
    guess = _positive(period_guess, "period guess")
    charge = _positive(charge, "kick charge")
    clean = edges[(edges > 2 * guess) & (edges < starts[0])]
    if clean.size < 3:
        raise ValueError(f"{clean.size} edges before the first kick, 3 needed")
    local = float(np.mean(np.diff(clean)))
    shifts, phases = [], []
    for start in starts:
        before = edges[(edges < start) & (edges > start - 1.2 * local)]
        after = edges[(edges > start + 1.5 * local) & (edges < start + (spacing - 0.1) * local)]
        if before.size < 1 or after.size < 1:
            raise ValueError(f"too few edges about the kick at {start * 1e9:.3f} ns")
        last = before[-1]
        predicted = last + local * np.round((after - last) / local)
        delay = float(np.mean(after - predicted))
        shifts.append(-2 * math.pi * delay / local / charge)
        phases.append(((start + width / 2 - last) / local) % 1.0)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(shifts)[order], local, (clean[-2], clean[-1])


def bias_points(time, waves, window, count):
    """Values of each named wave at count evenly spaced phases of window (start, end)."""
    time = measure._increasing(time, "time")
    start, end = (float(value) for value in window)
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"window {start:.6g} to {end:.6g} s not inside the waveform")
    times = start + (end - start) * np.arange(count) / count
    points = {}
    for name, wave in waves.items():
        wave = measure._series(wave, name)
        if wave.size != time.size:
            raise ValueError(f"{name}: {wave.size} points, time {time.size}")
        points[name] = np.interp(times, time, wave)
    return points


def white_and_flicker(freqs, density):
    """Least-squares fit of density = W + F / f over the measured points, each weighted by its own size."""
    freqs = measure._series(freqs, "noise frequencies")
    density = measure._series(density, "noise density")
    if freqs.size != density.size or np.any(freqs <= 0) or np.any(density <= 0):
        raise ValueError("noise density: positive values at every frequency needed")
    matrix = np.column_stack([np.ones_like(freqs), 1 / freqs]) / density[:, None]
    solution, *_ = np.linalg.lstsq(matrix, np.ones_like(freqs), rcond=None)
    return max(solution[0], 0.0), max(solution[1], 0.0)


def oscillator_phase_noise(freqs, phases, sensitivity, spectra, nodes=RING_NODES, noise_freqs=NOISE_FREQS):
    """Single-sideband L(f) in dBc/Hz of the ring from its sensitivity and the noise at each bias point.

    White noise enters through the rms of sensitivity times noise, flicker through the
    mean of sensitivity times the square root of its density. Every ring node is alike,
    so one node's share is taken nodes times.
    """
    spectra = np.asarray(spectra, dtype=float)
    if spectra.ndim != 2 or spectra.shape[1] != len(noise_freqs):
        raise ValueError(f"noise spectra: {spectra.shape}, rows of {len(noise_freqs)} needed")
    points = spectra.shape[0]
    grid = np.arange(points) / points
    h = np.interp(grid, measure._series(phases, "kick phases"), measure._series(sensitivity, "sensitivity"),
                  period=1.0)
    white, flicker = zip(*(white_and_flicker(noise_freqs, spectrum) for spectrum in spectra))
    white, flicker = np.asarray(white), np.asarray(flicker)
    freqs = np.asarray(freqs, dtype=float)
    rms_white = np.mean(h ** 2 * white)
    dc_flicker = np.mean(h * np.sqrt(flicker)) ** 2
    phase_density = nodes * (rms_white + dc_flicker / freqs) / (2 * math.pi * freqs) ** 2
    return 10 * np.log10(phase_density / 2)


def on_grid(grid, freqs, density):
    """Noise density read at grid, interpolated in log against log frequency."""
    freqs = measure._increasing(freqs, "noise frequencies")
    density = measure._series(density, "noise density")
    if density.size != freqs.size or np.any(density <= 0) or np.any(freqs <= 0):
        raise ValueError("noise density: positive values at every frequency needed")
    return np.exp(np.interp(np.log(grid), np.log(freqs), np.log(density)))


def level_at(freqs, level, freq):
    """Level of a spectrum at one frequency, interpolated against log frequency."""
    freqs = measure._increasing(freqs, "frequencies")
    level = measure._series(level, "level")
    if level.size != freqs.size or not freqs[0] <= freq <= freqs[-1]:
        raise ValueError(f"spectrum from {freqs[0]:g} to {freqs[-1]:g} Hz does not hold {freq:g} Hz")
    return float(np.interp(math.log(freq), np.log(freqs), level))


def _positive(value, name):
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name}: must be finite and positive, not {value!r}")
    return number

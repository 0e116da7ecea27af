"""Oscillator noise from sensitivity and bias-point noise"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import noise  # noqa: E402


def test_white_and_flicker_fit():
    freqs = np.asarray(noise.NOISE_FREQS)
    white, flicker = noise.white_and_flicker(freqs, 2e-24 + 3e-18 / freqs)
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)


def test_white_noise_with_constant_sensitivity():
    # L = nodes h^2 W / (2 (2 pi f)^2), halved for one sideband
    freqs = np.asarray(noise.NOISE_FREQS)
    spectra = np.full((12, freqs.size), 4e-24)
    phases = np.arange(24) / 24
    level = noise.oscillator_phase_noise([1e6], phases, np.full(24, 1e12), spectra)[0]
    expected = 10 * math.log10(8 * 1e24 * 4e-24 / (2 * math.pi * 1e6) ** 2 / 2)
    print(f"{level:.3f} dBc/Hz")
    assert level == pytest.approx(expected, abs=1e-6)


def test_flicker_through_a_sensitivity_without_mean_vanishes():
    # A sensitivity that averages to zero does not upconvert flicker noise
    freqs = np.asarray(noise.NOISE_FREQS)
    spectra = np.tile(1e-18 / freqs, (12, 1))
    phases = np.arange(24) / 24
    odd = np.sin(2 * math.pi * phases) * 1e12
    even = np.full(24, 1e12)
    low = noise.oscillator_phase_noise([1e4], phases, odd, spectra)[0]
    high = noise.oscillator_phase_noise([1e4], phases, even, spectra)[0]
    print(low, high)
    assert high - low > 30

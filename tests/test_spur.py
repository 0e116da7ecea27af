"""Reference spur tests"""

import math

import numpy as np
import pytest

from kerfrac import spur

FREF = 250e6
TREF = 1 / FREF
KVCO = 5e9


def ripple_wave(amplitude, periods=3, step=1e-12, drift=0.0, offset=0.35):
    """Control voltage with a sine at FREF, an optional drift in V/s, and REF edges."""
    t = np.linspace(0.0, periods * TREF, round(periods * TREF / step) + 1)
    v = offset + amplitude * np.sin(2 * np.pi * FREF * t + 0.3) + drift * t
    edges = TREF * np.arange(periods + 1)
    return t, v, edges


def test_known_tone_level():
    # 1 mV at 250 MHz with 5 GHz/V is beta 0.02, so -40 dBc
    t, v, edges = ripple_wave(1e-3)
    level, amplitude = spur.vctrl_spur_dbc(t, v, edges, KVCO)
    print(f"ripple {amplitude * 1e3:.4f} mV, spur {level:.3f} dBc")
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert level == pytest.approx(-40.0, abs=0.01)


def test_double_ripple_is_six_db_up():
    t, v, edges = ripple_wave(2e-3)
    level, _ = spur.vctrl_spur_dbc(t, v, edges, KVCO)
    assert level == pytest.approx(-40.0 + 20 * math.log10(2), abs=0.01)


def test_drift_is_taken_off():
    t, v, edges = ripple_wave(1e-3, drift=2e3)
    level, _ = spur.vctrl_spur_dbc(t, v, edges, KVCO)
    assert level == pytest.approx(-40.0, abs=0.02)


def test_harmonic_is_not_counted():
    t = np.arange(0.0, 2 * TREF, 1e-12)
    v = 0.35 + 1e-3 * np.sin(4 * np.pi * FREF * t)
    assert spur.tone_amplitude(t, v, TREF, TREF) < 1e-6


def test_narrowband_fm_level():
    assert spur.fm_spur_dbc(1e-3, KVCO, FREF) == pytest.approx(-40.0)
    assert spur.fm_spur_dbc(1e-3, 2 * KVCO, FREF) == pytest.approx(-40.0 + 6.0206, abs=1e-3)


def test_swapped_ref_edges_fail():
    t, v, edges = ripple_wave(1e-3)
    edges[-1], edges[-2] = edges[-2], edges[-1]
    with pytest.raises(ValueError):
        spur.vctrl_spur_dbc(t, v, edges, KVCO)


def test_truncated_waveform_fails():
    t, v, edges = ripple_wave(1e-3)
    keep = t < 2.5 * TREF
    with pytest.raises(ValueError):
        spur.vctrl_spur_dbc(t[keep], v[keep], edges, KVCO)


def test_garbled_waveform_fails():
    t, v, edges = ripple_wave(1e-3)
    v[100] = float("nan")
    with pytest.raises(ValueError):
        spur.vctrl_spur_dbc(t, v, edges, KVCO)
    with pytest.raises(ValueError):
        spur.vctrl_spur_dbc(t, v[:-5], edges, KVCO)
    with pytest.raises(ValueError):
        spur.vctrl_spur_dbc(t, ["a"] * t.size, edges, KVCO)


def test_flat_line_fails():
    t, v, edges = ripple_wave(0.0)
    with pytest.raises(ValueError):
        spur.vctrl_spur_dbc(t, v, edges, KVCO)


def test_bad_gain_fails():
    t, v, edges = ripple_wave(1e-3)
    for bad in (0.0, -KVCO, float("nan")):
        with pytest.raises(ValueError):
            spur.vctrl_spur_dbc(t, v, edges, bad)


def oscillator_edges(f0, deviation, modulation, duration, phase=0.0):
    """Rising edges at f0 whose times move by deviation x sin at modulation."""
    nominal = np.arange(0.0, duration, 1 / f0)
    return nominal + deviation * np.sin(2 * np.pi * modulation * nominal + phase)


def test_edge_phase_known_level():
    # 1 ps at 4 GHz is 0.02513 rad of phase, so 20 log10(0.01257) = -38.02 dBc
    edges = oscillator_edges(4e9, 1e-12, FREF, 4 * TREF)
    level = spur.edge_spur_dbc(edges, FREF)
    print(f"edge spur {level:.3f} dBc")
    assert level == pytest.approx(20 * math.log10(math.pi * 4e9 * 1e-12), abs=0.05)


def test_edge_phase_ignores_the_other_tone():
    edges = oscillator_edges(4e9, 1e-12, 2 * FREF, 4 * TREF)
    assert spur.edge_spur_dbc(edges, FREF) < -60


def test_swapped_oscillator_edges_fail():
    edges = oscillator_edges(4e9, 1e-12, FREF, 4 * TREF)
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(ValueError):
        spur.edge_spur_dbc(edges, FREF)


def test_short_edge_record_fails():
    edges = oscillator_edges(4e9, 1e-12, FREF, 1.5 * TREF)
    with pytest.raises(ValueError):
        spur.edge_spur_dbc(edges, FREF)


def test_wideband_fm_fails():
    # beta = 5e9 * 10e-3 / 250e6 = 0.2 is the largest accepted, 0.5 is refused
    assert spur.fm_spur_dbc(10e-3, KVCO, FREF) == pytest.approx(20 * np.log10(0.1))
    with pytest.raises(ValueError, match="narrowband"):
        spur.fm_spur_dbc(25e-3, KVCO, FREF)

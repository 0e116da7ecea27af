"""Loop dynamics and noise budget"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

FREF = 250e6
TREF = 1 / FREF
SEARCH_LOW = 1e3
SEARCH_HIGH = 10e9
HALF_POWER = 1 / math.sqrt(2)


def _positive(name, value, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(value):
        raise ValueError(f"{name}: not finite")
    if value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name}: {value:g} must be positive")
    return value


@dataclass(frozen=True)
class Loop:
    """Linear loop in the phase domain: pump, R1 + C1 with C2 shunt, oscillator, divider and delay.

    kvco is in Hz/V, icp in A, ratio is N.F, delay in seconds (sampling delay plus the
    converter's latency).
    """
    kvco: float
    icp: float
    r1: float
    c1: float
    c2: float
    ratio: float
    delay: float = 0.0

    def __post_init__(self):
        for name in ("kvco", "icp", "r1", "c1", "ratio"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        object.__setattr__(self, "c2", _positive("c2", self.c2, allow_zero=True))
        object.__setattr__(self, "delay", _positive("delay", self.delay, allow_zero=True))

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r1 * self.c1)

    @property
    def pole_hz(self):
        if self.c2 == 0:
            return math.inf
        return (self.c1 + self.c2) / (2 * math.pi * self.r1 * self.c1 * self.c2)

    def gain(self, freq):
        """Open-loop gain G(j 2 pi f)."""
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        total = self.c1 + self.c2
        shunt = self.r1 * self.c1 * self.c2 / total
        impedance = (1 + s * self.r1 * self.c1) / (s * total * (1 + s * shunt))
        return self.icp * self.kvco * impedance / (self.ratio * s) * np.exp(-s * self.delay)

    def phase_deg(self, freq):
        """Phase of G without wrapping: -180 deg, the zero, the pole and the delay."""
        w = 2 * math.pi * np.asarray(freq, dtype=float)
        pole = 0.0 if self.c2 == 0 else np.arctan(w / (2 * math.pi * self.pole_hz))
        radians = -math.pi + np.arctan(w / (2 * math.pi * self.zero_hz)) - pole - w * self.delay
        return np.degrees(radians)

    def closed(self, freq):
        """Reference phase to output phase over N: G / (1 + G)."""
        g = self.gain(freq)
        return g / (1 + g)


def crossover_hz(loop):
    """Frequency at which |G| = 1; |G| falls monotonically with frequency."""
    def excess(log_f):
        return math.log(abs(loop.gain(math.exp(log_f))))
    low, high = math.log(SEARCH_LOW), math.log(SEARCH_HIGH)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("crossover outside 1 kHz to 10 GHz")
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-12))


def phase_margin_deg(loop):
    return float(180 + loop.phase_deg(crossover_hz(loop)))


def bandwidth_hz(loop):
    """Closed-loop -3 dB frequency of reference phase to output phase.

    The response may peak above 1 first, so the search starts past the peak.
    """
    centre = crossover_hz(loop)
    grid = np.geomspace(centre / 100, centre * 100, 4001)
    magnitude = np.abs(loop.closed(grid))
    if magnitude[0] < HALF_POWER:
        raise ValueError("closed loop already below -3 dB a hundredth of the crossover")
    peak = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude[peak:] < HALF_POWER)
    if not below.size:
        raise ValueError("closed loop does not fall below -3 dB within 100 times the crossover")
    k = peak + int(below[0])

    def excess(log_f):
        return abs(loop.closed(math.exp(log_f))) - HALF_POWER
    return math.exp(optimize.brentq(excess, math.log(grid[k - 1]), math.log(grid[k]), xtol=1e-12))


def loop_delay(latency):
    """Half a reference period of sampling delay plus the converter's latency."""
    return TREF / 2 + _positive("latency", latency, allow_zero=True)


# ---------------------------------------------------------------- sweep

def band_frequency(curve, vctrl):
    c0, c1, c2 = curve["coeffs"]
    return c0 + c1 * vctrl + c2 * vctrl * vctrl


def operating_point(curve, target_hz):
    """VCTRL and Kvco at which a band runs at the target, or None outside its window."""
    low, high = curve["window"]
    if not band_frequency(curve, low) <= target_hz <= band_frequency(curve, high):
        return None
    vctrl = optimize.brentq(lambda v: band_frequency(curve, v) - target_hz, low, high, xtol=1e-9)
    c0, c1, c2 = curve["coeffs"]
    kvco = c1 + 2 * c2 * vctrl
    if not kvco > 0:
        raise ValueError(f"band gain {kvco:g} Hz/V at {vctrl:.3f} V is not positive")
    return vctrl, kvco


def sweep(curves, icp, r1, c1, c2, latency, ratios):
    """Crossover, bandwidth and margin for every N.F and every band whose window holds it.

    curves maps band to {"coeffs": (c0, c1, c2) about v = 0, "window": (low, high)}.
    Every band that could hold the frequency is taken, so the figures do not rest on which
    neighbour band search picks. icp is the pump current in A, or a function of band and
    N.F that returns it. latency is the converter's latency in seconds, or a function
    of (ratio, band) that gives it.
    """
    if not curves:
        raise ValueError("no band curves")
    rows = []
    for ratio in ratios:
        target = _positive("ratio", ratio) * FREF
        found = False
        for band, curve in sorted(curves.items()):
            point = operating_point(curve, target)
            if point is None:
                continue
            found = True
            vctrl, kvco = point
            current = icp(band, ratio) if callable(icp) else icp
            delay = loop_delay(latency(ratio, band) if callable(latency) else latency)
            loop = Loop(kvco, current, r1, c1, c2, ratio, delay)
            rows.append({"ratio": ratio, "band": band, "vctrl": vctrl, "kvco": kvco, "icp": loop.icp, "delay": delay,
                         "crossover_hz": crossover_hz(loop), "bandwidth_hz": bandwidth_hz(loop),
                         "margin_deg": phase_margin_deg(loop)})
        if not found:
            raise ValueError(f"no band reaches {target / 1e9:.4f} GHz")
    return rows


# ---------------------------------------------------------------- settling

def step_settings(band_freqs, step):
    """Two N.F settings (N, F in 8192ths) a ratio step apart, placed about the middle of a band's window.

    band_freqs are the band's frequencies at the bottom, middle and top of the window. The
    band must span 2% more than the step.
    """
    f_low, _, f_high = (_positive("band frequency", value) for value in band_freqs)
    step = _positive("step", step)
    if f_high / f_low < step * 1.02:
        raise ValueError(f"band spans {100 * (f_high / f_low - 1):.1f}%, too little for a {100 * (step - 1):.0f}% step")
    start = math.sqrt(f_low * f_high / step)
    settings = []
    for target in (start, start * step):
        code = round(target / FREF * 8192)
        settings.append((code // 8192, code % 8192))
    return settings


def settle_time(time, cycles, target_hz, step_at, ppm=100.0, window=8):
    """Time from the step until the frequency, averaged over window reference cycles, stays within ppm.

    A single reference cycle carries the residue's truncation and the pump's ripple, about
    100 ppm at times, so the frequency is taken as a count over several cycles. Each
    average is dated at its window's end.
    """
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if time.size != cycles.size or time.size <= window:
        raise ValueError(f"{time.size} reference cycles, more than {window} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(cycles))):
        raise ValueError("trace value not finite")
    freq = (cycles[window:] - cycles[:-window]) / (time[window:] - time[:-window])
    ends = time[window:]
    after = ends > step_at
    if not np.any(after):
        raise ValueError("no averaging window ends after the step")
    error = np.abs(freq[after] / target_hz - 1) * 1e6
    if error[-1] > ppm:
        raise ValueError(f"frequency error {error[-1]:.1f} ppm at the end")
    if np.all(error <= ppm):
        raise ValueError(f"frequency never left {ppm:.0f} ppm, so the step was not applied")
    last_out = int(np.flatnonzero(error > ppm)[-1])
    return float(ends[after][last_out + 1] - step_at)


def step_response(time, errors, step_at, lead=0.1e-6, last=32):
    """Largest error in the cycles before a phase step, the first error after it and the largest in the last cycles.

    The first error is the largest in magnitude of the three cycles after the step, with its
    sign. The two largest are magnitudes.
    """
    time, errors = _trace(time, errors)
    before = errors[(time > step_at - lead) & (time < step_at)]
    after = errors[time > step_at]
    if before.size < 1 or after.size < 3 + last:
        raise ValueError(f"{before.size} cycles before the step and {after.size} after it")
    first = float(after[np.argmax(np.abs(after[:3]))])
    return float(np.max(np.abs(before))), first, float(np.max(np.abs(errors[-last:])))


def counted_frequency(time, cycles, before, window=8):
    """Frequency counted over the last window reference cycles that end before the given time."""
    time, cycles = _trace(time, cycles)
    early = np.flatnonzero(time < before)
    if early.size <= window:
        raise ValueError(f"{early.size} reference cycles before {before:.6g} s, more than {window} needed")
    end = early[-1]
    return float((cycles[end] - cycles[end - window]) / (time[end] - time[end - window]))


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("trace: time and values must be 1-D series of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("trace value not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("trace time does not increase")
    return time, values


# ---------------------------------------------------------------- noise

def integrated_jitter(freq, phase_noise_dbc, carrier_hz, low=10e3, high=100e6):
    """RMS jitter in seconds from single-sideband phase noise L(f) in dBc/Hz.

    The spectrum is integrated on a log grid between low and high, interpolated in dB
    against log frequency, and both sidebands are counted.
    """
    freq = np.asarray(freq, dtype=float)
    level = np.asarray(phase_noise_dbc, dtype=float)
    if freq.ndim != 1 or freq.shape != level.shape or freq.size < 2:
        raise ValueError("phase noise: frequency and level must be 1-D series of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(level))):
        raise ValueError("phase noise: value not finite")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("phase noise: frequency does not increase")
    if freq[0] > low or freq[-1] < high:
        raise ValueError(f"phase noise covers {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 2001)
    density = 10 ** (np.interp(np.log(grid), np.log(freq), level) / 10)
    variance = 2 * np.trapezoid(density, grid)
    return float(math.sqrt(variance) / (2 * math.pi * _positive("carrier", carrier_hz)))


BOLTZMANN = 1.380649e-23


def oscillator_transfer(loop, freq):
    """Oscillator phase to output phase: 1 / (1 + G)."""
    return 1 / (1 + loop.gain(freq))


def pump_transfer(loop, freq):
    """Pump noise current (A) to output phase (rad): N G / (1 + G) times 2 pi / Icp."""
    return loop.ratio * loop.closed(freq) * 2 * math.pi / loop.icp


def resistor_transfer(loop, freq):
    """R1's noise voltage (V) to output phase (rad).

    The pump is a current source, so R1's noise divides between C1 and C2 onto VCTRL,
    and the oscillator integrates it. The loop then takes off 1 / (1 + G).
    """
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    onto_vctrl = 1 / (1 + s * loop.r1 * loop.c2 + loop.c2 / loop.c1)
    return onto_vctrl * 2 * math.pi * loop.kvco / s * oscillator_transfer(loop, freq)


def phase_noise_dbc(loop, freq, oscillator_dbc=None, pump_a2=None, pump_duty=1.0, reference_dbc=None,
                    edge_jitter=0.0, temperature=25.0):
    """Single-sideband output phase noise L(f) in dBc/Hz of each source and their sum.

    oscillator_dbc is the free-running oscillator's L(f) at freq, pump_a2 the pump's noise
    current density (A^2/Hz) while it conducts, for pump_duty of the time. reference_dbc is
    the reference's L(f), and edge_jitter the converter's white rms jitter in seconds,
    sampled once a reference period. A source left out adds nothing, and a level that is
    not finite fails.
    """
    freq = np.asarray(freq, dtype=float)
    carrier = loop.ratio * FREF
    closed = np.abs(loop.closed(freq)) ** 2
    sources = {}
    if oscillator_dbc is not None:
        sources["oscillator"] = 10 ** (np.asarray(oscillator_dbc, dtype=float) / 10) * np.abs(oscillator_transfer(loop, freq)) ** 2
    if pump_a2 is not None:
        sources["pump"] = 0.5 * np.asarray(pump_a2, dtype=float) * pump_duty * np.abs(pump_transfer(loop, freq)) ** 2
    kelvin = temperature + 273.15
    sources["resistor"] = 0.5 * 4 * BOLTZMANN * kelvin * loop.r1 * np.abs(resistor_transfer(loop, freq)) ** 2
    if reference_dbc is not None:
        sources["reference"] = 10 ** (np.asarray(reference_dbc, dtype=float) / 10) * loop.ratio ** 2 * closed
    if edge_jitter:
        # White time jitter sampled at FREF, in output radians, folded into 0 to FREF / 2
        sources["converter"] = 0.5 * (2 * math.pi * carrier * edge_jitter) ** 2 * 2 / FREF * closed
    for name, value in sources.items():
        if not np.all(np.isfinite(value)) or np.any(value < 0):
            raise ValueError(f"{name} noise: value not finite")
    total = sum(sources.values())
    levels = {name: 10 * np.log10(value) for name, value in sources.items()}
    levels["total"] = 10 * np.log10(total)
    return levels

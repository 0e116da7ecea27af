"""Model parameters from block runs"""

import json
import math
import pathlib
import re

import numpy as np

from kerfrac import icp_table, ring
from kerfrac.bench import ANALOG, ROOT, BenchError, progress, load_bench

FREF = 250e6
LOW_HZ = 2.0e9
HIGH_HZ = 4.0e9
START_BAND = 11
BAND_RATIO = 1.2

# Largest step of the staircase runs. At ff most bands stop at 2 ps with the step collapsed at
# di_stop once VCTRL is high, and the 1 ps rerun costs twice a 2 ps run; 1.25 ps runs through.
CURVE_STEP = 1.25e-12

# Detector reset pulse, design value, for a model fit made without the detector run
T_RESET = 32e-12

# Converter fit: codes and the spacing of its input pulses
CODES = (0, 64, 127)
CONVERTER_SPACING = 2e-9

# Block benches whose run functions the fit calls
BLOCKS = ("vco", "pfdcp", "dtc")

LEAVES = [
    "bias", "pfd", "cp_amp", "lf", "vset", "bbpd", "lockdet",
    "vco_stage", "vco_tap", "d2s", "div23", "retime_ff",
    "schmitt", "mux2", "code_latch",
]

# Scalar parameters written to the model's include, by macro name
SCALARS = {
    "vdd": "PLL_VDD", "icp_unit": "PLL_ICP_UNIT", "mismatch": "PLL_MISMATCH", "t_reset": "PLL_T_RESET",
    "r1": "PLL_R1", "c1": "PLL_C1", "c2": "PLL_C2", "dtc_latency": "PLL_DTC_LATENCY",
    "dtc_gain": "PLL_DTC_GAIN", "dtc_bow": "PLL_DTC_BOW", "dtc_range": "PLL_DTC_RANGE",
    "bbpd_offset": "PLL_BBPD_OFFSET",
}

# Written only when the fit has them, so that a caller with design values leaves them out
MEASURED = {"lock_sample": "PLL_LOCK_SAMPLE", "dtc_range_step": "PLL_DTC_RANGE_STEP"}


def ratio(n, f):
    return n + f / 8192


_loaded = {}


def block(name):
    """A block bench's module, imported once."""
    if name not in _loaded:
        _loaded[name] = load_bench(name)
    return _loaded[name]


def load_blocks():
    """Import every block bench the fit runs, so that a missing package fails before the first run."""
    for name in BLOCKS:
        block(name)


# ---------------------------------------------------------------- filter and range table

_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def filter_values(text, rscale, cscale):
    """R1, C1 and C2 of the filter deck at the corner's spread."""
    values = {}
    for name, scale_name, scale in (("R1", "rscale", rscale), ("C1", "cscale", cscale), ("C2", "cscale", cscale)):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{\s*([0-9.]+)(meg|[fpnumk]?)\s*\*\s*{scale_name}\s*\}}", text)
        if not found:
            raise BenchError(f"filter deck: no {name} scaled by {scale_name}")
        values[name.lower()] = float(found.group(1)) * _SCALE[found.group(2).lower()] * scale
    return values


def range_table(text):
    """RANGE for each band and N from the logic's table: {band: [RANGE at N = 8 .. 16]}."""
    table = {}
    for band, row in re.findall(r"4'd(\d+):\s*row\s*=\s*\{([^}]*)\}", text):
        values = [int(value) for value in re.findall(r"2'd(\d)", row)]
        if len(values) != 9:
            raise BenchError(f"range table: band {band} has {len(values)} entries, 9 needed")
        table[int(band)] = values[::-1]
    if sorted(table) != list(range(16)):
        raise BenchError(f"range table: bands {sorted(table)}, 0 to 15 needed")
    return table


def range_setting(table, band, n):
    column = min(max(int(n), 8), 16) - 8
    return table[band][column]


# ---------------------------------------------------------------- oscillator

def window(vdd):
    return 0.2, vdd - 0.2


class BandWalk:
    """Staircase runs of the oscillator's bands at one corner, each band run once, when first asked for.

    Every run sets VCTRL to the bottom, middle and top of the control window in turn. The
    middle is vdd/2, where the logic holds VCTRL while it counts a band.
    """

    def __init__(self, setup):
        self.sweep = block("vco").Sweep(setup, step=CURVE_STEP)
        low, high = window(setup.vdd)
        self.levels = [low, (low + high) / 2, high]
        self.measured = {}

    def freqs(self, band, guesses=None):
        if band not in self.measured:
            freqs = self.sweep.staircase(band, self.levels, guesses or self.guesses(band), f"curve_band{band}")
            if not freqs[0] < freqs[1] < freqs[2]:
                raise BenchError(f"band {band}: frequency does not rise with VCTRL ({freqs})")
            self.measured[band] = freqs
            progress(f"band {band:2d}: {', '.join(f'{f / 1e9:.3f}' for f in freqs)} GHz "
                     f"at {', '.join(f'{v:.3f}' for v in self.levels)} V")
        return self.measured[band]

    def guesses(self, band):
        """Expected frequencies of a band, from the two measured bands nearest it."""
        if not self.measured:
            raise BenchError(f"band {band}: no band measured to guess its frequencies from")
        near = min(self.measured, key=lambda known: (abs(known - band), known))
        others = [known for known in self.measured if known != near]
        if not others:
            return [f * BAND_RATIO ** (band - near) for f in self.measured[near]]

        # Scale each level by the ratio per band between the nearest band and its nearest neighbour
        far = min(others, key=lambda known: (abs(known - near), known))
        steps = [(a / b) ** (1 / (near - far)) for a, b in zip(self.measured[near], self.measured[far])]
        return [f * step ** (band - near) for f, step in zip(self.measured[near], steps)]

    def pick(self, ratio):
        return pick_band(self.freqs, ratio)


def band_curves(setup, ratio, low_hz=LOW_HZ, high_hz=HIGH_HZ, start=START_BAND, channels=()):
    """Band that band search picks at N.F = ratio, and f(VCTRL) of every band it picks from low_hz to high_hz.

    With channels (further N.F ratios inside the range) it also returns the band picked at each.

    The walk runs the start band, then every band that the search visits at N.F = ratio and
    at the two ends of the range, and then every band between the ends' bands. Bands picked
    for frequencies inside the range lie between those at its ends, because a higher target
    never picks a lower band. Bands visited only for their count are not fitted.
    """
    walk = BandWalk(setup)
    middle = (low_hz * high_hz) ** 0.5
    walk.freqs(start, [0.8 * middle, middle, 1.2 * middle])
    band = walk.pick(ratio)
    ends = [walk.pick(low_hz / FREF), walk.pick(high_hz / FREF)]
    fitted = range(min(ends + [band]), max(ends + [band]) + 1)
    curves = {}
    for fit_band in fitted:
        freqs = walk.freqs(fit_band)
        curves[fit_band] = {"coeffs": [float(c) for c in np.polyfit(walk.levels, freqs, 2)[::-1]],
                            "window": [walk.levels[0], walk.levels[2]], "freqs": freqs}
    picks = {channel: walk.pick(channel) for channel in channels}
    counted = sorted(set(walk.measured) - set(fitted))
    if counted:
        progress(f"bands counted and not fitted: {', '.join(map(str, counted))}")
    if set(picks.values()) - set(curves):
        raise BenchError(f"channels pick bands {sorted(set(picks.values()))} outside the fitted {sorted(curves)}")
    return (curves, band, picks) if channels else (curves, band)


def pick_band(freqs, ratio):
    """Band that the logic's band search picks at N.F = ratio, which must reach N.F times FREF.

    freqs(band) gives a band's frequencies at the bottom, middle and top of the control
    window. The search counts each band it visits with VCTRL at the middle, and only those
    bands are asked for.
    """
    target = ratio * FREF
    band = ring.band_search(lambda visited: ring.window_count(freqs(visited)[1], target))
    f_low, _, f_high = freqs(band)
    if not f_low <= target <= f_high:
        raise BenchError(f"band search picks band {band} at N.F {ratio:.5f}, which runs from "
                         f"{f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz and does not reach {target / 1e9:.4f} GHz")
    return band


def vctrl_for(curve, target_hz):
    c0, c1, c2 = curve["coeffs"]
    low, high = curve["window"]
    roots = [r.real for r in np.roots([c2, c1, c0 - target_hz]) if abs(r.imag) < 1e-12]
    inside = [r for r in roots if low - 1e-6 <= r <= high + 1e-6]
    if not inside:
        raise BenchError(f"{target_hz / 1e9:.4f} GHz lies outside the band's window")
    return min(inside, key=lambda r: abs(r - (low + high) / 2))


def all_bands(curves):
    """Every band's coefficients, unfitted bands scaled from the nearest fitted one.

    Bands outside 2.0 to 4.0 GHz are only reached during band search, where the step
    between neighbours is what matters.
    """
    fitted = sorted(curves)
    if len(fitted) >= 2:
        step = (curves[fitted[-1]]["freqs"][1] / curves[fitted[0]]["freqs"][1]) ** (1 / (fitted[-1] - fitted[0]))
    else:
        step = BAND_RATIO
    table = {}
    for band in range(16):
        nearest = min(fitted, key=lambda b: abs(b - band))
        scale = step ** (band - nearest)
        table[band] = [c * scale for c in curves[nearest]["coeffs"]]
    return table


# ---------------------------------------------------------------- pump and converter

def pump(setup, icp):
    up, down = block("pfdcp").pump_current(setup, icp)
    if not (up > 0 and down > 0):
        raise BenchError(f"pump at ICP {icp}: up {up:g} A, down {down:g} A")
    mean = (up + down) / 2
    progress(f"pump at ICP {icp}: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA")
    return {"icp_unit": mean / (icp + 1), "mismatch": (up - down) / mean}


def converter(setup, freq_hz, range_bits, codes=CODES):
    """Latency, span over 127/128 T, and bow at code 64 from codes 0, 64 and 127, or INL from all 128."""
    delays = block("dtc").transfer(setup, freq_hz, list(codes), range_bits, period=CONVERTER_SPACING)
    if len(delays) != len(codes):
        raise BenchError(f"converter: {len(delays)} delays for {len(codes)} codes")
    if list(codes) == list(range(128)):
        return converter_table(delays, 1 / freq_hz)
    return converter_fit([delays[list(codes).index(code)] for code in CODES], 1 / freq_hz)


def converter_ends(delays, period):
    """Latency and span over 127/128 T from the delays at codes 0 and 127."""
    d0, d127 = (float(d) for d in delays)
    for name, value in (("code 0", d0), ("code 127", d127)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"converter: delay at {name} is {value!r}")
    gain = (d127 - d0) / (127 / 128 * float(period))
    if not 0.5 < gain < 1.5:
        raise BenchError(f"converter: span {gain:.3f} of 127/128 T")
    return {"dtc_latency": d0, "dtc_gain": gain}


def range_step(latency, other_latency, range_bits, other_bits):
    """Latency added by each RANGE setting, from code 0 at two settings."""
    values = [float(latency), float(other_latency)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"converter: latencies {values!r}")
    if int(other_bits) == int(range_bits):
        raise BenchError(f"converter: RANGE {range_bits} twice")
    step = (values[1] - values[0]) / (int(other_bits) - int(range_bits))
    if step <= 0:
        raise BenchError(f"converter: latency falls with RANGE ({step * 1e12:.1f} ps a setting)")
    return step


def latency_at(params, table, band, ratio):
    """Converter latency at a band and N.F.

    The fitted latency is moved by the RANGE step for the table's setting there. With
    latency_points, (oscillator period, RANGE, latency) measured at several frequencies, the
    points are first brought to the fitted RANGE the same way and interpolated in the period,
    held flat beyond the outermost.
    """
    setting = range_setting(table, band, ratio)
    step = params["dtc_range_step"]
    base = params["dtc_range"]
    latency = params["dtc_latency"]
    points = params.get("latency_points")
    if points:
        known = sorted((period, value - (bits - base) * step) for period, bits, value in points)
        latency = float(np.interp(1 / (ratio * FREF), [period for period, _ in known], [value for _, value in known]))
    return latency + (setting - base) * step


def neighbour_range(range_bits):
    return range_bits + 1 if range_bits < 3 else range_bits - 1


def detector(setup, icp):
    """Reset pulse and lock sampler delay from the pump bench's detector run."""
    timing = block("pfdcp").detector_run(setup, icp)
    reset, sample = timing["reset"], timing["sample_delay"]
    for name, value in (("reset pulse", reset), ("lock sampler delay", sample)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"detector: {name} {value!r}")
    progress(f"detector at ICP {icp}: reset pulse {reset * 1e12:.1f} ps, lock sampler {sample * 1e12:.1f} ps after the edge")
    return {"t_reset": reset, "lock_sample": sample}


def channel_converter(setup, freq_hz, range_bits):
    """Latency and span at one channel's frequency and RANGE, from codes 0 and 127."""
    title = f"transfer_{freq_hz / 1e9:.5f}g_r{range_bits}"
    delays = block("dtc").transfer(setup, freq_hz, [0, 127], range_bits, title=title, period=CONVERTER_SPACING)
    if len(delays) != 2:
        raise BenchError(f"converter: {len(delays)} delays for 2 codes")
    return converter_ends(delays, 1 / freq_hz)


def gain_word(span):
    """GAIN word that the LMS trims to for a converter span (in 127/128 T), 2048 at a span of one."""
    span = float(span)
    if not math.isfinite(span) or span <= 0:
        raise BenchError(f"converter span {span!r}")
    return round(2048 / span)


def converter_table(delays, period):
    """Latency, span and the INL of every code in LSB of T/128, from all 128 delays."""
    delays = np.asarray(delays, dtype=float)
    if delays.size != 128 or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise BenchError("converter: 128 finite positive delays needed")
    result = converter_fit([delays[0], delays[64], delays[127]], period)
    lsb = period / 128
    codes = np.arange(128)
    inl = (delays - delays[0] - result["dtc_gain"] * codes * lsb) / lsb
    result.update({"dtc_bow": 0.0, "inl": [float(value) for value in inl]})
    return result


def converter_fit(delays, period):
    d0, d64, d127 = (float(d) for d in delays)
    for name, value in (("code 0", d0), ("code 64", d64), ("code 127", d127)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"converter: delay at {name} is {value!r}")
    gain = (d127 - d0) / (127 / 128 * period)
    bow = (d64 - d0 - gain * period * 64 / 128) / (4 * (64 / 127) * (63 / 127))
    if not 0.5 < gain < 1.5:
        raise BenchError(f"converter: span {gain:.3f} of 127/128 T")
    return {"dtc_latency": d0, "dtc_gain": gain, "dtc_bow": bow}


# ---------------------------------------------------------------- the whole fit

def fit(setup, settle_ratio, low_hz=LOW_HZ, high_hz=HIGH_HZ, codes=CODES, channels=(), ends=False):
    """Block runs at the setup's corner, and the model's parameters from them.

    Each of channels (N.F ratios) gets its own band, VCTRL, RANGE and the converter's
    latency and span at its frequency, under result["channels"]. With ends, the converter's
    latency is also measured at low_hz and high_hz, at the RANGE of the bands picked there,
    for latency_at.
    """
    cpu_before = sum(setup.cpu.values())
    if channels:
        curves, band, picks = band_curves(setup, settle_ratio, low_hz, high_hz, channels=channels)
    else:
        curves, band = band_curves(setup, settle_ratio, low_hz, high_hz)
        picks = {}
    target = settle_ratio * FREF
    vctrl = vctrl_for(curves[band], target)
    c0, c1, c2 = curves[band]["coeffs"]
    kvco = c1 + 2 * c2 * vctrl
    filter_params = filter_values((ANALOG / "lf.sp").read_text(), setup.rscale, setup.cscale)

    # Take ICP and RANGE from the logic's tables at the band and N in use
    icp = icp_table.icp(band, icp_table.column(settle_ratio))
    table = range_table((ROOT / "rtl" / "range_table.sv").read_text())
    range_bits = range_setting(table, band, settle_ratio)
    progress(f"operating point: band {band}, VCTRL {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
             f"ICP {icp}, RANGE {range_bits}")

    params = {"vdd": setup.vdd, "bbpd_offset": 0.0, "dtc_range": range_bits}
    params.update(filter_params)
    params.update(detector(setup, icp))

    # Measure the pump at the code in use, because its current does not scale with ICP + 1
    params.update(pump(setup, icp))
    converter_before = sum(setup.cpu.values())
    params.update(converter(setup, target, range_bits, codes))
    converter_cpu = sum(setup.cpu.values()) - converter_before
    inl = params.pop("inl", None)
    progress(f"converter at {target / 1e9:.4f} GHz, RANGE {range_bits}: latency {params['dtc_latency'] * 1e12:.1f} ps, "
             f"span {params['dtc_gain']:.4f}, bow {params['dtc_bow'] * 1e12:.2f} ps")

    # Take the RANGE step from code 0 at the neighbouring setting
    other = neighbour_range(range_bits)
    other_latency = block("dtc").transfer(setup, target, [0], other, period=CONVERTER_SPACING)[0]
    params["dtc_range_step"] = range_step(params["dtc_latency"], other_latency, range_bits, other)
    progress(f"converter at RANGE {other}: latency {other_latency * 1e12:.1f} ps, "
             f"{params['dtc_range_step'] * 1e12:.1f} ps a RANGE setting")

    # Latency at both ends of the range, in the bands picked there
    if ends:
        points = [(1 / target, range_bits, params["dtc_latency"])]
        for end_hz, end_band in ((low_hz, min(curves)), (high_hz, max(curves))):
            end_range = range_setting(table, end_band, end_hz / FREF)
            # Codes 0 and 127 at the converter bench's own spacing, because at 2.0 GHz and ss
            # a lone code 0 at the fit's 2 ns spacing gave doubled FB pulses
            ends_fit = converter_ends(block("dtc").transfer(setup, end_hz, [0, 127], end_range), 1 / end_hz)
            latency = ends_fit["dtc_latency"]
            points.append((1 / end_hz, end_range, latency))
            progress(f"converter at {end_hz / 1e9:.3f} GHz, band {end_band}, RANGE {end_range}: latency {latency * 1e12:.1f} ps, "
                     f"span {ends_fit['dtc_gain']:.4f}")
        params["latency_points"] = points

    # Each channel's band, RANGE and converter at its own frequency
    found = {}
    for channel, channel_band in picks.items():
        channel_hz = channel * FREF
        channel_range = range_setting(table, channel_band, channel)
        found[channel] = {"band": channel_band, "vctrl": vctrl_for(curves[channel_band], channel_hz),
                          "dtc_range": channel_range}
        found[channel].update(channel_converter(setup, channel_hz, channel_range))
        progress(f"channel N.F {channel:.6f} ({channel_hz / 1e9:.5f} GHz): band {channel_band}, "
                 f"VCTRL {found[channel]['vctrl']:.4f} V, RANGE {channel_range}, latency "
                 f"{found[channel]['dtc_latency'] * 1e12:.1f} ps, span {found[channel]['dtc_gain']:.4f}")
    return {"params": params, "curves": curves, "bands": all_bands(curves), "icp": icp, "inl": inl,
            "pump_currents": {icp: params["icp_unit"] * (icp + 1)},
            "band": band, "vctrl": vctrl, "kvco": kvco, "range_table": table, "channels": found,
            "cpu": sum(setup.cpu.values()) - cpu_before, "converter_cpu": converter_cpu}


def include_text(params, bands, inl=None):
    """Macro definitions that replace the model's design values."""
    lines = ["// Fitted loop model parameters"]
    present = list(SCALARS.items()) + [(key, macro) for key, macro in MEASURED.items() if key in params]
    for key, macro in present:
        value = params[key]
        if not math.isfinite(value):
            raise BenchError(f"fit: {key} is not finite")
        lines.append(f"`define {macro} {int(value)}" if key == "dtc_range" else f"`define {macro} {value:.9e}")
    statements = []
    for band in range(16):
        coeffs = bands[band]
        statements += [f"band_c{k}[{band}] = {coeffs[k]:.9e};" for k in range(3)]
    lines.append("`define PLL_BAND_CURVES \\\n" + " \\\n".join(statements))
    if inl is not None:
        if len(inl) != 128:
            raise BenchError(f"fit: {len(inl)} INL values, 128 needed")
        lines.append("`define PLL_DTC_INL \\\n" + " \\\n".join(f"dtc_inl[{code}] = {value:.6e};"
                                                                for code, value in enumerate(inl)))
    return "\n".join(lines) + "\n"


def write(folder, result):
    folder = pathlib.Path(folder)
    (folder / "pll_model_fit.svh").write_text(include_text(result["params"], result["bands"], result.get("inl")))
    record = {key: result.get(key) for key in ("params", "icp", "band", "vctrl", "kvco", "inl")}
    record["curves"] = {str(band): curve for band, curve in result["curves"].items()}
    (folder / "fit.json").write_text(json.dumps(record, indent=1))

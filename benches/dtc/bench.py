#!/usr/bin/env python3
"""Converter bench"""

import argparse
import copy
import importlib.util
import math
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kerfrac import dtc_figures, early_timing, flow_reports, measure, range_table, ring, waves  # noqa: E402
from kerfrac.bench import (  # noqa: E402
    WIRE_LOAD, BenchError, Setup, judged_at, load_bench, progress, report, run_main,
)

LEAVES = ["retime_ff", "schmitt", "mux2", "code_latch", "vco_stage", "vco_tap", "d2s", "div23", "bbpd"]
PARENTS = ["phase3", "pi_unit", "dtc_stage", "code_reg", "dtc"]
DECK = pathlib.Path(__file__).with_name("converter.sp")
FREF = 250e6

# Ratio of mid-window frequencies from one band to the next, used only to guess the next band to run

# Pulse spacing of the trains, the shortest FBCLK period of acquisition taken as a design bound,
# and the gap of lock kept once for each kind of step. The least FBCLK period found on the ring is
# 2.363 ns (N = 9 over band 12 with VCTRL at vdd, at ss and -40 C), so the bound sits below it.
SPACING = 2.3e-9
GAP = 4.0e-9
FIRST_EDGE = 2.0e-9
EDGE_TIME = 20e-12
# The code changes at the constraints' budget after the CK edge that launches P1. FBCLK at
# the logic's port follows that edge by phase3's and its buffer's delay, so the code still
# comes that much before the latest time the constraints allow.
LOGIC_DELAY = flow_reports.code_budget_ps((ROOT / "flow/constraint.sdc").read_text()) * 1e-12 - EDGE_TIME / 2

# No FB edge can follow an input edge sooner than this
LEAST_LATENCY = 0.3e-9

GAIN_FREQUENCIES = (2.0e9, 3.0e9, 4.0e9)
STEP_FREQUENCIES = (2.0e9, 4.0e9)
STEP_CODES = (40, 120)
STEP_LIMIT_LSB = 2.0

# Least width and INL are taken at 4 GHz, in one run with that frequency's code steps
WIDTH_FREQUENCY = 4.0e9

# Top band with VCTRL at vdd: the band that band search picks for the highest target, at the frequency
# its ring runs with VCTRL at vdd, with RANGE for that band and the target's N. The ring run's guess
# is the window's top frequency times TOP_GUESS_RATIO.
TOP_CODES = (0, 0, 4, 8, 16, 127)
TOP_GUESS_RATIO = 1.08

# All-code run: a conversion ends when the common reset has emptied the ramps, 1.36 ns after P0
# rises at 4 GHz and ss, so the next P0 may come 3T + RECOVERY after it, rounded up to whole
# periods (6 at 4 GHz). Codes 0 and 127 at that spacing must repeat their delays at the
# acquisition spacing.
RECOVERY = 0.70e-9

# The top band's codes come 3T + TOP_RECOVERY apart, shorter than the acquisition spacing. At ss
# and 5.18 GHz the reset ends 1.31 ns after P0 and the next P0 comes at 1.54 ns (8 periods).
TOP_RECOVERY = 0.95e-9
REPEAT_LIMIT_LSB = 0.5

# Arbiter in lock: REF at 250 MHz and high for half its period, FB leading it by these amounts in
# ps, the sign alternating so that every decision changes EARLY. The first decision only sets the
# latch from its power-up state. FB is high for the least time the converter gave when it leads,
# and for the longest when REF leads, because EARLY can follow the input that stays high.
ARBITER_LEADS = (-20.0, 5.0, -5.0, 0.5, -0.5)
ARBITER_STEPS = ("1.5p", "1p", "0.5p")

# Largest steps, tried in turn, because the kit's models now and then stall a trap step at an
# edge. At ff, 5 ps stalls within the first nanosecond, and 4 and 3.5 ps stall later in a run.
# A step longer than T/50 is never taken, and none longer than 5 ps, which holds the INL within
# 0.03 LSB of a 4 ps run at ss where 6 ps moves it by 0.07 LSB.
MAX_STEPS = (5e-12, 3e-12, 2e-12, 1.5e-12)


class Train:
    """Input pulses and their codes: pulse 0 loads the first code, pulse k+1 runs codes[k]."""

    def __init__(self, freq_hz, codes, gaps=None):
        self.freq = freq_hz
        self.period = 1.0 / freq_hz
        self.codes = list(codes)
        gaps = list(gaps) if gaps is not None else [SPACING] * len(self.codes)
        if len(gaps) != len(self.codes):
            raise BenchError("one gap a code is needed")

        # Put each DIVOUT rise half a period ahead of a CK edge, so P0 takes that edge,
        # and round each gap up to whole periods.
        self.edges = [math.ceil(FIRST_EDGE / self.period)]
        for gap in gaps:
            self.edges.append(self.edges[-1] + math.ceil(gap / self.period - 1e-6))

    def ck_edge(self, index):
        """Time at which the ring node under CK crosses mid-supply on its rise."""
        return (index + 0.5 + 0.15) * self.period

    def divout(self, vdd):
        points = [(0.0, 0.0)]
        for edge in self.edges:
            rise = self.ck_edge(edge) - 0.5 * self.period
            points += [(rise, 0.0), (rise + EDGE_TIME, vdd),
                       (rise + self.period, vdd), (rise + self.period + EDGE_TIME, 0.0)]
        points.append((self.stop() + 1e-9, 0.0))
        return points

    def code_points(self, vdd):
        """Rows of time and the seven code bits, MSB first.

        The code for pulse k+1 appears a logic delay after FBCLK of pulse k, as the
        accumulator and scaler give it, and the converter loads it after pulse k.
        """
        def levels(code):
            return [vdd * ((code >> bit) & 1) for bit in range(6, -1, -1)]

        rows = [(0.0, [0.0] * 7), (0.25e-9, levels(self.codes[0]))]
        for edge, before, after in zip(self.edges[1:], self.codes[:-1], self.codes[1:]):
            change = self.ck_edge(edge + 1) + LOGIC_DELAY
            rows += [(change, levels(before)), (change + EDGE_TIME, levels(after))]

        # Hold the last level, because a file source starts over at its end
        rows.append((self.stop() + 1e-9, levels(self.codes[-1])))
        return rows

    def stop(self):
        return self.ck_edge(self.edges[-1]) + max(SPACING, 4 * self.period + 1.2e-9)


def all_code_train(freq_hz, lead_codes, lead_gaps):
    """The opening codes at their own gaps, then codes 0 to 127 each at the recovery spacing.

    One uncounted conversion at code 0 goes first at that spacing. The counted code 0
    then follows a conversion like itself, as every other code follows its neighbour, and
    not the step from the last opening code.
    """
    spacing = 3 / freq_hz + RECOVERY
    return Train(freq_hz, list(lead_codes) + [0] + list(range(128)), list(lead_gaps) + [spacing] * 129)


def all_code_delays(title, train, edges, opening):
    """Delays of the 128 codes that end the train, checked against the opening codes 0 and 127."""
    if len(edges) != opening + 129:
        raise BenchError(f"{title}: {len(edges)} pulses for {opening} opening codes and the all-code run")
    delays = []
    for code, edge in zip(range(128), edges[opening + 1:]):
        if not dtc_figures.clean(edge):
            raise BenchError(f"{title}: bad FB pulse at code {code} of the all-code run: {edge['counts']}")
        delays.append(edge["delay"])
    reference = {code: edge["delay"] for code, edge in zip(train.codes[:opening], edges[:opening])
                 if code in (0, 127) and dtc_figures.clean(edge)}
    if sorted(reference) != [0, 127]:
        raise BenchError(f"{title}: no clean opening pulse at code 0 or 127")
    repeat = dtc_figures.repeat_error_lsb([reference[0], reference[127]], [delays[0], delays[127]],
                                          train.period / 128)
    progress(f"{title}: codes 0 and 127 at the short spacing {(train.edges[-1] - train.edges[-2]) * train.period * 1e9:.2f} ns "
             f"repeat their delays within {repeat:.3f} LSB")
    if repeat > REPEAT_LIMIT_LSB:
        raise BenchError(f"{title}: the short spacing moves a delay by {repeat:.3f} LSB, "
                         f"more than {REPEAT_LIMIT_LSB} LSB, so the converter has not recovered")
    return delays


def write_table(path, rows):
    path.write_text("".join(" ".join(f"{value:.6e}" for value in (time, *values)) + "\n"
                            for time, values in rows))


def drop_repeated_end(path):
    """Remove a last row whose time is printed the same as the row before it.

    When the steps are all at the largest step, ngspice can end with a step of a few
    attoseconds onto the stop time, and wrdata prints both times alike.
    """
    try:
        lines = path.read_text().splitlines(keepends=True)
    except OSError:
        return
    if len(lines) > 2 and lines[-1].split()[:1] == lines[-2].split()[:1]:
        path.write_text("".join(lines[:-1]))


def run_train(setup, title, train, range_bits):
    """Run one train through phase3 and return its waveforms."""
    folder = setup.folder / title
    folder.mkdir(exist_ok=True)
    local = copy.copy(setup)
    local.folder = folder
    vdd = setup.vdd
    write_table(folder / "divout.txt", [(time, [value]) for time, value in train.divout(vdd)])
    write_table(folder / "code.txt", train.code_points(vdd))
    stop = train.stop()
    body = DECK.read_text()
    for step in MAX_STEPS:
        step = min(step, train.period / 50)
        deck = (f"* converter {title}\n{setup.preamble(parents=PARENTS)}"
                f".param period={train.period:.6e} stop={stop:.6e} max_step={step:.4e}\n"
                f".param range1={(range_bits >> 1) & 1} range0={range_bits & 1}\n{body}")
        try:
            local.run(title, deck, outputs=["waves.txt"])
            break
        except BenchError:
            log = (folder / f"{title}.log").read_text()
            if "timestep too small" not in log.lower() or step <= MAX_STEPS[-1]:
                raise
            progress(f"{title}: step collapsed at {step * 1e12:.2f} ps, again with a smaller step")
    drop_repeated_end(folder / "waves.txt")
    data = waves.read(folder / "waves.txt", ["v(p0)", "v(fb)", "v(p1)", "i(vdtc)", "v(xdtc.do_reset)",
                                             "v(xdtc.xstage6.early_b)", "v(xdtc.xstage6.middle_b)",
                                             "v(xdtc.xstage6.late_b)"], min_rows=100)
    if data["time"][-1] < 0.999 * stop:
        raise BenchError(f"{title}: waveform ends at {data['time'][-1]:.4e} s before {stop:.4e} s")
    return data


def off_state(setup, title, data):
    """FB must stay low from power-up until the first P0 edge could have reached it."""
    first = measure.crossings(data["time"], data["v(p0)"], setup.vdd / 2, "rise")[0]
    before = data["time"] < first + LEAST_LATENCY
    peak = float(np.max(data["v(fb)"][before]))
    if peak > 0.2 * setup.vdd:
        raise BenchError(f"{title}: FB reached {peak:.3f} V before the first input edge")
    return peak


def measure_train(setup, title, train, range_bits):
    """Run a train; return the edges of pulses 1 on, with P0's width checked."""
    data = run_train(setup, title, train, range_bits)
    return analyse_train(setup, title, train, data)


def analyse_train(setup, title, train, data):
    peak = off_state(setup, title, data)

    # phase3 powers up with one pulse on P0, which is no part of the train
    first = train.ck_edge(train.edges[0]) - 0.5 * train.period
    edges = [edge for edge in dtc_figures.pulse_edges(data["time"], data["v(p0)"], data["v(fb)"], setup.vdd)
             if edge["input"] > first]
    if len(edges) != len(train.codes) + 1:
        raise BenchError(f"{title}: {len(edges)} P0 edges for {len(train.codes) + 1} pulses")

    # P0 must be two periods wide
    rises = measure.crossings(data["time"], data["v(p0)"], setup.vdd / 2, "rise")
    rises = rises[rises > first]
    falls = measure.crossings(data["time"], data["v(p0)"], setup.vdd / 2, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises]
    if not all(abs(width * train.freq - 2) < 0.1 for width in widths):
        raise BenchError(f"{title}: P0 high for {min(widths) * train.freq:.2f} to {max(widths) * train.freq:.2f} periods")
    return edges[1:], data, peak


def transfer(setup, freq_hz, codes, range_bits, title=None, period=SPACING):
    """Delay from P0 rising to FB rising, in seconds, for each code, driven through phase3.

    period is the spacing of the DIVOUT pulses. The whole transfer (codes 0 to 127 in
    order) comes from the all-code run instead, led by codes 0 and 127 at that spacing.
    """
    title = title or f"transfer_{freq_hz / 1e9:.2f}g_r{range_bits}"
    if list(codes) == list(range(128)):
        train = all_code_train(freq_hz, [0, 127], [period] * 2)
        edges, _, _ = measure_train(setup, title, train, range_bits)
        return all_code_delays(title, train, edges, 2)
    train = Train(freq_hz, codes, gaps=[period] * len(codes))
    edges, _, _ = measure_train(setup, title, train, range_bits)
    delays = []
    for code, edge in zip(codes, edges):
        if not dtc_figures.clean(edge):
            raise BenchError(f"{title}: bad FB pulse at code {code}: {edge['counts']}")
        delays.append(edge["delay"])
    return delays


def load_oscillator_bench():
    path = ROOT / "benches" / "vco" / "bench.py"
    spec = importlib.util.spec_from_file_location("bench_vco", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class BandSearch:
    """Band that band search picks for a frequency, from the ring's own runs at this corner.

    Each band is run once at both ends of the control window, and only when the search
    counts it. The count with VCTRL held at vdd/2 is taken at the middle of the window.
    """

    def __init__(self, setup):
        self.sweep = load_oscillator_bench().Sweep(setup)
        self.window = (0.2, round(setup.vdd - 0.2, 4))
        self.curves = {}

    def curve(self, band):
        if band not in self.curves:
            guesses = [0.9e9 * 1.12 ** band, 0.6e9 * 1.12 ** band]
            f_high, f_low = self.sweep.staircase(band, [self.window[1], self.window[0]], guesses, f"band{band}")
            self.curves[band] = (f_low, f_high)
            progress(f"band {band}: {f_low / 1e9:.3f} to {f_high / 1e9:.3f} GHz")
        return self.curves[band]

    def top(self, band):
        """Frequency of a band with VCTRL at vdd, from one run of the ring."""
        vdd = self.sweep.setup.vdd
        found = self.sweep.staircase(band, [vdd], [TOP_GUESS_RATIO * self.curve(band)[1]], f"top{band}")[0]
        progress(f"band {band} at {vdd} V: {found / 1e9:.3f} GHz, CPU {self.sweep.setup.cpu[f'top{band}']:.0f} s")
        return found

    def pick(self, target):
        """Replay the logic's band search, running only the bands that it counts."""
        def count(band):
            low, high = self.curve(band)
            return ring.WINDOW_CYCLES * math.sqrt(low * high) / target

        band = ring.band_search(count)
        if ring.control_for(target, self.window, *self.curve(band)) is None:
            raise BenchError(f"band search picks band {band}, which does not reach {target / 1e9:.3f} GHz")
        return band


def step_codes():
    """Codes 0 and 127, then 40 and 120 stepped every cycle, each kind of step once after a long gap."""
    low, high = STEP_CODES
    codes = [0, 127, low, low, high, high, low, high, low]
    gaps = [SPACING] * len(codes)
    gaps[7] = gaps[8] = GAP
    return codes, gaps


def least_width(setup, data, starts):
    """Time the stage 1 units need their inputs high to fire with both inputs still high.

    The early and middle units count from the early input, the late unit from the late
    input. The worst over every pulse of the run is returned.
    """
    time = data["time"]
    half = setup.vdd / 2

    def first_fall(name, after):
        falls = measure.crossings(time, data[name], half, "fall")
        falls = falls[(falls > after) & (falls < after + SPACING)]
        if not falls.size:
            raise BenchError(f"{name} did not fall after the input edge at {after:.4e} s")
        return falls[0]

    pairs, fires = [], []
    for start in starts:
        early = first_fall("v(xdtc.early0_b)", start - 50e-12)
        late = first_fall("v(xdtc.late0_b)", start - 50e-12)
        pairs.append((early, late))
        fires.append((first_fall("v(xdtc.xstage1.early_b)", early), first_fall("v(xdtc.xstage1.middle_b)", early),
                      first_fall("v(xdtc.xstage1.late_b)", late)))
    return dtc_figures.least_width(pairs, fires)


def run_case(setup, freq_hz, band, stepped, all_codes=False):
    """One train: span, latency, step errors and the least width at one frequency.

    With all_codes the train goes on with every code at the recovery spacing, and the
    same run gives the INL.
    """
    n = int(freq_hz // FREF)
    bits = range_table.range_bits(band, n)
    codes, gaps = step_codes() if stepped else ([0, 127], [SPACING] * 2)
    train = all_code_train(freq_hz, codes, gaps) if all_codes else Train(freq_hz, codes, gaps)
    opening = len(codes)
    title = f"train_{freq_hz / 1e9:.1f}g"
    progress(f"{title}: band {band}, N {n}, RANGE {bits}, {len(train.codes) + 1} pulses")
    every, data, peak = measure_train(setup, title, train, bits)
    progress(f"{title}: FB peak before the first input {peak * 1e3:.1f} mV, CPU {setup.cpu[title]:.0f} s")
    edges = every[:opening]

    # Every pulse must come out once
    bad = [k for k, edge in enumerate(edges) if not dtc_figures.clean(edge)]
    for k, (code, edge) in enumerate(zip(codes, edges)):
        delay = f"{edge['delay'] * 1e12:.1f} ps" if edge["delay"] is not None else "none"
        progress(f"  {title} pulse {k + 1} code {code}: {delay}, edges {edge['counts']}")
    if not stepped and bad:
        raise BenchError(f"{title}: FB pulses {bad} missing or doubled")
    if not dtc_figures.clean(edges[0]) or not dtc_figures.clean(edges[1]):
        raise BenchError(f"{title}: no clean FB pulse at code 0 or 127")

    result = {"freq": freq_hz, "range": bits, "latency": edges[0]["delay"],
              "title": title, "codes": train.codes, "edges": every,
              "gain_error": dtc_figures.gain_error_pct(edges[0]["delay"], edges[1]["delay"], train.period),
              "step_errors": 0, "steps": 0}
    if stepped:
        static = {code: edges[index]["delay"] for code, index in zip(STEP_CODES, (3, 5))}
        for code in static:
            if static[code] is None:
                raise BenchError(f"{title}: no static delay for code {code}")
        result["step_errors"] = dtc_figures.step_errors(codes[2:], edges[2:], static, train.period / 128,
                                                        STEP_LIMIT_LSB) + len([k for k in bad if k < 2])
        result["steps"] = opening - 2
        result["least_width"] = least_width(setup, data, [edge["input"] for edge in every])
    if all_codes:
        result["inl"] = inl(setup, all_code_delays(title, train, every, opening))
    progress(f"{title}: latency {result['latency'] * 1e12:.1f} ps, gain error {result['gain_error']:.3f} %, "
             f"step errors {result['step_errors']}")
    return result


def arbiter_spans(setup, fb_short, fb_long):
    """Spans in which EARLY holds each decision of the arbiter in lock, and REF's falling edges."""
    pfdcp = load_bench("pfdcp")
    vdd = setup.vdd
    period = 1 / FREF
    starts = [0.3e-9 + k * period for k in range(len(ARBITER_LEADS))]
    fb = [(start - lead * 1e-12, fb_short if lead > 0 else fb_long) for start, lead in zip(starts, ARBITER_LEADS)]
    deck = f"""* arbiter in lock
{setup.preamble()}{pfdcp.DRIVER}
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vref ref_src 0 {pfdcp.pwl_pulses(vdd, [(start, period / 2) for start in starts])}
Vfb fb_src 0 {pfdcp.pwl_pulses(vdd, fb)}
Xref_drive ref_src ref vdrive 0 bench_driver
Xfb_drive fb_src fb vdrive 0 bench_driver
Xbbpd ref fb early vdd 0 bbpd
* logic input, one gate of 2 fins
Nload_p early_load early vdrive vdrive pmos_lvt l=20n nfin=2
Nload_n early_load early 0 0 nmos_lvt l=20n nfin=2
"""
    name = "arbiter"
    stop = starts[-1] + period
    lines = [f"wrdata {name}.txt v(ref) v(fb) v(early)"]
    pfdcp.retry(setup, name, lambda step: deck + pfdcp.control(stop, step, lines), outputs=[f"{name}.txt"],
                steps=ARBITER_STEPS)
    data = waves.read(setup.folder / f"{name}.txt", ["v(ref)", "v(fb)", "v(early)"], min_rows=100)
    if data["time"][-1] < 0.999 * stop:
        raise BenchError(f"{name}: waveform ends at {data['time'][-1]:.4e} s before {stop:.4e} s")

    # Edges at the arbiter's inputs, the first decision left out
    half = vdd / 2
    edges = {(node, edge): measure.crossings(data["time"], data[f"v({node})"], half, edge)
             for node in ("ref", "fb") for edge in ("rise", "fall")}
    if any(times.size != len(starts) for times in edges.values()):
        raise BenchError(f"{name}: REF and FB do not each pulse once for {len(starts)} decisions")
    decisions = np.maximum(edges["ref", "rise"], edges["fb", "rise"])[1:]
    values = [lead > 0 for lead in ARBITER_LEADS[1:]]
    windows = early_timing.decision_windows(data["time"], data["v(early)"], vdd, decisions, values)
    samples = edges["ref", "fall"][1:]
    widths = (edges["fb", "fall"] - edges["fb", "rise"])[1:]
    for lead, decision, width, (start, end), sample in zip(ARBITER_LEADS[1:], decisions, widths, windows, samples):
        progress(f"{name}: FB {lead:+.1f} ps on REF, high {width * 1e12:.0f} ps; EARLY {'high' if lead > 0 else 'low'} "
                 f"from {(start - decision) * 1e12:.1f} to {(end - decision) * 1e12:.1f} ps after the later edge, "
                 f"REF falls at {(sample - decision) * 1e12:.1f} ps")
    progress(f"{name}: CPU {setup.cpu[name]:.1f} s")
    return windows, samples


def early_sampling(setup, results):
    """EARLY's sample on REF's falling edge against EARLY's own span, and against the LMS's FBCLK.

    In lock FB sits at REF. The arbiter runs in lock with FB as short and as long as the
    converter made it at the codes and frequencies of the trains. The LMS takes the sample
    on the next FBCLK, which comes a reference period plus FBCLK - FB after REF.
    """
    period = 1 / FREF
    half = setup.vdd / 2
    widths, captures = [], []
    for result in results:
        pulses = [(code, edge) for code, edge in zip(result["codes"], result["edges"]) if dtc_figures.clean(edge)]
        if not pulses:
            raise BenchError(f"{result['title']}: no clean FB pulse for the sampling figures")
        data = waves.read(setup.folder / result["title"] / "waves.txt", ["v(fb)", "v(fbclk)"], min_rows=100)
        fbclk = measure.crossings(data["time"], data["v(fbclk)"], half, "rise")
        inputs = [edge["input"] for _, edge in pulses]
        delays = [edge["delay"] for _, edge in pulses]
        leads = np.array(early_timing.feedback_leads(inputs, delays, fbclk))
        high = early_timing.high_times(np.add(inputs, delays), measure.crossings(data["time"], data["v(fb)"], half, "fall"))
        codes = [code for code, _ in pulses]
        low, top = int(np.argmin(leads)), int(np.argmax(leads))
        progress(f"{result['title']}: N {int(result['freq'] // FREF)}, RANGE {result['range']}, FBCLK - FB from "
                 f"{leads[low] * 1e12:+.1f} ps at code {codes[low]} to {leads[top] * 1e12:+.1f} ps at code "
                 f"{codes[top]}, FB high {min(high) * 1e12:.0f} to {max(high) * 1e12:.0f} ps, "
                 f"over {len(codes)} pulses of {len(set(codes))} codes")
        widths += high
        captures.append(early_timing.least_separation(period + leads, [period / 2] * len(leads), period))

    windows, samples = arbiter_spans(setup, measure.worst(widths, "min"), measure.worst(widths, "max"))
    separation = early_timing.window_separation(windows, samples)
    capture = measure.worst(captures, "min")
    progress(f"EARLY's sample on REF's falling edge lies {separation * 1e12:.1f} ps inside its decision's span "
             f"(negative: outside it); the FBCLK edges on each side of it are at least {capture * 1e12:.1f} ps away")
    return separation, capture


def run_top_band(setup, freq_hz, band):
    """Codes through phase3 at the top band's frequency with VCTRL at vdd: edges lost and the reset margin."""
    n = int(GAIN_FREQUENCIES[-1] // FREF)
    bits = range_table.range_bits(band, n)
    train = Train(freq_hz, TOP_CODES, [3 / freq_hz + TOP_RECOVERY] * len(TOP_CODES))
    title = "train_top"
    progress(f"{title}: band {band} at {freq_hz / 1e9:.3f} GHz, N {n}, RANGE {bits}, {len(train.codes) + 1} pulses")
    edges, data, peak = measure_train(setup, title, train, bits)
    progress(f"{title}: FB peak before the first input {peak * 1e3:.1f} mV, CPU {setup.cpu[title]:.0f} s")
    for code, edge in zip(train.codes, edges):
        delay = f"{edge['delay'] * 1e12:.1f} ps" if edge["delay"] is not None else "none"
        progress(f"  {title} code {code}: {delay}, edges {edge['counts']}")
    result = {"freq": freq_hz, "band": band, "range": bits,
              "lost": dtc_figures.edges_lost(edges, len(train.codes))}

    # The margin needs a firing and a reset in every pulse, which a run that lost edges may not have
    if result["lost"] == 0:
        margins = dtc_figures.reset_margins(data["time"], data["v(p0)"],
                                            [data[f"v(xdtc.xstage6.{unit}_b)"] for unit in ("early", "middle", "late")],
                                            data["v(xdtc.do_reset)"], setup.vdd, after=edges[0]["input"] - EDGE_TIME)
        if len(margins) != len(edges):
            raise BenchError(f"{title}: {len(margins)} reset margins for {len(edges)} pulses")
        result["margin"] = measure.worst(margins, "min")
        progress(f"{title}: reset starts {result['margin'] * 1e12:.1f} ps after stage 6's last unit fires at the latest")
    progress(f"{title}: {result['lost']} of {len(train.codes)} edges lost")
    return result


def inl(setup, delays):
    """Endpoint INL over all 128 codes, in LSB, with every code's error kept in inl.txt."""
    delays = np.asarray(delays, dtype=float)
    value = dtc_figures.inl_lsb(delays)
    error = dtc_figures.inl_errors(delays)
    np.savetxt(setup.folder / "inl.txt", np.column_stack([np.arange(128), delays, error]),
               header="code delay_s inl_lsb")
    worst = int(np.argmax(np.abs(error)))
    progress(f"INL {error[worst]:+.3f} LSB at code {worst}, from codes 0 to 127 in one run")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--wire", default=WIRE_LOAD,
                        help=f"wire load on every local net, {WIRE_LOAD} unless given, e.g. 0.30f")
    parser.add_argument("--bands", default=None,
                        help="skip band search and take these bands at 2, 3 and 4 GHz, e.g. 10,12,14")
    parser.add_argument("--all-codes", action="store_true",
                        help="add the all-code run at any corner (by hand)")
    args = parser.parse_args()
    setup = Setup(LEAVES, corner=args.corner, folder=args.dir, wire=args.wire)
    progress(f"corner {setup.corner}, folder {setup.folder}")

    # Take each frequency's band from band search on the ring, and RANGE from the logic's table
    search = BandSearch(setup)
    if args.bands:
        bands = dict(zip(GAIN_FREQUENCIES, (int(band) for band in args.bands.split(","))))
        if len(bands) != len(GAIN_FREQUENCIES):
            raise BenchError("--bands needs three bands")
    else:
        bands = {freq_hz: search.pick(freq_hz) for freq_hz in GAIN_FREQUENCIES}
        progress(f"band search: {', '.join(f'band {band} at {freq / 1e9:.1f} GHz' for freq, band in bands.items())}, "
                 f"CPU {search.sweep.cpu:.0f} s")

    # Take the top band's frequency with VCTRL at vdd from its own ring run
    top_band = bands[GAIN_FREQUENCIES[-1]]
    top_freq = search.top(top_band)

    # Add the all-code run only where the INL row is judged, because it costs most of the bench
    all_codes = args.all_codes or judged_at("dtc_inl", setup.corner)
    progress(f"all-code run {'in the 4 GHz train' if all_codes else 'left out: no INL row at this corner'}")

    # Run the trains two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {freq_hz: pool.submit(run_case, setup, freq_hz, bands[freq_hz], freq_hz in STEP_FREQUENCIES,
                                     all_codes and freq_hz == WIDTH_FREQUENCY)
                for freq_hz in sorted(GAIN_FREQUENCIES, key=lambda f: f != WIDTH_FREQUENCY)}
        top_job = pool.submit(run_top_band, setup, top_freq, top_band)
        results = [jobs[freq_hz].result() for freq_hz in GAIN_FREQUENCIES]
        top = top_job.result()

    for result in results:
        progress(f"{result['freq'] / 1e9:.1f} GHz: RANGE {result['range']}, gain error {result['gain_error']:.3f} %, "
                 f"latency {result['latency'] * 1e12:.1f} ps")
    progress(f"pulse spacing {SPACING * 1e9:.1f} ns (shortest acquisition FBCLK period taken as {SPACING * 1e9:.1f} ns), "
             f"one {GAP * 1e9:.0f} ns gap for each kind of step")
    report("gain_error_pct", measure.worst([result["gain_error"] for result in results], "abs"))
    report("step_errors", sum(result["step_errors"] for result in results))
    report("latency_2g_ps", results[0]["latency"] * 1e12)
    stepped = [result for result in results if "least_width" in result]
    for result in stepped:
        progress(f"{result['freq'] / 1e9:.1f} GHz: least input width {result['least_width'] * 1e12:.1f} ps, "
                 f"two periods are {2 / result['freq'] / result['least_width']:.2f} times that")
    width = next(result["least_width"] for result in stepped if result["freq"] == WIDTH_FREQUENCY)
    report("least_width_ps", width * 1e12)
    report("width_margin", measure.worst([2 / result["freq"] / result["least_width"] for result in stepped], "min"))
    if all_codes:
        report("inl_lsb", next(result["inl"] for result in results if "inl" in result))
    progress(f"top band {top['band']} at {top['freq'] / 1e9:.3f} GHz with VCTRL at vdd, RANGE {top['range']}, "
             f"codes {', '.join(str(code) for code in TOP_CODES)}")
    report("top_band_edges_lost", top["lost"])
    if "margin" in top:
        report("top_band_reset_margin_ps", top["margin"] * 1e12)

    separation, capture = early_sampling(setup, results)
    report("early_separation_ps", separation * 1e12)
    report("early_capture_ps", capture * 1e12)

    # Count every ngspice run, retried ones too, which setup.cpu keeps only once a name
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    run_main(main)

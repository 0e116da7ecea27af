#!/usr/bin/env python3
"""Oscillator band, start-up and off-state bench"""

import argparse
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from kerfrac import measure, retune, ring, start as ring_start  # noqa: E402
from kerfrac.bench import BenchError, Setup, load_bench, progress, report, run_main  # noqa: E402

LEAVES = ["vco_stage", "vco_tap", "d2s", "div23", "retime_ff"]
PARENTS = ["vco", "phase3"]
DECK = HERE / "ring.sp"

# Largest step at tt and ss
STEP = 2e-12

# At ff the 2 ps and 1.5 ps steps collapse on the ring's edges (Newton fails at node di_stop),
# from any start and with any shunt or tolerance option tried, and 1.25 ps completes. The step
# is therefore a share of band 15's period at vdd - 0.2 V, which the first run measures at
# FIRST_STEP: 1.25 ps at ff, 1.54 ps at tt and 1.96 ps at ss.
FIRST_STEP = 1.25e-12
STEPS_PER_TOP_PERIOD = 113

# A run whose step still collapses is repeated at 1 ps
RETRY_STEP = 1e-12
STOP = 2.5e-9
FREF = 250e6
TARGETS = np.arange(2.0e9, 4.0e9 + 0.5e6, 1e6)

# Each control level settles for SETTLE expected periods (FIRST_SETTLE from the start state)
# and is then measured over MEASURE expected periods
FIRST_SETTLE = 2.0
SETTLE = 1.0
MEASURE = 1.3
BAND_RATIO = 1.2

# A band's guess is the next two bands' frequencies extrapolated and made GUESS_MARGIN low
# (the extrapolation was within 0.5% at ff); with one band known it is that band's over
# BAND_RATIO and the margin. The top's guess is the upper window end's times TOP_RATIO
# (vdd over vdd - 0.2 V is 1.13 to 1.15).
GUESS_MARGIN = 1.04
TOP_RATIO = 1.08
PICK_MARGIN = 1.08

# Step check: the fastest point, measured after it has settled
STEP_CHECK_STOP = 8e-9
STEP_CHECK_SETTLE = 2e-9

# Start-up cases from equal stage outputs, and the time they are given to start
START_CASES = ((0, 0), (15, 0), (15, 1))
START_ALLOWANCE = 1.0e-9
START_TOLERANCE = 0.03

# Start from equal outputs over threshold mismatch
SEEDS = range(1, 21)
SIGMA = 0.010
# The offsets move the ring by a few percent at a fixed VCTRL, which the loop would take up
MISMATCH_TOLERANCE = 0.10

# The seeded starts run only band 15 at the bottom of the window. There every band capacitor
# is open and the tail is most starved, so the latch is weakest against the stage drive, and
# this is the only case in which a slow mode or a stuck ring has been seen (at ff).
MISMATCH_CASE = (15, 0)

# Seeded rings ran at the band's period within 1.5 periods of the start, and the slow mode
# seen at ff ran at a quarter of it. Every stage must end with MISMATCH_CYCLES whole cycles
# between like crossings at the band's frequency and full swing, which a ring that runs
# from 2 periods on still shows within MISMATCH_PERIODS band periods.
MISMATCH_PERIODS = 3.5
MISMATCH_CYCLES = 1

# Seeded starts collapse the 2 ps and 1.5 ps steps at ff (at node di_stop, 0.4 to 1.6 ns in),
# and each collapse wastes nearly a whole run before the 1 ps rerun. The largest step is
# therefore a fixed share of the band's period, 1.25 ps at ff and longer at tt and ss.
MISMATCH_STEPS_PER_PERIOD = 170

# Off state: EN falls at OFF_TIME, the checks look at the last OFF_WINDOW
OFF_TIME = 0.2e-9
OFF_STOP = 2.5e-9
OFF_WINDOW = 0.5e-9
OFF_D2S_LIMIT = 10e-6
OFF_RING_LIMIT = 200e-6

# Ring node levels, (p, n) of stages 1 to 4
RUNNING = {"en_start": 1, "en_end": 1, "ring": (1, 0, 1, 0, 0, 1, 0, 1)}
EQUAL = {"en_start": 1, "en_end": 1, "ring": (1, 1, 0, 0, 1, 1, 0, 0)}
STOPPING = {"en_start": 1, "en_end": 0, "ring": RUNNING["ring"]}

RING_NODES = [f"ring{stage}{side}" for stage in range(1, 5) for side in "pn"]
SAVED = (["v(divck)", "v(phck)", "v(phckb)", "v(clkout)", "i(vvco)", "i(vd2s)"]
         + [f"v(xvco.{node})" for node in RING_NODES] + ["v(outp)", "v(outn)"])
COLUMN = {name: index + 1 for index, name in enumerate(
    ["divck", "phck", "phckb", "clkout", "i_vco", "i_d2s"] + RING_NODES + ["outp", "outn"])}


def top_deck(setup, band, vctrl_source, stop, name, start, step, cells=None):
    """Deck that sets the parameters of ring.sp and runs it, with the ring from cells when given."""
    parents = PARENTS if cells is None else [parent for parent in PARENTS if parent != "vco"]
    extra = "" if cells is None else f".include {cells}\n"
    bits = " ".join(f"bit{k}={(band >> k) & 1}" for k in range(4))
    levels = " ".join(f"{node}={level}" for node, level in zip(RING_NODES, start["ring"]))
    return f"""* oscillator band {band}, {name}
{setup.preamble(parents=parents)}{extra}.param {bits}
.param en_start={start['en_start']} en_end={start['en_end']} en_time={OFF_TIME:.4e}
.param {levels}
Vctrl vctrl 0 {vctrl_source}
.include {DECK}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1e-12 {stop:.6e} 0 {step:.4e} uic
wrdata {name}.txt {" ".join(SAVED)}
.endc
.end
"""


def simulate(setup, band, vctrl_source, stop=STOP, name="point", start=RUNNING, step=STEP, retry=True, cells=None):
    """Run one deck and return its columns: time, DIVCK, PHCK, PHCKB, CLKOUT, then the rest of SAVED.

    vctrl_source is a voltage or a source such as "PWL(...)". The ring starts running
    unless start says otherwise, and cells can name a netlist that defines vco in place of
    analog/vco.sp. A run whose step collapses is repeated at RETRY_STEP
    when retry is set, and setup.cpu[name] then holds both runs.
    """
    output = f"{name}.txt"
    spent = 0.0
    for attempt in ([step, RETRY_STEP] if retry and step > RETRY_STEP else [step]):
        try:
            setup.run(name, top_deck(setup, band, vctrl_source, stop, name, start, attempt, cells), outputs=[output])
        except BenchError as error:
            spent += setup.cpu.get(name, 0.0)
            if "timestep too small" not in str(error).lower() or attempt == RETRY_STEP or not retry:
                setup.cpu[name] = spent
                raise
            progress(f"{name}: step collapsed at {attempt * 1e12:g} ps, again at {RETRY_STEP * 1e12:g} ps")
            continue
        setup.cpu[name] = spent + setup.cpu[name]
        break
    path = setup.folder / output
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(SAVED) + 1 or data[-1, 0] < 0.999 * stop:
        raise BenchError(f"{name}: truncated waveform in {path}")
    return data


class Sweep:
    """Runs of one corner, with the CPU time of every run kept."""

    def __init__(self, setup, step=STEP):
        self.setup = setup
        self.step = step
        self.cpu = 0.0

    def run(self, band, source, stop, name, start=RUNNING, cells=None, step=None):
        try:
            return simulate(self.setup, band, source, stop=stop, name=name, start=start, step=step or self.step,
                            cells=cells)
        finally:
            self.cpu += self.setup.cpu.get(name, 0.0)

    def staircase(self, band, levels, guesses, name):
        """Frequency at each control level from one run, from the ring running at the first level.

        guesses are expected frequencies, best a little low. A level that shows less than a
        whole period halves every guess and reruns.
        """
        for _ in range(3):
            periods = [1 / guess for guess in guesses]
            lengths = [(FIRST_SETTLE if k == 0 else SETTLE) * period + MEASURE * period
                       for k, period in enumerate(periods)]
            ends = np.cumsum(lengths)
            points = []
            for k, level in enumerate(levels):
                begin = ends[k - 1] + 20e-12 if k else 0.0
                points += [f"{begin:.5e} {level:.5f}", f"{ends[k]:.5e} {level:.5f}"]
            data = self.run(band, f"PWL({' '.join(points)})", ends[-1], name)
            windows = [(end - MEASURE * period, end) for end, period in zip(ends, periods)]
            found = [stage_frequency(data, window) for window in windows]
            if all(value is not None for value in found):
                return [settled(value, f"{name} at {level:.3f} V") for value, level in zip(found, levels)]
            guesses = [guess / 2 for guess in guesses]
        raise BenchError(f"{name}: less than a period at some level at every length tried")


def differences(data):
    """Differential output of each stage, stage 1 first."""
    return [data[:, COLUMN[f"ring{stage}p"]] - data[:, COLUMN[f"ring{stage}n"]] for stage in range(1, 5)]


def stage_frequency(data, window):
    """Frequency estimates inside window from the stages' crossings, or None if too few."""
    return ring.stage_frequency(data[:, 0], differences(data), window)


def settled(found, label):
    """Mean of the estimates, once they agree within 1%."""
    try:
        return ring.settled(found)
    except ValueError as error:
        raise BenchError(f"{label}: {error}") from None


def run_step(f_top):
    """Largest step for a ring whose band 15 runs at f_top with VCTRL at vdd - 0.2 V."""
    return min(STEP, 1 / (STEPS_PER_TOP_PERIOD * f_top))


def may_be_picked(band, guesses):
    """Whether a band might be picked for a target, from its guessed window ends.

    A band is picked for targets near the middle of its window, within about half a band
    step (6 to 10%) of the geometric mean of its ends. A band that this misses is run for
    its top apart.
    """
    centre = GUESS_MARGIN * (guesses[0] * guesses[1]) ** 0.5
    return band == 15 or TARGETS[0] / PICK_MARGIN <= centre <= TARGETS[-1] * PICK_MARGIN


def band_table(sweep, window):
    """Each band's frequency at both ends of the control window, fastest band first, the
    frequency at vdd/2, and the frequency with VCTRL at vdd of band 15 and of every band that
    might be picked.

    The top and vdd/2 are the last levels of the band's own run, so no band is run twice, and
    the window's ends are measured as in a run without them.
    """
    low, high = window
    vdd = sweep.setup.vdd
    middle = round(vdd / 2, 4)
    table, top, mid = {}, {}, {}
    guesses = [4e9, 4e9]
    for band in range(15, -1, -1):
        if band == 14:
            sweep.step = run_step(table[15][1])
            progress(f"largest step {sweep.step * 1e12:.3f} ps from band 14 on")
        if band + 2 in table:
            guesses = [table[band + 1][k] ** 2 / table[band + 2][k] / GUESS_MARGIN for k in (0, 1)]
        elif band + 1 in table:
            guesses = [table[band + 1][k] / BAND_RATIO / GUESS_MARGIN for k in (0, 1)]
        # vdd/2 comes last, where the stored count of band search is taken
        guess_mid = (guesses[0] * guesses[1]) ** 0.5
        if may_be_picked(band, guesses):
            f_high, f_low, f_top, f_mid = sweep.staircase(
                band, [high, low, vdd, middle], guesses[::-1] + [TOP_RATIO * guesses[1], guess_mid], f"band{band}")
            top[band] = f_top
        else:
            f_high, f_low, f_mid = sweep.staircase(band, [high, low, middle], guesses[::-1] + [guess_mid],
                                                   f"band{band}")
        table[band] = (f_low, f_high)
        mid[band] = f_mid
        progress(f"band {band:2d}: {f_low / 1e9:.3f} GHz at {low} V, {f_high / 1e9:.3f} GHz at {high} V, "
                 + (f"{top[band] / 1e9:.3f} GHz at {vdd} V, " if band in top else "")
                 + f"{f_mid / 1e9:.4f} GHz at {middle} V, "
                 + f"span {100 * (f_high / f_low - 1):.1f}%, cpu {sweep.setup.cpu[f'band{band}']:.1f} s")
    return [table[band] for band in range(16)], top, [mid[band] for band in range(16)]


def tops(sweep, bands, table):
    """Frequency of each band with VCTRL at vdd, one run a band."""
    found = {}
    for band in sorted(bands):
        found[band] = sweep.staircase(band, [sweep.setup.vdd], [table[band][1]], f"top{band}")[0]
        progress(f"band {band:2d} at {sweep.setup.vdd} V: {found[band] / 1e9:.3f} GHz")
    return found


def startups(sweep, window, table):
    """Start from equal stage outputs; return the number of cases that do not oscillate at their band's frequency."""
    setup = sweep.setup
    failures = 0
    for band, side in START_CASES:
        vctrl = window[side]
        expected = table[band][side]
        name = f"start{band}_{vctrl:.3f}"
        data = sweep.run(band, f"{vctrl:.5f}", START_ALLOWANCE + 3 / expected, name, start=EQUAL)
        ok, text = oscillates(setup, data, expected)
        failures += not ok
        progress(f"band {band:2d} at {vctrl:.3f} V from equal outputs: {text}")
    return failures


def oscillates(setup, data, expected, tolerance=START_TOLERANCE):
    """Whether the last two expected periods of stage 1 show full differential swing at the expected frequency."""
    return ring_start.runs_at(data[:, 0], differences(data)[0], expected, tolerance, 0.6 * setup.vdd)


def mismatched_ring(setup, seed):
    """Netlist that defines vco with its own leaf copies and a threshold offset on every transistor.

    The offsets are drawn as in the buffer bench, so a seed gives the ring the same offsets there.
    The d2s copy that comes with them is not used.
    """
    buffer = load_bench("buffer")
    text = buffer.mismatched_cells(setup, seed, sigma=SIGMA)
    text, count = re.subn(r"(?im)^\.subckt\s+vco_mismatch\b", ".subckt vco", text)
    if count != 1:
        raise BenchError("no vco_mismatch in the mismatched cells")
    return text


def seeded_start(sweep, seed, band, vctrl, stop, step=None):
    """Run one start from equal outputs on the ring with the seed's offsets; return its name and waveform."""
    setup = sweep.setup
    cells = setup.folder / f"mismatch_{seed}.spice"
    cells.write_text(mismatched_ring(setup, seed))
    name = f"start{band}_{vctrl:.3f}_seed{seed}"
    return name, sweep.run(band, f"{vctrl:.5f}", stop, name, start=EQUAL, cells=cells, step=step)


def stage_cycles(setup, data, expected):
    """Least count over the four stages of whole cycles at the end of the run at the expected frequency."""
    return ring_start.least_stage_cycles(data[:, 0], differences(data), expected, MISMATCH_TOLERANCE, 0.6 * setup.vdd)


def mismatch_starts(sweep, window, table):
    """Start the seeded rings in the case of MISMATCH_CASE; return the number that fail."""
    setup = sweep.setup
    band, side = MISMATCH_CASE
    vctrl = window[side]
    expected = table[band][side]
    stop = MISMATCH_PERIODS / expected
    step = min(STEP, 1 / (MISMATCH_STEPS_PER_PERIOD * expected))
    progress(f"seeded starts: band {band} at {vctrl:.3f} V for {stop * 1e9:.3f} ns, largest step {step * 1e12:.3f} ps, "
             f"threshold sigma {SIGMA * 1e3:.0f} mV on every transistor of the ring and its taps, "
             f"seeds {SEEDS.start} to {SEEDS.stop - 1}")
    failures = []
    spent = sweep.cpu
    for seed in SEEDS:
        name, data = seeded_start(sweep, seed, band, vctrl, stop, step)
        cycles = stage_cycles(setup, data, expected)
        if cycles < MISMATCH_CYCLES:
            failures.append(seed)
        progress(f"seed {seed:2d}: {cycles} whole cycles at {expected / 1e9:.3f} GHz in every stage, "
                 f"{'pass' if cycles >= MISMATCH_CYCLES else 'FAIL'}, cpu {setup.cpu[name]:.1f} s")
    if failures:
        progress(f"seeds that did not start at the band's frequency: {', '.join(str(seed) for seed in failures)}")
    progress(f"seeded starts: cpu {sweep.cpu - spent:.1f} s")
    return len(failures)


def start_mismatch(setup):
    """Start from equal outputs for every seed and all three start cases, and print the number that fail."""
    sweep = Sweep(setup)
    window = (0.2, round(setup.vdd - 0.2, 4))
    progress(f"threshold sigma {SIGMA * 1e3:.0f} mV on every transistor of the ring and its taps, "
             f"seeds {SEEDS.start} to {SEEDS.stop - 1}")

    # nominal band frequencies of the cases
    expected = {}
    expected[15, 1], expected[15, 0] = sweep.staircase(15, list(window[::-1]), [4e9, 4e9], "band15")
    expected[0, 0] = sweep.staircase(0, [window[0]], [0.6e9], "band0")[0]
    for (band, side), frequency in sorted(expected.items()):
        progress(f"band {band:2d} at {window[side]:.3f} V: {frequency / 1e9:.3f} GHz without offsets")

    failures = []
    for seed in SEEDS:
        for band, side in START_CASES:
            vctrl = window[side]
            name, data = seeded_start(sweep, seed, band, vctrl, START_ALLOWANCE + 3 / expected[band, side])
            ok, text = oscillates(setup, data, expected[band, side], MISMATCH_TOLERANCE)
            if not ok:
                failures.append(name)
            progress(f"seed {seed:2d}, band {band:2d} at {vctrl:.3f} V from equal outputs: {text}, "
                     f"cpu {setup.cpu[name]:.1f} s")
    if failures:
        progress(f"failed: {', '.join(failures)}")
    report("startup_mismatch_failures", len(failures))
    report("cpu_s", sweep.cpu)


def off_state(sweep):
    """Stop the fastest band at full control; return the supply current in A and the failed checks."""
    setup = sweep.setup
    data = sweep.run(15, f"{setup.vdd:.5f}", OFF_STOP, "off", start=STOPPING)
    time = data[:, 0]
    late = time > OFF_STOP - OFF_WINDOW
    level = lambda node: data[late, COLUMN[node]]  # noqa: E731

    # ngspice gives a delivering source's current as negative
    ring_current = -level("i_vco").mean()
    d2s_current = -level("i_d2s").mean()
    checks = ring_start.off_checks({node: level(node) for node in ["clkout", "outp", "outn"] + RING_NODES},
                                   setup.vdd, ring_current, d2s_current, OFF_RING_LIMIT, OFF_D2S_LIMIT)
    for check, ok in checks.items():
        progress(f"off state: {check}: {'pass' if ok else 'FAIL'}")
    progress(f"off state: CLKOUT {level('clkout').max() * 1e3:.1f} mV, ring {ring_current * 1e6:.2f} uA, "
             f"d2s {d2s_current * 1e6:.3f} uA")
    return ring_current + d2s_current, sum(not ok for ok in checks.values())


def step_check(setup):
    """Frequency of the fastest point at a 2 ps against a 1 ps largest step."""
    found = {}
    for step in (1e-12, 2e-12):
        name = f"step{step * 1e12:.0f}p"
        data = simulate(setup, 15, f"{setup.vdd:.5f}", stop=STEP_CHECK_STOP, name=name, step=step, retry=False)
        difference = data[:, COLUMN["ring1p"]] - data[:, COLUMN["ring1n"]]
        edges = measure.crossings(data[:, 0], difference, 0.0)
        edges = edges[edges > STEP_CHECK_SETTLE]
        found[step] = measure.frequency(edges)
        progress(f"{name}: {found[step] / 1e9:.6f} GHz over {edges.size - 1} periods, cpu {setup.cpu[name]:.0f} s")
    report("step_error_ppm", ring.change_ppm(found[2e-12], found[1e-12]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--step-check", action="store_true", help="compare a 2 ps with a 1 ps largest step and stop")
    parser.add_argument("--start-mismatch", action="store_true",
                        help="start all three cases from equal outputs over threshold mismatch, at full length, and stop")
    args = parser.parse_args()
    setup = Setup(LEAVES, corner=args.corner, folder=args.dir)
    if args.step_check:
        step_check(setup)
        return
    if args.start_mismatch:
        start_mismatch(setup)
        return
    sweep = Sweep(setup, step=FIRST_STEP)
    window = (0.2, round(setup.vdd - 0.2, 4))
    (setup.folder / "bands.csv").unlink(missing_ok=True)

    # sweep every band at both ends of the window, with the tops the picked bands need
    table, top, mids = band_table(sweep, window)
    lows = [f_low for f_low, _ in table]
    highs = [f_high for _, f_high in table]
    overlaps = ring.overlaps(lows, highs)

    # band table with vdd/2, from which the logic's kept-band half-span is derived
    levels = (window[0], round(setup.vdd / 2, 4), window[1])
    text = retune.band_table_text(setup.corner, levels, list(zip(lows, mids, highs)))
    (setup.folder / "bands.csv").write_text(text)
    least, (_, least_band) = retune.least_half_span(retune.band_table(text))
    progress(f"least half-span about vdd/2: {100 * least:.2f}% in band {least_band}")

    # top of every band that 2.0 to 4.0 GHz picks, and of band 15, run apart only if the guess missed it
    picked = {ring.picked_band(target, window, lows, highs) for target in TARGETS}
    progress(f"bands picked for 2.0 to 4.0 GHz: {', '.join(str(band) for band in sorted(picked))}")
    missing = (picked | {15}) - set(top)
    if missing:
        progress(f"bands without a top from the table: {', '.join(str(band) for band in sorted(missing))}")
        top.update(tops(sweep, missing, table))
    period, (band, target) = ring.acquisition_period(window, lows, highs, top, FREF, TARGETS)
    progress(f"shortest acquisition period at {target / 1e9:.3f} GHz in band {band}")

    # start from equal stage outputs, then stop
    start_failures = startups(sweep, window, table)
    mismatch_failures = mismatch_starts(sweep, window, table)
    off_current, off_failures = off_state(sweep)

    report("f_low_ghz", lows[0] / 1e9)
    report("f_high_ghz", highs[15] / 1e9)
    report("overlap_pct", measure.worst(overlaps, "min"))
    report("span_min_pct", measure.worst(ring.spans(lows, highs), "min"))
    report("top_ghz", top[15] / 1e9)
    report("acquisition_period_ns", period * 1e9)
    report("startup_failures", start_failures)
    report("start_mismatch_failures", mismatch_failures)
    report("off_current_ua", off_current * 1e6)
    report("off_failures", off_failures)
    report("cpu_s", sweep.cpu)

    # A ring that fails to start is a measured figure with a row of its own, so the run still passes
    if start_failures or mismatch_failures or off_failures:
        progress(f"{start_failures} start-up cases, {mismatch_failures} seeded starts and "
                 f"{off_failures} off-state checks failed")


if __name__ == "__main__":
    run_main(main)

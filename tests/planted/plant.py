# Plants deliberate test bugs, one at a time, in a copy of the project and never in this tree.
"""Planted-change campaign on copies of the figure code"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]

# Figure code and the tests that cover each file. A module under kerfrac/ or model/ that is
# not named here is tested by tests/test_<name>.py.
MEASURE = "kerfrac/measure.py"
WAVES = "kerfrac/waves.py"
BENCH = "kerfrac/bench.py"
XSPICE = "kerfrac/xspice.py"
ACCUMULATOR = "benches/accumulator/run.py"
RING = "kerfrac/ring.py"
AGREEMENT = "kerfrac/agreement.py"
DUTY = "kerfrac/duty.py"
LOOP = "kerfrac/loop_figures.py"
PUMP = "kerfrac/pump.py"
START = "kerfrac/start.py"
DIVIDER = "kerfrac/divider_figures.py"
DTC = "kerfrac/dtc_figures.py"
EARLY = "kerfrac/early_timing.py"
FLOW = "kerfrac/flow_reports.py"
LOGIC = "kerfrac/logic_figures.py"
SPECTRUM = "kerfrac/phase_spectrum.py"
RANGE = "kerfrac/range_table.py"
ICP_TABLE = "kerfrac/icp_table.py"
RETUNE = "kerfrac/retune.py"
SPUR = "kerfrac/spur.py"
WIRES = "kerfrac/wires.py"
BIAS = "kerfrac/bias_figures.py"
BUDGET = "model/budget.py"
FIT = "model/fit.py"
NOISE = "model/phase_noise.py"

TESTS = {
    MEASURE: ["tests/test_measure.py", "tests/test_waves.py"],
    BENCH: ["tests/test_bench_plumbing.py", "tests/test_pump_retry.py", "benches/accumulator/test_accumulator.py"],
    XSPICE: ["tests/test_xspice.py", "tests/test_bench_plumbing.py"],
    ACCUMULATOR: ["benches/accumulator/test_accumulator.py"],
    DIVIDER: ["tests/test_divider_figures.py", "benches/divider/test_bench.py"],
    DTC: ["tests/test_dtc_figures.py"],
    LOOP: ["tests/test_loop_figures.py"],
    BUDGET: ["tests/test_budget.py"],
    FIT: ["tests/test_fit.py"],
}

# This test runs the model's SystemVerilog on two simulators, reads no figure code and takes 15 s
DESELECTED = ["tests/test_fit.py::test_icarus_and_verilator_agree"]

# File, text to replace, replacement, occurrence (1 for the first), kind of change
CHANGES = [
    (MEASURE, 'index = np.flatnonzero((before < level) & (after >= level))',
     'index = np.flatnonzero((before < level) & (after > level))', 1, "crossings: rising sample on the level missed"),
    (MEASURE, 'if edge == "rise":', 'if edge != "rise":', 1, "crossings: rise and fall swapped"),
    (MEASURE, 'fraction = (level - v[index]) / (v[index + 1] - v[index])',
     'fraction = (v[index + 1] - level) / (v[index + 1] - v[index])', 1, "crossings: interpolation from the wrong sample"),
    (MEASURE, 'return np.diff(_increasing(times, "edges"))', 'return -np.diff(_increasing(times, "edges"))', 1,
     "periods: sign flipped"),
    (MEASURE, 'return float((times.size - 1) / (times[-1] - times[0]))',
     'return float(times.size / (times[-1] - times[0]))', 1, "frequency: edges counted, not intervals"),
    (MEASURE, 'return float((times.size - 1) / (times[-1] - times[0]))',
     'return float((times.size - 1) / (2 * (times[-1] - times[0])))', 1, "frequency: halved"),
    (MEASURE, 'errors = fb[nearer] - ref', 'errors = ref - fb[nearer]', 1, "phase_errors: sign flipped"),
    (MEASURE, 'nearer = np.where(np.abs(early) <= np.abs(late), before, after)',
     'nearer = np.where(np.abs(early) >= np.abs(late), before, after)', 1, "phase_errors: farther FB edge picked"),
    (MEASURE, 'half_period = 0.5 * np.median(np.diff(ref))', 'half_period = 1.0 * np.median(np.diff(ref))', 1,
     "phase_errors: pairing window doubled"),
    (MEASURE, 'if unpaired.size:', 'if False:', 1, "phase_errors: missing FB edge check removed"),
    (MEASURE, 'shared = np.flatnonzero(np.diff(nearer) == 0)', 'shared = np.flatnonzero(np.diff(nearer) < 0)', 1,
     "phase_errors: doubled REF edge check removed"),
    (MEASURE, 'return float(np.sqrt(np.mean((x - x.mean()) ** 2)))', 'return float(np.mean((x - x.mean()) ** 2))', 1,
     "rms_about_mean: square root dropped"),
    (MEASURE, 'return float(np.sqrt(np.mean(np.diff(x) ** 2)))', 'return float(np.sqrt(np.mean(np.diff(x) ** 2) / 2))',
     1, "rms_cycle_change: divided by root 2"),
    (MEASURE, 'return np.diff(np.searchsorted(edges, starts, side="left"))',
     'return np.diff(np.searchsorted(edges, starts, side="right"))', 1, "count_between: boundary edge in the wrong interval"),
    (MEASURE, 'drawn = -np.concatenate(', 'drawn = np.concatenate(', 1, "average_power: sign flipped"),
    (MEASURE, 'return float(vdd * charge / (t1 - t0))', 'return float(vdd * charge / (t[-1] - t[0]))', 1,
     "average_power: divided by the whole waveform"),
    (MEASURE, 'if not t[0] <= t0 < t1 <= t[-1]:', 'if not t0 < t1:', 1, "average_power: window check removed"),
    (MEASURE, 'return float(values.max())', 'return float(values.min())', 1, "worst: min for max"),
    (MEASURE, 'return float(values[np.argmax(np.abs(values))])', 'return float(values[np.argmax(values)])', 1,
     "worst: abs key picks the largest value"),
    (MEASURE, 'if not np.all(np.isfinite(array)):', 'if np.any(np.isnan(array)):', 1,
     "series: an infinity let through"),
    (MEASURE, 'if array.dtype.kind not in "biuf":', 'if array.dtype.kind in "SU":', 1,
     "series: None and objects let through"),
    (WAVES, 'if not text.endswith("\\n"):', 'if not text:', 1, "read: truncation check removed"),
    (WAVES, 'names = [name.lower() for name in lines[0].split()]', 'names = lines[0].split()', 1,
     "read: names not lowered"),
    (WAVES, 'if np.any(np.diff(table[:, 0]) <= 0):', 'if np.any(np.diff(table[:, 0]) < 0):', 1,
     "read: repeated time accepted"),
    (WAVES, 'if len(rows) < min_rows:', 'if len(rows) < min_rows - 1:', 1, "read: one row short accepted"),
    (WAVES, 'if not all(math.isfinite(value) for value in values):',
     'if any(math.isnan(value) for value in values):', 1, "read: an infinity let through"),
    (WAVES, 'if missing:', 'if len(missing) > 1:', 1, "read: one missing vector accepted"),
    (WAVES, 'if len(set(names)) != len(names):', 'if len(set(names)) > len(names):', 1,
     "read: repeated names accepted"),
    (BENCH, 'if not math.isfinite(number):', 'if math.isnan(number):', 1, "report: an infinity printed"),
    (BENCH, 'print(f"{name} = {number:.6g}", flush=True)', 'print(f"{name} = {2 * number:.6g}", flush=True)', 1,
     "report: figure doubled"),
    (BENCH, 'bad = _FATAL.search(text)', 'bad = None', 1, "check_log: log check disabled"),
    (BENCH, 'if code != 0:', 'if code > 0:', 1, "check_log: killed run passes"),
    (BENCH, r'r"|\s*\.?meas\b.*\bfailed!|.*is not available or has zero length).*$")',
     r'r"|.*is not available or has zero length).*$")', 1, "check_log: failed meas line passes"),
    (BENCH, 'for output in written:', 'for output in ():', 1, "run: old outputs kept"),
    (BENCH, 'written = set(outputs) | set(_WRDATA.findall(deck))', 'written = set(outputs)', 1,
     "run: wrdata files not deleted"),
    (BENCH, 'if missing:', 'if False:', 1, "run: unwritten output accepted"),
    (BENCH, 'if not text.strip():', 'if not text:', 1, "check_log: blank log passes"),
    (BENCH, 'if code:', 'if code is True:', 1, "run_main: returned failure code ignored"),
    (BENCH, 'sys.exit(1)', 'sys.exit(0)', 1, "run_main: failure exits 0"),
    (BENCH, '"temp": -40,', '"temp": 40,', 1, "corners: ff temperature sign"),
    (BENCH, 'self.rscale = float(os.environ["SIGNOFF_RSCALE"])', 'self.rscale = float(os.environ["SIGNOFF_CSCALE"])',
     1, "setup: rscale read from the capacitor scale"),
    (XSPICE, 'bits = list(reversed(info["bits"]))', 'bits = list(info["bits"])', 1, "netlist: input bus reversed"),
    (XSPICE, 'bits = list(reversed(info["bits"]))', 'bits = list(info["bits"])', 2, "netlist: output bus reversed"),
    (XSPICE, '"$_AND_": "d_and", "$_NAND_": "d_nand",', '"$_AND_": "d_nand", "$_NAND_": "d_and",', 1,
     "netlist: AND and NAND swapped"),
    (XSPICE, '"$_DFF_PN0_": "reset", "$_DFF_PN1_": "set"', '"$_DFF_PN0_": "set", "$_DFF_PN1_": "reset"', 1,
     "netlist: set and reset swapped"),
    (XSPICE, "{active} {prefix}d_inverter", "{active} {prefix}d_buffer", 1, "netlist: reset polarity not inverted"),
    (XSPICE, 'd_dff(clk_delay={flop_delay}', 'd_dff(clk_delay={gate_delay}', 1, "netlist: flop delay from the gate delay"),
    (XSPICE, 'kind = "d_pullup" if bit == "1" else "d_pulldown"', 'kind = "d_pullup" if bit == "0" else "d_pulldown"',
     1, "netlist: constants swapped"),
    (XSPICE, 'if floating:', 'if False:', 1, "netlist: floating net accepted"),
    (XSPICE, 'if bit in driven:', 'if bit in nets and False:', 1, "netlist: second driver accepted"),
    (XSPICE, 'target.unlink(missing_ok=True)', 'target.exists()', 1, "synthesise: old netlist kept"),
    (ACCUMULATOR, 'wrapped = acc < previous', 'wrapped = acc > previous', 1, "accumulator: wrap test flipped"),
    (ACCUMULATOR, 'if mod != N_VALUE + wrapped:', 'if mod != N_VALUE + wrapped and wrapped:', 1,
     "accumulator: carry without wrap not counted"),
    (ACCUMULATOR, 'if mod != N_VALUE + wrapped:', 'if mod < N_VALUE + wrapped:', 1,
     "accumulator: extra carry not counted"),
    (ACCUMULATOR, 'if (acc - previous) % MODULUS != F_VALUE:', 'if (acc - previous) % MODULUS < F_VALUE:', 1,
     "accumulator: long step not counted"),
    (ACCUMULATOR, 'scaled = acc * gain >> 17', 'scaled = acc * gain >> 16', 1, "accumulator: residue doubled"),
    (ACCUMULATOR, 'if not done:', 'if done is None:', 1, "accumulator: early end accepted"),
    (ACCUMULATOR, 'if len(cycles) != RUN_CYCLES + HOLD_CYCLES:', 'if len(cycles) > RUN_CYCLES + HOLD_CYCLES:', 1,
     "accumulator: missing cycles accepted"),
    (ACCUMULATOR, 'if not match:', 'if not match and word != "cycle":', 1, "accumulator: garbled cycle skipped"),
    (ACCUMULATOR, 'if start != (0, N_VALUE, 0):', 'if start[0] != 0:', 1, "accumulator: start modulus unchecked"),
    (ACCUMULATOR, 'elif acc != previous or mod != N_VALUE:', 'elif acc != previous:', 1,
     "accumulator: carry while held not counted"),
    (ACCUMULATOR, 'if not saturated:', 'if saturated < 0:', 1, "accumulator: run without saturation accepted"),
    (ACCUMULATOR, 'old.unlink(missing_ok=True)', 'old.exists()', 1, "accumulator: old outputs kept"),

    # measure: cycles, intervals and absolute values
    (MEASURE, 'return float(np.sqrt(np.mean(np.diff(x) ** 2)))', 'return float(np.sqrt(np.mean(np.diff(x[1:]) ** 2)))',
     1, "rms_cycle_change: first cycle skipped"),
    (MEASURE, 'return float(np.sqrt(np.mean(np.diff(x) ** 2)))', 'return float(np.sqrt(np.mean(np.diff(x[:-1]) ** 2)))',
     1, "rms_cycle_change: last cycle skipped"),
    (MEASURE, 'return float(np.sqrt(np.mean((x - x.mean()) ** 2)))',
     'return float(np.sqrt(np.mean((x[1:] - x[1:].mean()) ** 2)))', 1, "rms_about_mean: first value skipped"),
    (MEASURE, 'return float(np.sqrt(np.mean((x - x.mean()) ** 2)))', 'return float(np.sqrt(np.mean(x ** 2)))', 1,
     "rms_about_mean: mean not taken off"),
    (MEASURE, 'return np.diff(_increasing(times, "edges"))', 'return np.diff(_increasing(times, "edges"))[1:]', 1,
     "periods: first interval dropped"),
    (MEASURE, 'return float((times.size - 1) / (times[-1] - times[0]))',
     'return float((times.size - 2) / (times[-1] - times[0]))', 1, "frequency: one interval short"),
    (MEASURE, 'index = np.flatnonzero((before > level) & (after <= level))',
     'index = np.flatnonzero((before > level) & (after < level))', 1, "crossings: falling sample on the level missed"),
    (MEASURE, 'unpaired = np.flatnonzero(np.abs(errors) >= half_period)',
     'unpaired = np.flatnonzero(errors >= half_period)', 1, "phase_errors: absolute value dropped in the pairing check"),
    (MEASURE, 'unpaired = np.flatnonzero(np.abs(errors) >= half_period)',
     'unpaired = np.flatnonzero(np.abs(errors) > half_period)', 1, "phase_errors: edge half a period away accepted"),
    (MEASURE, 'return np.diff(np.searchsorted(edges, starts, side="left"))',
     'return np.diff(np.searchsorted(edges, starts, side="left"))[1:]', 1, "count_between: first interval dropped"),
    (MEASURE, 'charge = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(times))',
     'charge = np.sum(1.0 * (drawn[1:] + drawn[:-1]) * np.diff(times))', 1, "average_power: doubled"),
    (MEASURE, 'return float(values[np.argmax(np.abs(values))])', 'return float(values[np.argmin(np.abs(values))])', 1,
     "worst: abs key picks the smallest magnitude"),
    (MEASURE, 'if np.any(np.diff(array) <= 0):', 'if np.any(np.diff(array) < 0):', 1, "increasing: repeated value accepted"),
    (MEASURE, 'if array.size < least:', 'if array.size < least - 1:', 1, "series: one value short accepted"),
    (MEASURE, 'if not math.isfinite(value):', 'if math.isnan(value):', 1, "finite_number: an infinity let through"),

    # bench: packages and corner lists
    (BENCH, 'REQUIRED = {"numpy": "numpy", "scipy.optimize": "scipy", "scipy.signal": "scipy"}',
     'REQUIRED = {"numpy": "numpy"}', 1, "require_packages: scipy not checked"),
    (BENCH, 'importlib.import_module(module)', 'pass', 1, "require_packages: nothing imported"),
    (BENCH, '        require_packages()\n        env_corner', '        env_corner', 1,
     "setup: packages not checked before the run"),
    (BENCH, 'return corner in corners', 'return True', 1, "judged_at: corner list ignored"),
    (BENCH, 'if corners is None:\n        return True', 'if corners is None:\n        return False', 1,
     "judged_at: row without corners skipped"),

    # ring: overlaps, control voltage and the band search replay
    (RING, '(highs[k] - lows[k + 1]) / highs[k]', '(lows[k + 1] - highs[k]) / highs[k]', 1, "overlaps: sign swapped"),
    (RING, '(highs[k] - lows[k + 1]) / highs[k]', '(highs[k] - lows[k + 1]) / lows[k + 1]', 1,
     "overlaps: share of the next band's bottom"),
    (RING, 'for k in range(lows.size - 1)]', 'for k in range(lows.size - 2)]', 1, "overlaps: last pair dropped"),
    (RING, 'if not low <= target <= high:', 'if not low < target <= high:', 1, "control_for: band bottom refused"),
    (RING, 'math.log(target / low) / math.log(high / low)', 'math.log(high / target) / math.log(high / low)', 1,
     "control_for: measured from the top"),
    (RING, 'if count(trial) <= WINDOW_CYCLES:', 'if count(trial) < WINDOW_CYCLES:', 1,
     "band_search: a count of 256 taken as fast"),
    (RING, 'if abs(count(neighbour) - WINDOW_CYCLES) < abs(count(first) - WINDOW_CYCLES):',
     'if abs(count(neighbour) - WINDOW_CYCLES) <= abs(count(first) - WINDOW_CYCLES):', 1,
     "band_search: a tie goes to the neighbour"),
    (RING, 'if abs(count(neighbour) - WINDOW_CYCLES) < abs(count(first) - WINDOW_CYCLES):',
     'if count(neighbour) - WINDOW_CYCLES < abs(count(first) - WINDOW_CYCLES):', 1,
     "band_search: absolute value dropped"),
    (RING, 'neighbour = first + 1 if count(first) <= WINDOW_CYCLES else first - 1',
     'neighbour = first - 1 if count(first) <= WINDOW_CYCLES else first + 1', 1, "band_search: wrong neighbour"),
    (RING, 'if not 0 <= value < COUNT_LIMIT:', 'if not 0 <= value:', 1, "band_search: count of a function unchecked"),
    (RING, 'if np.any(table < 0) or np.any(table >= COUNT_LIMIT):', 'if np.any(table < 0):', 1,
     "band_search: count of an unvisited band unchecked"),
    (RING, 'and first == BANDS - 1:', 'and first == BANDS - 2:', 1, "band_search: top band end off by one"),
    (RING, 'window_count(math.sqrt(low * high), target)', 'window_count(high, target)', 1,
     "held_counts: counted at the window's top"),
    (RING, 'return float(WINDOW_CYCLES * freq / target)', 'return float(2 * WINDOW_CYCLES * freq / target)', 1,
     "window_count: doubled"),
    (RING, 'return float(WINDOW_CYCLES * freq / target)', 'return float(WINDOW_CYCLES * target / freq)', 1,
     "window_count: target and oscillator swapped"),
    (RING, 'if freq <= 0 or target <= 0:', 'if target <= 0:', 1, "window_count: oscillator at zero accepted"),
    (RING, 'modulus = math.floor(target / fref + 1e-9)', 'modulus = math.ceil(target / fref - 1e-9)', 1,
     "acquisition_period: modulus rounded up"),
    (RING, 'least = worst(periods, "min")', 'least = worst(periods, "max")', 1, "acquisition_period: longest period"),

    # agreement
    (AGREEMENT, 'np.max(np.abs(model - run))', 'np.max(model - run)', 1, "largest_difference: absolute value dropped"),
    (AGREEMENT, 'float(100 * np.max(np.abs(model - run)) / step)', 'float(50 * np.max(np.abs(model - run)) / step)', 1,
     "largest_difference: halved"),
    (AGREEMENT, 'np.abs(spacing - 1) > PERIOD_TOLERANCE', 'spacing - 1 > PERIOD_TOLERANCE', 1,
     "cycles: a short reference period accepted"),
    (AGREEMENT, 'if abs(errors[0] + step) > STEP_TOLERANCE * step:', 'if abs(errors[0] - step) > STEP_TOLERANCE * step:',
     1, "step_seen: sign of the step swapped"),
    (AGREEMENT, 'model = model[:run.size]', 'model = model[1:run.size + 1]', 1, "model_error_pct: model one cycle out"),
    (AGREEMENT, 'return rows[:, 0], rows[:, 2]', 'return rows[:, 1], rows[:, 2]', 1,
     "read_pairs: feedback edges for reference edges"),
    (AGREEMENT, 'if record.size < least:', 'if record.size < least - 1:', 1, "model_error_pct: one cycle short accepted"),

    # duty
    (DUTY, '(inside[0] - start) / (end - start)', '(end - inside[0]) / (end - start)', 1, "duty_cycle: low time for high"),
    (DUTY, 'rises = crossings(time, wave, level, "rise")[settle:]', 'rises = crossings(time, wave, level, "fall")[settle:]',
     1, "duty_cycle: cycles start on falling edges"),
    (DUTY, 'rises = crossings(time, wave, level, "rise")[settle:]',
     'rises = crossings(time, wave, level, "rise")[settle + 1:]', 1, "duty_cycle: one more cycle skipped"),
    (DUTY, 'if inside.size != 1:', 'if inside.size > 1:', 1, "duty_cycle: cycle without a fall accepted"),
    (DUTY, 'return 100 * float(np.mean(duties))', 'return 50 * float(np.mean(duties))', 1, "duty_cycle: halved"),
    (DUTY, 'if len(duties) < least:', 'if len(duties) < least - 1:', 1, "duty_cycle: one cycle short accepted"),

    # loop figures
    (LOOP, 'bounds = np.concatenate(([ref[0] - half[0]], ref[:-1] + half, [ref[-1] + half[-1]]))',
     'bounds = np.concatenate((ref[:-1] + half, [ref[-1] + half[-1]]))', 1, "edges_per_cycle: first cycle dropped"),
    (LOOP, 'return np.diff(np.searchsorted(fb, bounds, side="left"))',
     'return np.diff(np.searchsorted(fb, bounds, side="right"))', 1, "edges_per_cycle: boundary edge in the wrong cycle"),
    (LOOP, 'edges_per_cycle(ref_edges, fb_edges) != 1', 'edges_per_cycle(ref_edges, fb_edges) > 1', 1,
     "missing_or_extra: missing edges not counted"),
    (LOOP, 'np.count_nonzero(counts != moduli)', 'np.count_nonzero(counts[1:] != moduli[:-1])', 1,
     "count_errors: counts paired with the previous modulus"),
    (LOOP, 'charges * errors <= 0', 'charges * errors < 0', 1, "sign_errors: zero charge accepted"),
    (LOOP, 'charges * errors <= 0', 'charges * errors >= 0', 1, "sign_errors: sign swapped"),
    (LOOP, 'return float((measured - target) / target)', 'return float((target - measured) / target)', 1,
     "relative_error: sign swapped"),
    (LOOP, 'if before.size == 0 or edge - before[-1] > most:', 'if before.size == 0:', 1,
     "followed_edges: a late REF edge accepted"),
    (LOOP, 'return np.array(delays), ref[count:]', 'return np.array(delays), ref[count - 1:]', 1,
     "followed_edges: one follower edge kept"),
    (LOOP, 'before = clock[np.searchsorted(clock, both, side="right") - 1]',
     'before = clock[np.searchsorted(clock, both, side="right")]', 1, "change_delays: edge after, not before"),
    (LOOP, 'both = both[(both >= clock[0]) & (both < end)]', 'both = both[both >= clock[0]]', 1,
     "change_delays: changes past the last cycle counted"),

    # pump current table
    (ICP_TABLE, 'return {band: values[::-1] for band, values', 'return {band: values for band, values', 1,
     "read: row order reversed"),
    (ICP_TABLE, 'min(max(n, N_LOW), N_HIGH) - N_LOW]', 'min(max(n, N_LOW), N_HIGH) - N_LOW - 1]', 1,
     "icp: column off by one"),
    (ICP_TABLE, 'return int(math.floor(value))', 'return int(round(value))', 1, "column: ratio rounded"),
    (ICP_TABLE, 'distances.append(abs(math.log(value / target)))', 'distances.append(math.log(value / target))', 1,
     "spread: absolute value dropped"),
    (ICP_TABLE, 'return min(sorted(crossovers), key=', 'return min(sorted(crossovers, reverse=True), key=', 1,
     "nearest_code: tie to the higher code"),
    (ICP_TABLE, 'key=lambda c: (abs(c - n), c))', 'key=lambda c: (abs(c - n), -c))', 1, "fill: tie to the higher N"),

    # ring start
    (START, 'if abs((edges[end] - begin) / period - 1) > tolerance:', 'if (edges[end] - begin) / period - 1 > tolerance:',
     1, "band_cycles: absolute value dropped"),
    (START, 'for end in range(edges.size - 1, 0, -1):', 'for end in range(edges.size - 1, 1, -1):', 1,
     "band_cycles: first cycle never counted"),
    (START, 'inside.max() < swing or inside.min() > -swing', 'inside.max() < swing and inside.min() > -swing', 1,
     "band_cycles: one side of the swing enough"),
    (START, 'time[-1] - edges[-1] > (1 + tolerance) * period', 'time[-1] - edges[-1] > (2 + tolerance) * period', 1,
     "band_cycles: stopped ring counted"),
    (START, 'edges = crossings(time, difference, 0.0, edge)', 'edges = crossings(time, difference, 0.0, "rise")', 1,
     "band_cycles: edge argument ignored"),

    # divider
    (DIVIDER, 'if data[-1, 0] < stop * (1 - 1e-6):', 'if data[-1, 0] < stop * 0.5:', 1,
     "read_table: half-length run accepted"),
    (DIVIDER, 'if data.shape[0] > 2 and data[-1, 0] == data[-2, 0]:', 'if data.shape[0] > 2:', 1,
     "read_table: last row always dropped"),
    (DIVIDER, 'return frequency, fractions["rise"], fractions["fall"]',
     'return frequency, fractions["fall"], fractions["rise"]', 1, "ring_shape: rise and fall swapped"),
    (DIVIDER, 'good = captured & (delay < 1.1 * settled)', 'good = captured & (delay < 2.2 * settled)', 1,
     "flop_timing: clock to Q bound doubled"),
    (DIVIDER, 'result[direction] = (float(-offset[last_setup])', 'result[direction] = (float(offset[last_setup])', 1,
     "flop_timing: setup sign swapped"),
    (DIVIDER, 'ends = outputs[1:] - period / 2', 'ends = outputs[:-1] - period / 2', 1,
     "division_cycles: modulus read at the cycle's start"),
    (DIVIDER, 'zip((16, 8, 4, 2, 1), bits)', 'zip((1, 2, 4, 8, 16), bits)', 1, "division_cycles: MOD bus reversed"),
    (DIVIDER, 'sequence[(start + k) % len(sequence)]', 'sequence[(start + k + 1) % len(sequence)]', 1,
     "check_sequence: off by one"),
    (DIVIDER, 'delays.append((inside[0] - start) / period)', 'delays.append((inside[-1] - start) / period)', 1,
     "mod_arrival: latest change taken"),
    (DIVIDER, 'hold_slack.append(arrival - launch[-1] - hold_time)', 'hold_slack.append(arrival - launch[-1] + hold_time)',
     1, "retime_slack: hold time added"),
    (DIVIDER, 'setup_slack.append(capture[0] - arrival - setup_time)',
     'setup_slack.append(capture[0] - arrival + setup_time)', 1, "retime_slack: setup time added"),

    # converter
    (DTC, 'return measure.worst(np.abs(inl_errors(delays)), "max")', 'return measure.worst(inl_errors(delays), "max")', 1,
     "inl_lsb: absolute value dropped"),
    (DTC, 'step = (delays[-1] - delays[0]) / 127', 'step = (delays[-1] - delays[0]) / 128', 1, "inl_lsb: off by one"),
    (DTC, '((delay_high - delay_low) / (127 / 128 * period) - 1) * 100',
     '((delay_high - delay_low) / period - 1) * 100', 1, "gain_error_pct: against the whole period"),
    (DTC, '((delay_high - delay_low) / (127 / 128 * period) - 1) * 100',
     '(1 - (delay_high - delay_low) / (127 / 128 * period)) * 100', 1, "gain_error_pct: sign swapped"),
    (DTC, '<= limit_lsb * lsb', '<= 2 * limit_lsb * lsb', 1, "step_errors: limit doubled"),
    (DTC, '"delay": float(inside[0] - start)', '"delay": float(inside[-1] - start)', 1, "pulse_edges: last edge taken"),
    (DTC, 'edge["counts"] == [1, 1, 1, 1]', 'min(edge["counts"]) >= 1', 1, "clean: doubled pulse accepted"),
    (DTC, 'fire_late - late]', 'fire_late - early]', 1, "least_width: late unit from the early input"),
    (DTC, 'return measure.worst(needs, "max")', 'return measure.worst(needs, "min")', 1, "least_width: least for largest"),
    (DTC, 'np.abs(repeat - reference) / lsb', '(repeat - reference) / lsb', 1, "repeat_error_lsb: absolute value dropped"),

    # flow reports
    (FLOW, 'count = int(counts[-1])', 'count = int(counts[0])', 1, "route_violations: first count, not last"),
    (FLOW, 'return high - delay', 'return high + delay', 1, "code_budget_ps: output delay added"),
    (FLOW, 'if listed != count:', 'if listed > count:', 1, "route_violations: short DRC report accepted"),
    (FLOW, 'check = "setup" if match.group(1) == "max" else "hold"',
     'check = "hold" if match.group(1) == "max" else "setup"', 1, "corner_slacks: setup and hold swapped"),
    (FLOW, '_TIME_SCALE = {"ps": 1e-3, "ns": 1.0}', '_TIME_SCALE = {"ps": 1.0, "ns": 1.0}', 1,
     "corner_slacks: ps read as ns"),
    (FLOW, 'setup = worst([slacks[name]["setup"] for name in CORNERS], key="min")',
     'setup = worst([slacks[name]["setup"] for name in CORNERS], key="max")', 1, "worst_slacks: best setup slack"),
    (FLOW, 'power[corner] = _number(match.group(4)', 'power[corner] = _number(match.group(3)', 1,
     "corner_power_mw: leakage column for the total"),
    (FLOW, 'return found["early"], found["late"]', 'return found["late"], found["early"]', 1,
     "derates: early and late swapped"),

    # logic figures
    (LOGIC, 'if failed != end[0]:', 'if failed > end[0]:', 1, "case_result: more failures reported than printed accepted"),
    (LOGIC, 'append(match.group(3) == "pass")', 'append(match.group(3) == "fail")', 1, "case_result: pass and fail swapped"),
    (LOGIC, 'if not match or match.group(1) != name or end is not None:', 'if not match or end is not None:', 1,
     "case_result: another case's end line accepted"),
    (LOGIC, 'union |= mask', 'union = mask', 1, "unknown_outputs: only the last check counted"),
    (LOGIC, 'if not done:', 'if False:', 1, "unknown_outputs: early end accepted"),
    (LOGIC, 'if list(masks) != list(labels):', 'if set(masks) != set(labels):', 1, "unknown_outputs: order unchecked"),
    (LOGIC, 'len(match.group(2)) != width', 'len(match.group(2)) > width', 1, "unknown_outputs: short mask accepted"),

    # phase spectrum
    (SPECTRUM, 'amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / window.sum()',
     'amplitude = np.abs(np.fft.rfft(phase * window)) / window.sum()', 1, "spectrum_dbc: amplitude halved"),
    (SPECTRUM, 'level = 20 * np.log10(amplitude / 2)', 'level = 20 * np.log10(amplitude)', 1,
     "spectrum_dbc: peak phase for the sideband"),
    (SPECTRUM, 'inside = (freqs >= low) & np.isfinite(level)', 'inside = (freqs <= low) & np.isfinite(level)', 1,
     "worst_spur: comparison flipped"),
    (SPECTRUM, 'if np.any(np.abs(spacing / period - 1) > SPACING_TOLERANCE):',
     'if np.any(spacing / period - 1 > SPACING_TOLERANCE):', 1, "output_phase: short spacing accepted"),
    (SPECTRUM, 'return 2 * math.pi * (deviation - slope * index - offset)',
     'return math.pi * (deviation - slope * index - offset)', 1, "output_phase: halved"),
    (SPECTRUM, 'if np.any(np.diff(cycles) <= 0):', 'if np.any(np.diff(cycles) < 0):', 1,
     "output_phase: stopped oscillator accepted"),

    # range table
    (RANGE, 'dict(zip(range(N_HIGH, N_LOW - 1, -1), values))', 'dict(zip(range(N_LOW, N_HIGH + 1), values))', 1,
     "read: row order reversed"),
    (RANGE, 'return table[band][min(max(n, N_LOW), N_HIGH)]', 'return table[band][min(max(n, N_LOW + 1), N_HIGH)]', 1,
     "range_bits: N = 8 clipped to 9"),
    (RANGE, 'if not 0 <= band < BANDS', 'if not 0 <= band <= BANDS', 1, "range_bits: band 16 accepted"),
    (RANGE, 'if len(entries) != N_HIGH - N_LOW + 1:', 'if len(entries) > N_HIGH - N_LOW + 1:', 1,
     "read: short row accepted"),
    (RANGE, 'if band in rows or band >= BANDS:', 'if band >= BANDS:', 1, "read: repeated band accepted"),
    (RANGE, 'int(found.group(1)) != width', 'int(found.group(1)) < width', 1, "band_rows: a wider entry accepted"),

    # retune
    (RETUNE, 'return min(1 - f_mid / f_high, f_mid / f_low - 1)', 'return max(1 - f_mid / f_high, f_mid / f_low - 1)', 1,
     "half_span: farther side taken"),
    (RETUNE, 'return min(1 - f_mid / f_high, f_mid / f_low - 1)', 'return min(f_high / f_mid - 1, f_mid / f_low - 1)', 1,
     "half_span: upward share of the stored count"),
    (RETUNE, "and 0 < f_low < f_mid < f_high):", "and 0 < f_low < f_high):", 1,
     "band_table: vdd/2 outside the window accepted"),
    (RETUNE, 'drifts[cold, hot, band] = drift(mids[cold, band], mids[hot, band])',
     'drifts[cold, hot, band] = drift(mids[cold, band], mids[cold, band])', 1, "worst_drift: cold compared with itself"),
    (RETUNE, 'for cold, hot in pairs:', 'for cold, hot in pairs[:1]:', 1, "worst_drift: first pair only"),
    (RETUNE, 'worst = measure.worst(drifts, "max")', 'worst = measure.worst(drifts, "min")', 1, "worst_drift: least for worst"),
    (RETUNE, 'if len(found) != 1:\n        raise ValueError(f"{name} set', 'if not found:\n        raise ValueError(f"{name} set', 1,
     "rtl_parameter: repeated parameter accepted"),
    (RETUNE, 'margin = least - 1 / window if window >= 1 else math.nan', 'margin = least if window >= 1 else math.nan', 1,
     "check_span_code: count resolution dropped"),
    (RETUNE, 'below = (1 + change) / (1 - down) - 1', 'below = (1 + change) * (1 - down) - 1', 1,
     "reach_span_code: drift and reach below multiplied"),
    (RETUNE, 'return math.ceil(round(max(above, below) * scale, 9))', 'return math.ceil(round(min(above, below) * scale, 9))',
     1, "reach_span_code: nearer side taken"),
    (RETUNE, 'above = 1 - 1 / ((1 + change) * (1 + up))', 'above = 1 - 1 / (1 + up)', 1,
     "reach_span_code: drift left out above"),
    (RETUNE, 'return measure.worst(ups, "max"), measure.worst(downs, "max")',
     'return measure.worst(ups, "min"), measure.worst(downs, "max")', 1, "widest_reach: least reach up"),
    (RETUNE, 'downs = {(corner, band): 1 - f_low / f_mid', 'downs = {(corner, band): f_mid / f_low - 1', 1,
     "widest_reach: reach down as a share of the bottom"),
    (RETUNE, 'up = min((count + depths[0] * (f_high - count)) / step, highest)',
     'up = (count + depths[0] * (f_high - count)) / step', 1, "window_changes: START outside the search range"),
    (RETUNE, 'down = max((count - depths[1] * (count - f_low)) * step, lowest)',
     'down = max((count - depths[1] * (count - f_low)) / step, lowest)', 1, "window_changes: START below the target"),
    (RETUNE, 'twice = max(min(count, (count + depths[2] * (f_high - count)) / step ** 2), lowest)',
     'twice = max(min(count, (count + depths[2] * (f_high - count)) / step), lowest)', 1,
     "window_changes: one step for two"),
    (RETUNE, 'highest = (count + above_hz) / 2 * (1 - guard)', 'highest = (count + above_hz) / 2 * (1 + guard)', 1,
     "window_changes: guard outside the range"),
    (RETUNE, 'if not f_low <= codes[-1] * fref / 8192 <= f_high:', 'if not f_low <= codes[-1] * fref / 8192:', 1,
     "window_changes: end above the window accepted"),
    (RETUNE, '"CHECK_SPAN": check_span_code(least, window, scale),', '"CHECK_SPAN": half,', 1,
     "derive_spans: check span from H"),
    (RETUNE, 'for target in (count_hz, count_hz * step, count_hz / step):',
     'for target in (count_hz, count_hz * step, count_hz * (2 - step)):', 1, "count_changes: step down as a share of the count"),
    (RETUNE, 'if not 0 < start_lock < update or (relock != -1 and relock <= update):',
     'if not 0 < start_lock < update:', 1, "retune_line: LOCK before UPDATE accepted"),
    (RETUNE, 'counts = [int(match.group(k)) for k in range(4, 9)]', 'counts = [int(match.group(k)) for k in range(4, 9)][::-1]',
     1, "retune_line: counts reversed"),
    (RETUNE, 'return abs(hot_hz - cold_hz) / min(cold_hz, hot_hz)', 'return (hot_hz - cold_hz) / min(cold_hz, hot_hz)',
     1, "drift: absolute value dropped"),
    (RETUNE, 'return abs(hot_hz - cold_hz) / min(cold_hz, hot_hz)', 'return abs(hot_hz - cold_hz) / max(cold_hz, hot_hz)',
     1, "drift: share of the higher frequency"),
    (RETUNE, 'return math.floor(margin * scale)', 'return math.ceil(margin * scale)', 1, "half_span_code: rounded up"),
    (RETUNE, 'least = measure.worst(spans, "min")', 'least = measure.worst(spans, "max")', 1,
     "least_half_span: largest for least"),
    (RETUNE, 'if len(bands) != 16:', 'if len(bands) < 15:', 1, "band_table: corner with 15 bands accepted"),
    (RETUNE, 'rows.append((float(fields[0]), float(fields[4])))', 'rows.append((float(fields[0]), float(fields[3])))', 1,
     "read_trace: wrong column"),
    (RETUNE, 'settled = float(ends[after][last_out + 1])', 'settled = float(ends[after][last_out])', 1,
     "settle_time: last unsettled window taken"),
    (RETUNE, 'if abs(settle - bench_settle) > period:', 'if abs(settle - bench_settle) > 2 * period:', 1,
     "retune_settle: agreement bound doubled"),

    # reference spur
    (SPUR, 'component = 2 / SAMPLES * np.sum(', 'component = 1 / SAMPLES * np.sum(', 1, "tone_amplitude: halved"),
    (SPUR, 'return 20 * math.log10(beta / 2)', 'return 20 * math.log10(beta)', 1, "fm_spur_dbc: peak for the sideband"),
    (SPUR, 'if beta > 0.2:', 'if beta > 2:', 1, "fm_spur_dbc: wide FM accepted"),
    (SPUR, 'return fm_spur_dbc(amplitude, kvco_hz_per_v, 1 / period), amplitude',
     'return fm_spur_dbc(amplitude, kvco_hz_per_v, 2 / period), amplitude', 1, "vctrl_spur_dbc: modulation doubled"),
    (SPUR, 'beta = 2 * np.pi * deviation / period', 'beta = np.pi * deviation / period', 1, "edge_spur_dbc: halved"),
    (SPUR, 'if span * modulation < 2:', 'if span * modulation < 1:', 1, "edge_spur_dbc: one modulation period accepted"),

    # wire-load figures
    (WIRES, 'return limit - value if kind == "max" else value - limit',
     'return value - limit if kind == "max" else limit - value', 1, "margin: sign swapped"),
    (WIRES, 'if name in found:', 'if name in found and False:', 1, "figures: figure printed twice accepted"),
    (WIRES, 'if len(values) > 1:', 'if len(values) > 2:', 1, "recovery: printed twice accepted"),
    (WIRES, 'return errors[-1] if errors else None', 'return errors[0] if errors else None', 1,
     "bench_error: first error line, not last"),
    (WIRES, 'missing = [name for name in names if name not in found]', 'missing = []', 1, "figures: missing figure accepted"),

    # bias over the supply
    (BIAS, 'return 100 * worst(np.abs(currents / currents[at[0]] - 1), "max")',
     'return 100 * worst(currents / currents[at[0]] - 1, "max")', 1, "supply_spread_pct: absolute value dropped"),
    (BIAS, 'currents / currents[at[0]] - 1', 'currents / currents[at[0] + 1] - 1', 1, "supply_spread_pct: off by one"),
    (BIAS, 'return 100 * worst(np.abs(currents', 'return 50 * worst(np.abs(currents', 1, "supply_spread_pct: halved"),
    (BIAS, 'if at.size != 1:', 'if at.size > 1:', 1, "supply_spread_pct: nominal point check removed"),
    (BIAS, 'if np.any(np.diff(supplies) <= 0):', 'if np.any(np.diff(supplies) < -1):', 1,
     "supply_spread_pct: falling sweep accepted"),
    (BIAS, 'raise ValueError(f"{name}: zero or of both signs")', 'return np.abs(currents)', 1,
     "one_sign: both signs accepted"),
    (BIAS, 'return 100 * worst(np.abs(startup) / currents, "max")', 'return 100 * worst(startup / currents, "max")', 1,
     "startup_share_pct: absolute value dropped"),
    (BIAS, 'return 100 * worst(np.abs(startup) / currents, "max")', 'return 100 * worst(np.abs(startup) / currents, "min")', 1,
     "startup_share_pct: least share for the worst"),

    # loop budget
    (BUDGET, 'return 1 / (2 * math.pi * self.r1 * self.c1)', 'return 1 / (math.pi * self.r1 * self.c1)', 1,
     "zero_hz: doubled"),
    (BUDGET, 'radians = -math.pi + np.arctan(w / (2 * math.pi * self.zero_hz)) - pole',
     'radians = -math.pi + np.arctan(w / (2 * math.pi * self.zero_hz)) + pole', 1, "phase_deg: pole sign swapped"),
    (BUDGET, 'return g / (1 + g)', 'return g / (1 - g)', 1, "closed: feedback sign swapped"),
    (BUDGET, 'return float(180 + loop.phase_deg(crossover_hz(loop)))', 'return float(180 - loop.phase_deg(crossover_hz(loop)))',
     1, "phase_margin_deg: sign swapped"),
    (BUDGET, 'return TREF / 2 + _positive', 'return TREF + _positive', 1, "loop_delay: whole period"),
    (BUDGET, 'variance = 2 * np.trapezoid(density, grid)', 'variance = np.trapezoid(density, grid)', 1,
     "integrated_jitter: one sideband"),
    (BUDGET, 'kvco = c1 + 2 * c2 * vctrl', 'kvco = c1 + c2 * vctrl', 1, "operating_point: slope halved"),
    (BUDGET, 'return float(ends[after][last_out + 1] - step_at)', 'return float(ends[after][last_out] - step_at)', 1,
     "settle_time: last unsettled window taken"),
    (BUDGET, 'sources["resistor"] = 0.5 * 4 * BOLTZMANN', 'sources["resistor"] = 4 * BOLTZMANN', 1,
     "phase_noise_dbc: resistor noise doubled"),
    (BUDGET, 'return 1 / (1 + loop.gain(freq))', 'return 1 / (1 - loop.gain(freq))', 1,
     "oscillator_transfer: feedback sign swapped"),

    # model fit
    (FIT, 'return n + f / 8192', 'return n + f / 4096', 1, "ratio: fraction doubled"),
    (FIT, 'table[int(band)] = values[::-1]', 'table[int(band)] = values', 1, "range_table: row order reversed"),
    (FIT, 'column = min(max(int(n), 8), 16) - 8', 'column = min(max(int(n), 8), 16) - 7', 1, "range_setting: off by one"),
    (FIT, 'return 0.2, vdd - 0.2', 'return 0.2, vdd - 0.1', 1, "window: top 0.1 V from the supply"),
    (FIT, 'ring.window_count(freqs(visited)[1], target)', 'ring.window_count(freqs(visited)[0], target)', 1,
     "pick_band: counted at the window's bottom"),
    (FIT, 'if not f_low <= target <= f_high:', 'if not f_low < target <= f_high:', 1, "pick_band: band bottom refused"),
    (FIT, 'return min(inside, key=lambda r: abs(r - (low + high) / 2))',
     'return max(inside, key=lambda r: abs(r - (low + high) / 2))', 1, "vctrl_for: root farther from the middle"),
    (FIT, 'gain = (d127 - d0) / (127 / 128 * period)', 'gain = (d127 - d0) / period', 1,
     "converter_fit: against the whole period"),
    (FIT, '/ (4 * (64 / 127) * (63 / 127))', '/ (2 * (64 / 127) * (63 / 127))', 1, "converter_fit: bow doubled"),
    (FIT, 'inl = (delays - delays[0] - result["dtc_gain"]', 'inl = (delays - delays[1] - result["dtc_gain"]', 1,
     "converter_table: INL from code 1"),
    (FIT, '* _SCALE[found.group(2).lower()] * scale', '* _SCALE[found.group(2).lower()]', 1,
     "filter_values: corner spread not applied"),

    # pump bench figures
    (PUMP, 'current_down = -down / (alone_long - alone_short)', 'current_down = down / (alone_long - alone_short)', 1,
     "currents_from_charges: down current sign swapped"),
    (PUMP, 'net = (q[2] - q[1]) - (q[1] - q[0])', 'net = q[2] - q[1]', 1,
     "currents_from_charges: short pulse not taken off"),
    (PUMP, 'current_up = current_down + net', 'current_up = current_down - net', 1,
     "currents_from_charges: net current sign swapped"),
    (PUMP, 'return 200 * (up - down) / (up + down)', 'return 100 * (up - down) / (up + down)', 1, "mismatch_pct: halved"),
    (PUMP, 'return 200 * (up - down) / (up + down)', 'return 200 * (down - up) / (up + down)', 1,
     "mismatch_pct: sign swapped"),
    (PUMP, 'return (float(up) + float(down)) / 2 / (code + 1)', 'return (float(up) + float(down)) / 2 / (code + 2)', 1,
     "unit_current: off by one"),
    (PUMP, 'return max(abs(share) for share in shares) * reset + abs(arbiter)',
     'return max(share for share in shares) * reset + abs(arbiter)', 1, "static_offset: absolute value dropped in the shares"),
    (PUMP, 'return max(abs(share) for share in shares) * reset + abs(arbiter)',
     'return max(abs(share) for share in shares) * reset + arbiter', 1, "static_offset: arbiter sign kept"),
    (PUMP, 'return max(abs(share) for share in shares) * reset + abs(arbiter)',
     'return abs(shares[0]) * reset + abs(arbiter)', 1, "static_offset: first share, not the largest"),
    (PUMP, 'return (min(high) + max(low)) / 2, (min(high) - max(low)) / 2',
     'return (max(high) + min(low)) / 2, (min(high) - max(low)) / 2', 1, "arbiter_threshold: outer decisions taken"),
    (PUMP, 'return (min(high) + max(low)) / 2, (min(high) - max(low)) / 2',
     'return (min(high) + max(low)) / 2, min(high) - max(low)', 1, "arbiter_threshold: whole gap for half"),
    (PUMP, 'if min(high) < max(low):', 'if False:', 1, "arbiter_threshold: two flips accepted"),
    (PUMP, 'if 0.2 < level < 0.8:', 'if 0.2 < level < 0.5:', 1, "logic_level: undecided high accepted"),
    (PUMP, 'if cycle == 0:', 'if cycle < 0:', 1, "lock_window_errors: first cycle counted"),
    (PUMP, 'kind = "on_time" if offset == 0 else ("early" if offset < 0 else "late")',
     'kind = "on_time" if offset == 0 else ("late" if offset < 0 else "early")', 1,
     "lock_window_errors: early and late swapped"),
    (PUMP, 'wrong[kind] += int(high != (offset == 0))', 'wrong[kind] += int(high and offset != 0)', 1,
     "lock_window_errors: low with FB on time accepted"),
    (PUMP, 'overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)',
     'overlap = max(up_fall, dn_fall) - max(up_rise, dn_rise)', 1, "reset_pulse: later fall taken"),
    (PUMP, 'overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)',
     'overlap = min(up_fall, dn_fall) - min(up_rise, dn_rise)', 1, "reset_pulse: earlier rise taken"),
    (PUMP, 'if not overlap > 0:', 'if overlap < 0:', 1, "reset_pulse: no overlap accepted"),
    (PUMP, 'return 100 * charge / (current * late)', 'return 50 * charge / (current * late)', 1, "late_charge_pct: halved"),
    (PUMP, 'return up_width - down_width', 'return down_width - up_width', 1, "net_pump_time: sign swapped"),

    # duty of the output clock
    (DUTY, 'return duty_cycle(time[late], clock[late], _supply(vdd) / 2, settle=0, least=least)',
     'return duty_cycle(time[late], clock[late], 0.4 * _supply(vdd), settle=0, least=least)', 1,
     "output_duty: threshold at 0.4 vdd"),
    (DUTY, 'return frequency(crossings(time[late], clock[late], _supply(vdd) / 2))',
     'return frequency(crossings(time[late], clock[late], 0.4 * _supply(vdd)))', 1,
     "output_frequency: threshold at 0.4 vdd"),
    (DUTY, 'late = time > float(start)', 'late = time > 0', 2, "output_duty: start ignored"),
    (DUTY, 'if not np.isfinite(vdd) or vdd <= 0:', 'if not np.isfinite(vdd):', 1, "supply: zero accepted"),
    (DUTY, 'return abs(found / target - 1) <= tolerance', 'return found / target - 1 <= tolerance', 1,
     "near_target: absolute value dropped"),

    # ring bands and frequency
    (RING, 'if control_for(target, window, lows[band], highs[band]) is None:', 'if False:', 1,
     "picked_band: band that misses the target accepted"),
    (RING, 'return found if len(found) >= 2 else None', 'return found if len(found) >= 1 else None', 1,
     "stage_frequency: one kind of crossing accepted"),
    (RING, 'if found.max() / found.min() - 1 > spread:', 'if found.max() / found.min() - 1 > 2 * spread:', 1,
     "settled: spread doubled"),
    (RING, 'return float(np.mean(found))', 'return float(np.max(found))', 1, "settled: largest for the mean"),
    (RING, 'return [float(100 * (high / low - 1)) for low, high in zip(lows, highs)]',
     'return [float(100 * (1 - low / high)) for low, high in zip(lows, highs)]', 1, "spans: share of the top"),
    (RING, 'return float(1e6 * (found / reference - 1))', 'return float(1e6 * (reference / found - 1))', 1,
     "change_ppm: inverted"),

    # ring start checks
    (START, 'if not (difference[late].max() > swing and difference[late].min() < -swing):',
     'if not (difference[late].max() > swing or difference[late].min() < -swing):', 1,
     "runs_at: one side of the swing enough"),
    (START, 'if abs(found / expected - 1) > tolerance:', 'if found / expected - 1 > tolerance:', 1,
     "runs_at: slow ring accepted"),
    (START, '"OUTN high": peak["outn"].min() > high * vdd', '"OUTN high": peak["outn"].max() > high * vdd', 1,
     "off_checks: OUTN peak for its least"),
    (START, 'abs(ring_current) < ring_limit', 'ring_current < ring_limit', 1, "off_checks: absolute value dropped"),
    (START, 'return int(worst(counts, "min"))', 'return int(worst(counts, "max"))', 1, "least_stage_cycles: best stage"),
    (START, 'for edge in ("rise", "fall")], "max"))', 'for edge in ("rise", "fall")], "min"))', 1,
     "least_stage_cycles: fewer of the two edges"),

    # divider programme
    (DIVIDER, 'return list(range(math.floor(lowest), math.ceil(highest) + 1))',
     'return list(range(math.floor(lowest), math.ceil(highest)))', 1, "reachable_moduli: top modulus left out"),
    (DIVIDER, 'for start in range(earliest, len(moduli) - len(counted) + 1):',
     'for start in range(earliest, len(moduli) - len(counted)):', 1, "programmed_cycles: last start refused"),
    (DIVIDER, 'for start in range(earliest, len(moduli) - len(counted) + 1):',
     'for start in range(0, len(moduli) - len(counted) + 1):', 1, "programmed_cycles: earliest ignored"),
    (DIVIDER, 'return int(np.count_nonzero(counts != moduli))', 'return int(np.count_nonzero(counts[1:] != moduli[:-1]))',
     1, "count_errors: modulus read a cycle early"),
    (DIVIDER, 'and np.all(values == np.round(values))):', '):', 1, "count_errors: fractional count accepted"),

    # converter INL per code
    (DTC, 'return (delays - delays[0]) / step - np.arange(128)', 'return (delays - delays[0]) / step - np.arange(1, 129)',
     1, "inl_errors: off by one"),
    (DTC, 'return (delays - delays[0]) / step - np.arange(128)', 'return np.arange(128) - (delays - delays[0]) / step',
     1, "inl_errors: sign swapped"),

    # EARLY's decision spans and sample timing
    (EARLY, 'after = falls[(falls > rise) & (falls < end)]', 'after = falls[falls < end]', 1,
     "high_times: fall before the rise taken"),
    (EARLY, 'widths.append(float(after[0] - rise))', 'widths.append(float(after[0] - rise) / 2)', 1, "high_times: halved"),
    (EARLY, 'if after.size == 0:\n            raise ValueError(f"the pulse', 'if after.size < 0:\n            raise ValueError(f"the pulse',
     1, "high_times: pulse without a fall accepted"),
    (EARLY, 'arrive, leave = (rises, falls) if value else (falls, rises)',
     'arrive, leave = (falls, rises) if value else (rises, falls)', 1, "decision_windows: high and low swapped"),
    (EARLY, 'if level == value:', 'if level != value:', 1, "decision_windows: level test reversed"),
    (EARLY, 'later = leave[(leave > start) & (leave < bound)]', 'later = leave[leave > start]', 1,
     "decision_windows: span runs past the next decision"),
    (EARLY, 'ends = list(decisions[1:]) + [float(time[-1])]', 'ends = list(decisions[1:]) + [math.inf]', 1,
     "decision_windows: last span without an end"),
    (EARLY, 'if decisions[0] <= time[0] or decisions[-1] >= time[-1]:', 'if decisions[0] <= time[0]:', 1,
     "decision_windows: decision after the waveform accepted"),
    (EARLY, 'np.minimum(samples - starts, ends - samples)', 'np.maximum(samples - starts, ends - samples)', 1,
     "window_separation: farther end for nearer"),
    (EARLY, 'np.minimum(samples - starts, ends - samples)', 'np.minimum(starts - samples, ends - samples)', 1,
     "window_separation: sign of the start swapped"),
    (EARLY, 'starts, ends = bounds[0::2], bounds[1::2]', 'starts, ends = bounds[1::2], bounds[0::2]', 1,
     "window_separation: start and end swapped"),
    (EARLY, 'leads.append(float(after[0] - (start + delay)))', 'leads.append(float((start + delay) - after[0]))', 1,
     "feedback_leads: FB minus FBCLK"),
    (EARLY, 'leads.append(float(after[0] - (start + delay)))', 'leads.append(float(after[-1] - (start + delay)))', 1,
     "feedback_leads: last FBCLK taken"),
    (EARLY, 'after = clock[(clock > start) & (clock < end)]', 'after = clock[clock > start]', 1,
     "feedback_leads: FBCLK after the next P0 accepted"),
    (EARLY, 'if np.any(delays <= 0):', 'if np.any(delays < -1):', 1, "feedback_leads: FB before P0 accepted"),
    (EARLY, 'before = changes + period - samples', 'before = changes + 2 * period - samples', 1,
     "least_separation: next change two periods on"),
    (EARLY, 'after = samples - changes', 'after = changes - samples', 1, "least_separation: sign swapped"),
    (EARLY, 'if not math.isfinite(period) or period <= 0:', 'if not math.isfinite(period) or period < 0:', 1,
     "least_separation: zero period accepted"),

    # loop charges, moduli and cancellation
    (LOOP, 'running = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))',
     'running = np.concatenate(([0.0], np.cumsum(1.0 * (i[1:] + i[:-1]) * np.diff(t))))', 1, "pump_charges: doubled"),
    (LOOP, 'return np.diff(at_bounds)', 'return at_bounds[1:]', 1, "pump_charges: running total for each cycle"),
    (LOOP, 'bounds = ref + after', 'bounds = ref - after', 1, "pump_charges: windows before the REF edges"),
    (LOOP, 'at = ends[1:] - before', 'at = ends[1:] - before - np.diff(ends)', 1, "cycle_moduli: modulus read a cycle early"),
    (LOOP, 'at = ends[1:] - before', 'at = ends[:-1] + before', 1, "cycle_moduli: modulus read at the cycle's start"),
    (LOOP, 'for bit in bits:', 'for bit in bits[::-1]:', 1, "cycle_moduli: MOD bus reversed"),
    (LOOP, 'if not (np.any(errors > 0) and np.any(errors < 0)):', 'if not (np.any(errors > 0) or np.any(errors < 0)):',
     1, "sign_errors: one-signed errors accepted"),
    (LOOP, 'changes = np.diff(errors)', 'changes = np.diff(errors)[1:]', 1, "cycle_change_rms: first cycle skipped"),
    (LOOP, 'changes = np.delete(changes, step - 1)', 'changes = np.delete(changes, step)', 1,
     "cycle_change_rms: pair after the step left out"),
    (LOOP, 'changes = np.delete(changes, step - 1)', 'changes = changes', 1, "cycle_change_rms: pair across the step kept"),

    # phase record in lock
    (SPECTRUM, 'index = np.flatnonzero(times > start)[:count]', 'index = np.flatnonzero(times > start)[1:count + 1]', 1,
     "locked_record: first edge after start skipped"),
    (SPECTRUM, 'if index.size < count:', 'if index.size < count - 1:', 1, "locked_record: one edge short accepted"),
    (SPECTRUM, 'largest = float(np.max(np.abs(errors[index])))', 'largest = float(np.max(errors[index]))', 1,
     "locked_record: absolute value dropped"),

    # flow timing before routing
    (FLOW, 'if setup < -guard:', 'if setup < guard:', 1, "missed_before_routing: setup guard sign swapped"),
    (FLOW, 'if hold < -guard:', 'if hold < 0:', 1, "missed_before_routing: hold guard dropped"),
    (FLOW, 'missed["setup_slack_ns"] = setup', 'missed["setup_slack_ns"] = hold', 1,
     "missed_before_routing: hold slack for setup"),

    # loop budget: steps and counts
    (BUDGET, 'start = math.sqrt(f_low * f_high / step)', 'start = math.sqrt(f_low * f_high) / step', 1,
     "step_settings: first setting below the middle"),
    (BUDGET, 'code = round(target / FREF * 8192)', 'code = round(target / FREF * 4096)', 1,
     "step_settings: fraction in 4096ths"),
    (BUDGET, 'if f_high / f_low < step * 1.02:', 'if f_high / f_low < step:', 1, "step_settings: margin dropped"),
    (BUDGET, 'first = float(after[np.argmax(np.abs(after[:3]))])', 'first = float(after[np.argmax(after[:3])])', 1,
     "step_response: absolute value dropped"),
    (BUDGET, 'first = float(after[np.argmax(np.abs(after[:3]))])', 'first = float(after[0])', 1,
     "step_response: first cycle only"),
    (BUDGET, 'return float(np.max(np.abs(before))), first, float(np.max(np.abs(errors[-last:])))',
     'return float(np.max(np.abs(before))), first, float(np.max(np.abs(errors[-last + 1:])))', 1,
     "step_response: one cycle short at the end"),
    (BUDGET, 'return float((cycles[end] - cycles[end - window]) / (time[end] - time[end - window]))',
     'return float((cycles[end] - cycles[end - window + 1]) / (time[end] - time[end - window]))', 1,
     "counted_frequency: one cycle short"),
    (BUDGET, 'early = np.flatnonzero(time < before)', 'early = np.flatnonzero(time <= before)', 1,
     "counted_frequency: cycle ending at the step counted"),
    (BUDGET, 'k = peak + int(below[0])', 'k = peak + int(below[-1])', 1, "bandwidth_hz: last grid point below -3 dB"),
    (BUDGET, 'return math.log(abs(loop.gain(math.exp(log_f))))', 'return math.log(abs(loop.gain(math.exp(log_f))) / 2)', 1,
     "crossover_hz: crossover at |G| = 2"),
    (BUDGET, 'target = _positive("ratio", ratio) * FREF', 'target = _positive("ratio", ratio) * FREF / 2', 1,
     "sweep: target halved"),

    # model fit: converter gain word
    (FIT, 'return round(2048 / span)', 'return round(1024 / span)', 1, "gain_word: halved"),
    (FIT, 'return round(2048 / span)', 'return round(2048 * span)', 1, "gain_word: span multiplied"),
    (FIT, 'if not math.isfinite(span) or span <= 0:', 'if not math.isfinite(span):', 1, "gain_word: zero span accepted"),

    # oscillator phase noise
    (NOISE, 'return [lead * period + k * spacing * period + (k / kicks) * period for k in range(kicks)]',
     'return [lead * period + k * spacing * period + (k / (kicks + 1)) * period for k in range(kicks)]', 1,
     "kick_starts: phase step off by one"),
    (NOISE, 'shifts.append(-2 * math.pi * delay / local / charge)', 'shifts.append(2 * math.pi * delay / local / charge)',
     1, "kick_sensitivity: late edge positive"),
    (NOISE, 'shifts.append(-2 * math.pi * delay / local / charge)', 'shifts.append(-math.pi * delay / local / charge)', 1,
     "kick_sensitivity: halved"),
    (NOISE, 'phases.append(((start + width / 2 - last) / local) % 1.0)', 'phases.append(((start - last) / local) % 1.0)',
     1, "kick_sensitivity: phase of the kick's start"),
    (NOISE, 'order = np.argsort(phases)', 'order = np.arange(len(phases))', 1, "kick_sensitivity: left unsorted"),
    (NOISE, 'if clean.size < 3:', 'if clean.size < 2:', 1, "kick_sensitivity: two clean edges accepted"),
    (NOISE, 'times = start + (end - start) * np.arange(count) / count',
     'times = start + (end - start) * np.arange(count) / (count - 1)', 1, "bias_points: last point on the window's end"),
    (NOISE, 'if not time[0] <= start < end <= time[-1]:', 'if not start < end:', 1, "bias_points: window check removed"),
    (NOISE, 'return max(solution[0], 0.0), max(solution[1], 0.0)', 'return max(solution[1], 0.0), max(solution[0], 0.0)',
     1, "white_and_flicker: white and flicker swapped"),
    (NOISE, 'return 10 * np.log10(phase_density / 2)', 'return 10 * np.log10(phase_density)', 1,
     "oscillator_phase_noise: both sidebands"),
    (NOISE, 'phase_density = nodes * (rms_white', 'phase_density = (rms_white', 1, "oscillator_phase_noise: one node only"),
    (NOISE, 'dc_flicker = np.mean(h * np.sqrt(flicker)) ** 2', 'dc_flicker = np.mean(np.abs(h) * np.sqrt(flicker)) ** 2', 1,
     "oscillator_phase_noise: absolute value in the flicker mean"),
    (NOISE, 'return np.exp(np.interp(np.log(grid), np.log(freqs), np.log(density)))', 'return np.interp(grid, freqs, density)',
     1, "on_grid: linear interpolation"),
    (NOISE, 'if level.size != freqs.size or not freqs[0] <= freq <= freqs[-1]:', 'if level.size != freqs.size:', 1,
     "level_at: frequency outside the spectrum accepted"),
    (NOISE, 'if not math.isfinite(number) or number <= 0:', 'if not math.isfinite(number) or number < 0:', 1,
     "positive: zero accepted"),

    # raw reader, settle line, transfers and the band table
    (WAVES, 'names.append(parts[1].lower())', 'names.append(parts[1])', 1, "read_raw: names not lowered"),
    (WAVES, 'if not np.all(np.isfinite(table)):', 'if np.any(np.isnan(table)):', 1, "read_raw: an infinity let through"),
    (WAVES, 'table = np.frombuffer(body, dtype="<f8")', 'table = np.frombuffer(body, dtype=">f8")', 1,
     "read_raw: big-endian values"),
    (RETUNE, 'if not match or match.group(1) != name or found is not None:', 'if not match or match.group(1) != name:', 1,
     "settle_line: printed twice accepted"),
    (RETUNE, 'found = tuple(float(match.group(k)) for k in (2, 3, 4))',
     'found = tuple(float(match.group(k)) for k in (2, 4, 3))', 1, "settle_line: target and settling time swapped"),
    (BUDGET, 'return c0 + c1 * vctrl + c2 * vctrl * vctrl', 'return c0 + c1 * vctrl + c2 * vctrl', 1,
     "band_frequency: square dropped"),
    (BUDGET, 'return loop.ratio * loop.closed(freq) * 2 * math.pi / loop.icp', 'return loop.closed(freq) * 2 * math.pi / loop.icp',
     1, "pump_transfer: division ratio dropped"),
    (BUDGET, 'onto_vctrl = 1 / (1 + s * loop.r1 * loop.c2 + loop.c2 / loop.c1)', 'onto_vctrl = 1 / (1 + s * loop.r1 * loop.c2)',
     1, "resistor_transfer: C1 share dropped"),
    (FIT, 'scale = step ** (band - nearest)', 'scale = step ** (nearest - band)', 1, "all_bands: scaled the wrong way"),
    (FIT, 'nearest = min(fitted, key=lambda b: abs(b - band))', 'nearest = max(fitted, key=lambda b: abs(b - band))', 1,
     "all_bands: farthest fitted band"),
]

FAILED = re.compile(r"^(FAILED|ERROR) (.+?)(?: - .*)?$")
SKIPPED = {".git", "build", "__pycache__", ".pytest_cache"}


def figure_modules():
    """Every module of the figure code, read from the tree as it is now."""
    found = [str(path.relative_to(ROOT)) for folder in ("kerfrac", "model")
             for path in sorted((ROOT / folder).glob("*.py")) if path.name != "__init__.py"]
    return found + [ACCUMULATOR]


def tests_of(module):
    if module in TESTS:
        return TESTS[module]
    return [f"tests/test_{pathlib.Path(module).stem}.py"]


def copy_tree(folder, tests_from_head):
    """Copy the checkout as it stands into folder, with the tests as committed when asked."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT, folder, ignore=lambda _, names: [name for name in names if name in SKIPPED])
    if tests_from_head:
        for name in {test for module in figure_modules() for test in tests_of(module)}:
            shown = subprocess.run(["git", "show", f"HEAD:{name}"], cwd=ROOT, capture_output=True, text=True)
            if shown.returncode == 0:
                (folder / name).write_text(shown.stdout)


def planted_text(text, change):
    """The file's text with the change applied and a first line that marks it, or None when the text is not found."""
    _, old, new, occurrence, kind = change
    start = -1
    for _ in range(occurrence):
        start = text.find(old, start + 1)
        if start < 0:
            return None
    changed = text[:start] + new + text[start + len(old):]

    # Mark the copy, after a shebang if there is one
    mark = f"# Deliberate test bug, planted in a copy: {kind}\n"
    if changed.startswith("#!"):
        first, rest = changed.split("\n", 1)
        return f"{first}\n{mark}{rest}"
    return mark + changed


def failing_tests(folder, tests):
    """Run the given tests in the copy and return the names of those that fail."""
    present = [name for name in tests if (folder / name).exists()]
    if not present:
        return set()
    deselect = [option for name in DESELECTED for option in ("--deselect", name)]
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rfE", "-p", "no:cacheprovider", *deselect]
                            + present, cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(folder)))
    names = set()
    for line in result.stdout.splitlines():
        match = FAILED.match(line)
        if match:
            names.add(match.group(2))
    if result.returncode not in (0, 1):
        names.add(f"pytest exit {result.returncode}")
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, help="folder for the copy, outside the checkout")
    parser.add_argument("--head-tests", action="store_true", help="run the tests as committed instead")
    parser.add_argument("--table", help="write the result table here")
    args = parser.parse_args()

    work = pathlib.Path(args.work).resolve()
    if work == ROOT or ROOT in work.parents:
        raise SystemExit("the work folder must lie outside the checkout")

    # Copy once, then run each file's tests unchanged, so that only new failures count
    tree = work / "tree"
    copy_tree(tree, args.head_tests)
    modules = figure_modules()
    baseline = {}
    for module in modules:
        tests = tuple(tests_of(module))
        if tests not in baseline:
            baseline[tests] = failing_tests(tree, tests)
            print(f"# unchanged copy, {' '.join(tests)}: {len(baseline[tests])} failing tests", flush=True)

    rows = []
    for number, change in enumerate(CHANGES, start=1):
        started = time.monotonic()
        name = change[0]
        path = tree / name
        original = path.read_text() if path.is_file() else ""
        text = planted_text(original, change)
        if text is None:
            rows.append((number, change, "not applied", ""))
            print(f"# {number:3d} NOT APPLIED {name}: {change[4]} (text not found)", flush=True)
            continue
        tests = tuple(tests_of(name))
        try:
            path.write_text(text)
            caught = sorted(failing_tests(tree, tests) - baseline.get(tests, set()))
        finally:
            path.write_text(original)
        first = caught[0].split("::", 1)[-1] if caught else ""
        more = f" and {len(caught) - 1} more" if len(caught) > 1 else ""
        rows.append((number, change, "caught" if caught else "missed", first + more))
        print(f"# {number:3d} {'caught' if caught else 'MISSED'} {name}: {change[4]} "
              f"({time.monotonic() - started:.0f} s)", flush=True)
    shutil.rmtree(tree)

    lines = ["| # | File | Change | Caught by |", "|---|---|---|---|"]
    for number, change, status, names in rows:
        shown = {"caught": names, "missed": "not caught", "not applied": "not applied (text not found)"}[status]
        lines.append(f"| {number} | {change[0]} | {change[4]} | {shown} |")
    applied = [row for row in rows if row[2] != "not applied"]
    caught = sum(1 for row in applied if row[2] == "caught")
    lines.append("")
    lines.append(f"{caught} of {len(applied)} applied changes caught, {len(rows) - len(applied)} not applied.")

    # Name the figure modules that no change covers
    covered = {change[0] for change in CHANGES}
    bare = [module for module in modules if module not in covered]
    if bare:
        lines.append(f"No changes planted in {', '.join(bare)}.")
    table = "\n".join(lines) + "\n"
    if args.table:
        pathlib.Path(args.table).write_text(table)
    print(table)
    return 1 if caught < len(rows) or bare else 0


if __name__ == "__main__":
    sys.exit(main())

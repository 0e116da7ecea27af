# Plants deliberate test bugs, one at a time, in a copy of the figure code and never in this tree.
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

TESTS = ["tests/test_measure.py", "tests/test_waves.py", "tests/test_bench_plumbing.py",
         "tests/test_xspice.py", "benches/accumulator/test_accumulator.py"]
COPIED = ["kerfrac", "tests/cases", "benches/accumulator/run.py", "benches/accumulator/tb_dsm.sv",
          "rtl/dsm.sv", "rtl/scaler.sv", "pytest.ini"] + TESTS

# File, text to replace, replacement, occurrence (1 for the first), kind of change
MEASURE = "kerfrac/measure.py"
WAVES = "kerfrac/waves.py"
BENCH = "kerfrac/bench.py"
XSPICE = "kerfrac/xspice.py"
ACCUMULATOR = "benches/accumulator/run.py"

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
]

FAILED = re.compile(r"^(FAILED|ERROR) (.+?)(?: - .*)?$")


def copy_tree(folder, tests_from_head):
    """Copy what the tests need into folder, with the tests as committed when asked."""
    if folder.exists():
        shutil.rmtree(folder)
    for name in COPIED:
        source = ROOT / name
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        elif name in TESTS and tests_from_head:
            shown = subprocess.run(["git", "show", f"HEAD:{name}"], cwd=ROOT, capture_output=True, text=True)
            if shown.returncode == 0:
                target.write_text(shown.stdout)
        else:
            shutil.copy2(source, target)


def plant(folder, change):
    name, old, new, occurrence, _ = change
    path = folder / name
    text = path.read_text()
    start = -1
    for _ in range(occurrence):
        start = text.find(old, start + 1)
        if start < 0:
            raise SystemExit(f"{name}: {old!r} not found {occurrence} times")
    path.write_text(text[:start] + new + text[start + len(old):])


def failing_tests(folder):
    """Run the copied tests in the copy and return the names of those that fail."""
    present = [name for name in TESTS if (folder / name).exists()]
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rfE", "-p", "no:cacheprovider"] + present,
                            cwd=folder, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(folder)))
    names = set()
    for line in result.stdout.splitlines():
        match = FAILED.match(line)
        if match:
            names.add(match.group(2))
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, help="folder for the copies, outside the checkout")
    parser.add_argument("--head-tests", action="store_true", help="run the tests as committed instead")
    parser.add_argument("--table", help="write the result table here")
    args = parser.parse_args()

    work = pathlib.Path(args.work).resolve()
    if work == ROOT or ROOT in work.parents:
        raise SystemExit("the work folder must lie outside the checkout")

    # Run the unchanged copy first, so that only new failures count
    clean = work / "clean"
    copy_tree(clean, args.head_tests)
    baseline = failing_tests(clean)
    print(f"# unchanged copy: {len(baseline)} failing tests", flush=True)

    rows = []
    for number, change in enumerate(CHANGES, start=1):
        started = time.monotonic()
        folder = work / f"change{number:02d}"
        copy_tree(folder, args.head_tests)
        plant(folder, change)
        caught = sorted(failing_tests(folder) - baseline)
        shutil.rmtree(folder)
        first = caught[0].split("::", 1)[1] if caught else ""
        more = f" and {len(caught) - 1} more" if len(caught) > 1 else ""
        rows.append((number, change, caught, first + more))
        print(f"# {number:2d} {'caught' if caught else 'MISSED'} {change[4]} ({time.monotonic() - started:.0f} s)",
              flush=True)

    lines = ["| # | File | Change | Caught by |", "|---|---|---|---|"]
    for number, change, caught, names in rows:
        lines.append(f"| {number} | {change[0]} | {change[4]} | {names if caught else 'not caught'} |")
    missed = sum(1 for row in rows if not row[2])
    lines.append("")
    lines.append(f"{len(rows) - missed} of {len(rows)} caught.")
    table = "\n".join(lines) + "\n"
    if args.table:
        pathlib.Path(args.table).write_text(table)
    print(table)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Accumulator bench"""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kerfrac.bench import BenchError, progress, report  # noqa: E402

SOURCES = ["rtl/dsm.sv", "rtl/scaler.sv", "benches/accumulator/tb_dsm.sv"]
N_VALUE = 12
F_VALUE = 3277
MODULUS = 8192
RUN_CYCLES = 2048
HOLD_CYCLES = 16
CODE_MAX = 127

CYCLE_LINE = re.compile(r"cycle (\d+) en ([01]) gain (\d+) acc (\d+) mod (\d+) residue (\d+)")
START_LINE = re.compile(r"start acc (\d+) mod (\d+) residue (\d+)")


def simulate(folder):
    """Build and run the testbench, and return its printed lines."""
    image = folder / "tb_dsm.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + SOURCES,
                           cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    return run.stdout.splitlines()


def parse(lines):
    """Read the start state and every cycle from the simulation output."""
    start = None
    cycles = []
    for line in lines:
        line = line.strip()
        match = START_LINE.fullmatch(line)
        if match:
            start = tuple(int(value) for value in match.groups())
            continue
        match = CYCLE_LINE.fullmatch(line)
        if match:
            cycles.append(tuple(int(value) for value in match.groups()))

    if start is None:
        raise BenchError("no start line in the simulation output")
    if "done" not in (line.strip() for line in lines):
        raise BenchError("simulation ended early")
    if len(cycles) != RUN_CYCLES + HOLD_CYCLES:
        raise BenchError(f"{len(cycles)} cycles printed, {RUN_CYCLES + HOLD_CYCLES} expected")
    if [cycle[0] for cycle in cycles] != list(range(len(cycles))):
        raise BenchError("cycle numbers out of order")
    return start, cycles


def check(start, cycles):
    """Count residue, carry, hold and code errors."""
    counts = {"step_errors": 0, "carry_errors": 0, "wraps": 0, "hold_errors": 0, "residue_errors": 0}
    previous = start[0]
    enabled = 0
    for _, en, gain, acc, mod, residue in cycles:
        if en:
            enabled += 1
            wrapped = acc < previous
            counts["wraps"] += wrapped
            if (acc - previous) % MODULUS != F_VALUE:
                counts["step_errors"] += 1
            if mod != N_VALUE + wrapped:
                counts["carry_errors"] += 1
        elif acc != previous or mod != N_VALUE:
            counts["hold_errors"] += 1

        # RESIDUE must follow the residue loaded on the same edge
        if residue != min(CODE_MAX, acc * gain >> 17):
            counts["residue_errors"] += 1
        previous = acc

    if enabled != RUN_CYCLES:
        raise BenchError(f"{enabled} enabled cycles, {RUN_CYCLES} expected")
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder when not under signoff")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        progress(f"simulating {RUN_CYCLES} cycles at F = {F_VALUE}, N = {N_VALUE} in {folder}")
        start, cycles = parse(simulate(folder))
        progress("checking residue steps, carries and codes")
        counts = check(start, cycles)
        for name in ("step_errors", "carry_errors", "wraps", "hold_errors", "residue_errors"):
            report(name, counts[name])
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        progress(f"accumulator bench cpu {usage.ru_utime + usage.ru_stime:.1f} s (compile and simulation)")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

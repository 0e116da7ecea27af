#!/usr/bin/env python3
"""Output buffer duty bench over threshold mismatch"""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "vco"))
import bench as vco_bench  # noqa: E402
from kerfrac.bench import ANALOG, BenchError, Setup, progress, report, run_main  # noqa: E402

SEEDS = range(1, 21)
SIGMA = 0.010
TARGETS = (2.0e9, 4.0e9)
STOP = {2.0e9: 3.0e-9, 4.0e9: 2.0e-9}


def subcircuit(text, name):
    """Text of one .subckt block from a netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", text)
    if not found:
        raise BenchError(f"no subcircuit {name}")
    return found.group(0)


def rename(block, old, new):
    return re.sub(rf"(?im)^(\.subckt\s+){old}\b", rf"\g<1>{new}", block)


def scatter(block, rng):
    """Add a threshold offset to every transistor of a block."""
    lines = []
    for line in block.splitlines():
        if re.match(r"(?i)^N\S*\s", line):
            device, _, comment = line.partition("$")
            line = f"{device.rstrip()} delvtrand={rng.normal(0.0, SIGMA):.5f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def mismatched_cells(setup, seed):
    """Oscillator and buffer with their own copy of every leaf, each device offset."""
    rng = np.random.default_rng(seed)
    leaves = setup.netlist.read_text()
    stage = subcircuit(leaves, "vco_stage")
    tap = subcircuit(leaves, "vco_tap")
    top = subcircuit((ANALOG / "vco.sp").read_text(), "vco")
    text = ""

    # give every instance its own leaf copy
    for index in range(1, 5):
        text += scatter(rename(stage, "vco_stage", f"vco_stage_{index}"), rng)
        top = re.sub(rf"(?im)^(Xstage{index}\s.*\s)vco_stage\s*$", rf"\g<1>vco_stage_{index}", top)
    for name in ("outp", "outn", "divck", "phck", "phckb", "dummy"):
        text += scatter(rename(tap, "vco_tap", f"vco_tap_{name}"), rng)
        top = re.sub(rf"(?im)^(Xtap_{name}\s.*\s)vco_tap\s*$", rf"\g<1>vco_tap_{name}", top)
    text += scatter(rename(top, "vco", "vco_mismatch"), rng)
    buffer = subcircuit(leaves, "d2s")
    text += scatter(rename(buffer, "d2s", "d2s_mismatch"), rng)

    # check that every transistor got its offset
    devices = [len(re.findall(r"(?im)^N\S*\s", block)) for block in (stage, tap, top, buffer)]
    if text.count("delvtrand") != 4 * devices[0] + 6 * devices[1] + devices[2] + devices[3]:
        raise BenchError("mismatch did not reach every transistor")
    return text


def duty_cycle(time, wave, level, settle=2):
    """Mean high time over period of the complete cycles after start-up."""
    rises = vco_bench.rising_edges(time, wave, level)
    falls = vco_bench.rising_edges(time, -wave, -level)
    rises = rises[rises > 0.1e-9][settle:]
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise BenchError("output edges out of order")
        duties.append((inside[0] - start) / (end - start))
    if len(duties) < 2:
        raise BenchError(f"only {len(duties)} output cycles")
    return 100 * float(np.mean(duties))


def operating_point(setup, target):
    """Band and control voltage near a target frequency, nominal devices."""
    middle = setup.vdd / 2
    low, high = 0, 15
    # find the lowest band that reaches the target at mid control
    while low < high:
        band = (low + high) // 2
        if vco_bench.measure(setup, band, middle) >= target:
            high = band
        else:
            low = band + 1
    band = low
    # refine the control voltage by two secant steps
    points = [(middle, vco_bench.measure(setup, band, middle))]
    vctrl = middle - 0.05
    for _ in range(2):
        points.append((vctrl, vco_bench.measure(setup, band, vctrl)))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        vctrl = float(np.clip(v1 + (target - f1) * (v1 - v0) / (f1 - f0), 0.2, setup.vdd - 0.2))
    return band, vctrl


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    setup = Setup(vco_bench.LEAVES, corner=args.corner, folder=args.dir)
    progress(f"threshold sigma {SIGMA * 1e3:.0f} mV, seeds {SEEDS.start} to {SEEDS.stop - 1}")

    duties = []
    for target in TARGETS:
        band, vctrl = operating_point(setup, target)
        progress(f"{target / 1e9:.1f} GHz: band {band} at {vctrl:.3f} V")
        for seed in SEEDS:
            cells = setup.folder / f"mismatch_{seed}.spice"
            cells.write_text(mismatched_cells(setup, seed))
            name = f"duty{target / 1e9:.0f}_{seed}"
            deck = vco_bench.deck(setup, band, vctrl, STOP[target], name)
            deck = deck.replace(" vco\n", " vco_mismatch\n", 1).replace(" d2s\n", " d2s_mismatch\n", 1)
            deck = deck.replace(".options", f".include {cells}\n.options", 1)
            if "vco_mismatch" not in deck or "d2s_mismatch" not in deck:
                raise BenchError("mismatched cells not placed")
            setup.run(name, deck)
            data = np.loadtxt(setup.folder / f"{name}.txt", skiprows=1)
            if data.ndim != 2 or data[-1, 0] < 0.99 * STOP[target]:
                raise BenchError(f"{name}: truncated waveform")
            duty = duty_cycle(data[:, 0], data[:, 4], setup.vdd / 2)
            duties.append(duty)
            progress(f"{target / 1e9:.1f} GHz seed {seed:2d}: duty {duty:.2f}%")

    report("duty_min_pct", min(duties))
    report("duty_max_pct", max(duties))


if __name__ == "__main__":
    run_main(main)

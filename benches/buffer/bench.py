#!/usr/bin/env python3
"""Output buffer duty bench over threshold mismatch"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "vco"))
import bench as vco_bench  # noqa: E402
from kerfrac import measure  # noqa: E402
from kerfrac.bench import ANALOG, BenchError, Setup, progress, report, run_main  # noqa: E402
from kerfrac.duty import duty_cycle  # noqa: E402

LEAVES = ["vco_stage", "vco_tap", "d2s"]
DECK = HERE / "duty.sp"
SEEDS = range(1, 21)
SIGMA = 0.010
TARGETS = (2.0e9, 4.0e9)
STEP = 2e-12

# A seed runs SETTLE periods from the running state, then MEASURE whole output cycles
SETTLE = 1.5
MEASURE = 2
# The offsets move the ring by a few percent at a fixed VCTRL, which the loop would take up
FREQUENCY_TOLERANCE = 0.10
BAND_RATIO = 1.15


def subcircuit(text, name):
    """Text of one .subckt block from a netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", text)
    if not found:
        raise BenchError(f"no subcircuit {name}")
    return found.group(0)


def rename(block, old, new):
    return re.sub(rf"(?im)^(\.subckt\s+){old}\b", rf"\g<1>{new}", block)


def scatter(block, rng, sigma):
    """Add a threshold offset to every transistor of a block."""
    lines = []
    for line in block.splitlines():
        if re.match(r"(?i)^N\S*\s", line):
            device = line.partition("$")[0].rstrip()
            line = f"{device} delvtrand={rng.normal(0.0, sigma):.5f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def mismatched_cells(setup, seed, sigma=SIGMA):
    """Oscillator and buffer with their own copy of every leaf, each transistor offset."""
    rng = np.random.default_rng(seed)
    leaves = setup.netlist.read_text()
    stage = subcircuit(leaves, "vco_stage")
    tap = subcircuit(leaves, "vco_tap")
    top = subcircuit((ANALOG / "vco.sp").read_text(), "vco")
    text = ""

    # give every instance its own leaf copy
    for index in range(1, 5):
        text += scatter(rename(stage, "vco_stage", f"vco_stage_{index}"), rng, sigma)
        top, count = re.subn(rf"(?im)^(Xstage{index}\s.*\s)vco_stage\s*$", rf"\g<1>vco_stage_{index}", top)
        if count != 1:
            raise BenchError(f"stage {index} not found in vco")
    taps = re.findall(r"(?im)^Xtap_(\w+)\s", top)
    for name in taps:
        text += scatter(rename(tap, "vco_tap", f"vco_tap_{name}"), rng, sigma)
        top = re.sub(rf"(?im)^(Xtap_{name}\s.*\s)vco_tap\s*$", rf"\g<1>vco_tap_{name}", top)
    text += scatter(rename(top, "vco", "vco_mismatch"), rng, sigma)
    buffer = subcircuit(leaves, "d2s")
    text += scatter(rename(buffer, "d2s", "d2s_mismatch"), rng, sigma)

    # check that every transistor got its offset
    devices = [len(re.findall(r"(?im)^N\S*\s", block)) for block in (stage, tap, top, buffer)]
    if text.count("delvtrand") != 4 * devices[0] + len(taps) * devices[1] + devices[2] + devices[3]:
        raise BenchError("mismatch did not reach every transistor")
    return text


class Runs:
    """Runs of one corner, with their CPU time."""

    def __init__(self, setup):
        self.setup = setup
        self.cpu = 0.0

    def run(self, cells, band, vctrl, stop, name):
        setup = self.setup
        bits = " ".join(f"bit{k}={(band >> k) & 1}" for k in range(4))
        levels = " ".join(f"{node}={level}" for node, level in zip(vco_bench.RING_NODES, vco_bench.RUNNING["ring"]))
        output = f"{name}.txt"
        deck = f"""* output buffer, band {band} at {vctrl:.4f} V, {name}
{setup.preamble()}
.include {cells}
.param {bits} vctrl={vctrl:.5f}
.param {levels}
.include {DECK}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1e-12 {stop:.6e} 0 {STEP:.4e} uic
wrdata {output} {" ".join(vco_bench.SAVED)}
.endc
.end
"""
        try:
            setup.run(name, deck, outputs=[output])
        except BenchError as error:
            self.cpu += setup.cpu.get(name, 0.0)
            if "timestep too small" not in str(error).lower():
                raise
            progress(f"{name}: step collapsed at {STEP * 1e12:.0f} ps, again at {vco_bench.RETRY_STEP * 1e12:.0f} ps")
            deck = deck.replace(f"0 {STEP:.4e} uic", f"0 {vco_bench.RETRY_STEP:.4e} uic")
            setup.run(name, deck, outputs=[output])
        self.cpu += setup.cpu[name]
        data = np.loadtxt(setup.folder / output, skiprows=1, ndmin=2)
        if data.shape[1] != len(vco_bench.SAVED) + 1 or data[-1, 0] < 0.999 * stop:
            raise BenchError(f"{name}: truncated waveform")
        return data

    def frequency(self, cells, band, vctrl, guess, name):
        """Settled ring frequency, from a run sized by a guess that is best a little low."""
        for _ in range(3):
            period = 1 / guess
            stop = (vco_bench.FIRST_SETTLE + vco_bench.MEASURE) * period
            data = self.run(cells, band, vctrl, stop, name)
            found = vco_bench.stage_frequency(data, (stop - vco_bench.MEASURE * period, stop))
            if found is not None:
                return vco_bench.settled(found, name)
            guess /= 2
        raise BenchError(f"{name}: less than a period at every length tried")


def operating_point(runs, cells, target):
    """Band whose frequency at mid control is nearest the target, and VCTRL for the target in it."""
    vdd = runs.setup.vdd
    middle = round(vdd / 2, 4)
    found = {}
    band = 8
    while band not in found:
        guess = target * BAND_RATIO ** (band - 8) / 2
        found[band] = runs.frequency(cells, band, middle, guess, f"search{target / 1e9:.0f}_{band}")
        progress(f"{target / 1e9:.1f} GHz: band {band} runs at {found[band] / 1e9:.3f} GHz at {middle} V")
        step = round(math.log(target / found[band]) / math.log(BAND_RATIO))
        band = min(15, max(0, band + step))
    band = min(found, key=lambda b: abs(math.log(target / found[b])))

    # move VCTRL by ln f, linear over 0.1 V about the middle
    other = middle + (0.1 if target > found[band] else -0.1)
    f_other = runs.frequency(cells, band, other, found[band] * 0.7, f"slope{target / 1e9:.0f}_{band}")
    slope = math.log(f_other / found[band]) / (other - middle)
    vctrl = middle + math.log(target / found[band]) / slope
    if not 0.2 <= vctrl <= vdd - 0.2:
        raise BenchError(f"{target / 1e9:.1f} GHz needs {vctrl:.3f} V in band {band}, outside the window")
    return band, vctrl


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    setup = Setup(LEAVES, corner=args.corner, folder=args.dir)
    runs = Runs(setup)
    progress(f"threshold sigma {SIGMA * 1e3:.0f} mV on every transistor of the ring, its taps and d2s, "
             f"seeds {SEEDS.start} to {SEEDS.stop - 1}")

    # nominal cells for the operating points
    nominal = setup.folder / "nominal.spice"
    nominal.write_text(mismatched_cells(setup, 0, sigma=0.0))

    duties = {}
    for target in TARGETS:
        band, vctrl = operating_point(runs, nominal, target)
        progress(f"{target / 1e9:.1f} GHz: band {band} at {vctrl:.4f} V")
        # size the run for a seed as slow as the frequency check allows
        period = 1 / target
        slowest = period / (1 - FREQUENCY_TOLERANCE)
        stop = SETTLE * period + (MEASURE + 1.2) * slowest

        # one run a seed, each from the running state
        for seed in SEEDS:
            cells = setup.folder / f"mismatch_{seed}.spice"
            cells.write_text(mismatched_cells(setup, seed))
            name = f"duty{target / 1e9:.0f}_{seed}"
            data = runs.run(cells, band, vctrl, stop, name)
            time, clock = data[:, 0], data[:, vco_bench.COLUMN["clkout"]]
            late = time > SETTLE * period
            rises = measure.crossings(time[late], clock[late], setup.vdd / 2)
            frequency = measure.frequency(rises)
            if abs(frequency / target - 1) > FREQUENCY_TOLERANCE:
                raise BenchError(f"{name}: CLKOUT at {frequency / 1e9:.3f} GHz, target {target / 1e9:.1f} GHz")
            duty = duty_cycle(time[late], clock[late], setup.vdd / 2, settle=0, least=MEASURE)
            duties[name] = duty
            progress(f"{target / 1e9:.1f} GHz seed {seed:2d}: duty {duty:.2f}%, CLKOUT {frequency / 1e9:.3f} GHz, "
                     f"cpu {setup.cpu[name]:.1f} s")

    report("duty_min_pct", measure.worst(duties, "min"))
    report("duty_max_pct", measure.worst(duties, "max"))
    report("cpu_s", runs.cpu)


if __name__ == "__main__":
    run_main(main)

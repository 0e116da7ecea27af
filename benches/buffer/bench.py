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
from kerfrac import duty, measure, ring  # noqa: E402
from kerfrac.bench import ANALOG, BenchError, Setup, progress, report, run_main  # noqa: E402

LEAVES = ["vco_stage", "vco_tap", "d2s"]
DECK = HERE / "duty.sp"
SEEDS = range(1, 21)
SIGMA = 0.010
TARGETS = (2.0e9, 4.0e9)
STEP = 2e-12

# At ff the 2 ps step collapses on the ring's edges, so the step is a share of the period of
# the first search run (band 8 at mid control), which runs at the oscillator bench's first
# step: 1.24 ps at ff, about 1.8 ps at tt and 2 ps at ss
STEPS_PER_FIRST_PERIOD = 280

# A seed runs SETTLE periods from the running state, then MEASURE whole output cycles. At ff
# the first cycle after SETTLE was within 0.02 points of the mean of every later one.
SETTLE = 1.5
MEASURE = 1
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
        self.step = vco_bench.FIRST_STEP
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
tran 1e-12 {stop:.6e} 0 {self.step:.4e} uic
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
            progress(f"{name}: step collapsed at {self.step * 1e12:.3f} ps, again at {vco_bench.RETRY_STEP * 1e12:.0f} ps")
            deck = deck.replace(f"0 {self.step:.4e} uic", f"0 {vco_bench.RETRY_STEP:.4e} uic")
            setup.run(name, deck, outputs=[output])
        self.cpu += setup.cpu[name]
        data = np.loadtxt(setup.folder / output, skiprows=1, ndmin=2)
        if data.shape[1] != len(vco_bench.SAVED) + 1 or data[-1, 0] < 0.999 * stop:
            raise BenchError(f"{name}: truncated waveform")
        return data

    def frequency(self, cells, band, vctrl, guess, name):
        """Settled ring frequency, from a run sized by a guess that is best a little low.

        A run that shows too few crossings halves the guess and runs again.
        """
        for _ in range(3):
            period = 1 / guess
            stop = (vco_bench.FIRST_SETTLE + vco_bench.MEASURE) * period
            data = self.run(cells, band, vctrl, stop, name)
            found = vco_bench.stage_frequency(data, (stop - vco_bench.MEASURE * period, stop))
            if found is not None:
                return vco_bench.settled(found, name)
            guess /= 2
        raise BenchError(f"{name}: less than a period at every length tried")


def operating_point(runs, cells, target, found):
    """Band that the logic's band search picks for the target, and VCTRL for the target in it.

    The search counts each band it visits with VCTRL at mid control. found holds each
    band's frequency there and is shared by the targets, so no band is run twice at mid
    control. A band's guess comes from the nearest band already run, by the band ratio
    and 15% low, or from the target halved.
    """
    vdd = runs.setup.vdd
    middle = round(vdd / 2, 4)

    def middle_frequency(band):
        if band not in found:
            known = min(found, key=lambda b: abs(b - band), default=None)
            guess = target / 2 if known is None else found[known] * BAND_RATIO ** (band - known) / 1.15
            found[band] = runs.frequency(cells, band, middle, guess, f"search_{band}")
            progress(f"band {band} runs at {found[band] / 1e9:.3f} GHz at {middle} V")
            if len(found) == 1:
                runs.step = min(STEP, 1 / (STEPS_PER_FIRST_PERIOD * found[band]))
                progress(f"largest step {runs.step * 1e12:.3f} ps from here on")
        return found[band]

    try:
        band = ring.band_search(lambda visited: ring.window_count(middle_frequency(visited), target))
    except ValueError as error:
        raise BenchError(f"band search for {target / 1e9:.1f} GHz: {error}") from None

    # move VCTRL by ln f, linear over 0.1 V about the middle
    rising = target > found[band]
    other = middle + (0.1 if rising else -0.1)
    f_other = runs.frequency(cells, band, other, found[band] * (1.0 if rising else 0.75),
                             f"slope{target / 1e9:.0f}_{band}")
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
    found = {}
    for target in TARGETS:
        band, vctrl = operating_point(runs, nominal, target, found)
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
            try:
                frequency = duty.output_frequency(time, clock, setup.vdd, SETTLE * period)
                if not duty.near_target(frequency, target, FREQUENCY_TOLERANCE):
                    raise BenchError(f"{name}: CLKOUT at {frequency / 1e9:.3f} GHz, target {target / 1e9:.1f} GHz")
                value = duty.output_duty(time, clock, setup.vdd, SETTLE * period, least=MEASURE)
            except ValueError as error:
                raise BenchError(f"{name}: {error}") from None
            duties[name] = value
            progress(f"{target / 1e9:.1f} GHz seed {seed:2d}: duty {value:.2f}%, CLKOUT {frequency / 1e9:.3f} GHz, "
                     f"cpu {setup.cpu[name]:.1f} s")

    report("duty_min_pct", measure.worst(duties, "min"))
    report("duty_max_pct", measure.worst(duties, "max"))
    report("cpu_s", runs.cpu)


if __name__ == "__main__":
    run_main(main)

#!/usr/bin/env python3
"""Oscillator start-up and stop bench"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench  # noqa: E402
from kerfrac.bench import BenchError, Setup, progress, report, run_main  # noqa: E402

STOP = 3.0e-9

# Every stage starts with equal outputs (11, 00, 11, 00), the state that an even
# common-mode loop can hold, and EN is high from the start.
EQUAL_OUTPUTS = ("{vdd}", """* equal outputs in every stage
.ic v(xvco.di_run)={vdd} v(xvco.di_stop)=0 v(en)={vdd} v(en_mid)=0
+ v(xvco.ring1p)={vdd} v(xvco.ring1n)={vdd} v(xvco.ring2p)=0 v(xvco.ring2n)=0
+ v(xvco.ring3p)={vdd} v(xvco.ring3n)={vdd} v(xvco.ring4p)=0 v(xvco.ring4n)=0
""")

# EN stays low from a running-like state, so the ring must settle into its stop pattern.
HELD_STOPPED = ("0", """* stop from a running state
.ic v(xvco.di_run)={vdd} v(xvco.di_stop)=0 v(en)=0 v(en_mid)={vdd}
+ v(xvco.ring1p)={vdd} v(xvco.ring1n)=0 v(xvco.ring2p)={vdd} v(xvco.ring2n)=0
+ v(xvco.ring3p)=0 v(xvco.ring3n)={vdd} v(xvco.ring4p)=0 v(xvco.ring4n)={vdd}
""")


def started(setup, data):
    """True when the last 1.5 ns show a differential swing and DIVCK edges."""
    time = data[:, 0]
    late = time > time[-1] - 1.5e-9
    difference = data[late, 7] - data[late, 8]
    swing = difference.max() > 0.6 * setup.vdd and difference.min() < -0.6 * setup.vdd
    edges = bench.rising_edges(time[late], data[late, 1], setup.vdd / 2)
    return swing and len(edges) >= 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    setup = Setup(bench.LEAVES, corner=args.corner, folder=args.dir)

    # start from equal outputs in the lowest and highest band
    failures = 0
    for band in (0, 15):
        for vctrl in (setup.vdd / 2, 0.75 * setup.vdd, setup.vdd):
            name = f"start{band}_{vctrl:.3f}"
            data = bench.simulate(setup, band, vctrl, stop=STOP, name=name, start=EQUAL_OUTPUTS)
            ok = started(setup, data)
            failures += not ok
            progress(f"band {band:2d} at {vctrl:.3f} V from equal outputs: {'runs' if ok else 'stuck'}")

    # hold EN low and check the stop pattern and the supply current
    data = bench.simulate(setup, 15, setup.vdd, stop=3.0e-9, name="stopped", start=HELD_STOPPED)
    late = data[:, 0] > 2.5e-9
    moving = np.ptp(data[late, 1]) > 0.05 * setup.vdd or np.ptp(data[late, 7]) > 0.05 * setup.vdd
    current = -data[late, 5].mean()
    progress(f"stopped: DIVCK {data[-1, 1]:.3f} V, ring1p {data[-1, 7]:.3f} V, supply {current * 1e6:.2f} uA")

    report("startup_failures", failures)
    report("stop_moving", int(moving))
    report("stop_current_ua", current * 1e6)


if __name__ == "__main__":
    run_main(main)

#!/usr/bin/env python3
"""Fractional spur bench"""

import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from kerfrac import measure, phase_spectrum  # noqa: E402
from kerfrac.bench import Setup, cpu_seconds, load_bench, progress, report, run_main  # noqa: E402
from model import budget, fit  # noqa: E402

# Import the model bench and the block benches now, so a missing package fails before any run
runner = load_bench("model")
fit.load_blocks()

SPUR_N, SPUR_F = 12, 2592

# Lock first, then record 4096 reference cycles, 16 periods of the 256-cycle fraction
SETTLE = 1.0e-6
RECORD = phase_spectrum.LEAST_SAMPLES


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    setup = Setup(fit.LEAVES, corner=args.corner, folder=args.dir)
    progress(f"spur bench at {setup.corner} in {setup.folder}")
    runner.check_tools(setup.folder)

    # Fit the band, the pump and every converter code at this corner
    ratio = fit.ratio(SPUR_N, SPUR_F)
    target = ratio * budget.FREF
    result = fit.fit(setup, ratio, low_hz=target, high_hz=target, codes=range(128))
    fit.write(setup.folder, result)
    inl = measure.worst(result["inl"], "abs")
    progress(f"converter INL {inl:+.3f} LSB at code {result['inl'].index(inl)}, span {result['params']['dtc_gain']:.4f}")

    # Run the trimmed model from lock; GAIN is the word the LMS trims to for the fitted span
    gain_word = fit.gain_word(result["params"]["dtc_gain"])
    arguments = runner.plusargs_for(result, gain_word, result["band"], result["params"]["dtc_range"], result["vctrl"])
    stop = SETTLE + (RECORD + 2) * budget.TREF
    rows = runner.run_model(setup.folder, "spur", SPUR_N, SPUR_F, arguments, stop)
    record = rows[phase_spectrum.locked_record(rows[:, 0], rows[:, 2], SETTLE, RECORD, runner.LOCKED)]

    # Spectrum of the output phase at the reference edges
    phase = phase_spectrum.output_phase(record[:, 0], record[:, 4], ratio, budget.FREF)
    freq, level = phase_spectrum.worst_spur(phase, budget.FREF)
    progress(f"worst line {level:.2f} dBc at {freq / 1e6:.3f} MHz, GAIN {gain_word}, "
             f"rms phase error {measure.rms_about_mean(record[:, 2]) * 1e12:.3f} ps")
    progress("frac_spur_dbc from the real-number model run with the converter's 128 measured delays "
             "and the band, pump and filter fitted at this corner (schematic runs)")
    report("frac_spur_dbc", level)
    total = cpu_seconds()
    progress(f"spur bench cpu {total:.0f} s at {setup.corner}, of which the all-code converter run "
             f"{result['converter_cpu']:.0f} s and the rest {total - result['converter_cpu']:.0f} s; ngspice runs: "
             + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in sorted(setup.cpu.items())))
    report("cpu_s", total)


if __name__ == "__main__":
    run_main(main)

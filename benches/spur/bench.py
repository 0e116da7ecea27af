#!/usr/bin/env python3
"""Fractional spur bench"""

import argparse
import copy
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from kerfrac import measure, phase_spectrum, trim, waves  # noqa: E402
from kerfrac.bench import BenchError, Setup, cpu_seconds, load_bench, progress, report, run_main  # noqa: E402
from model import budget, fit  # noqa: E402

# Import the model bench and the block benches now, so a missing package fails before any run
runner = load_bench("model")
fit.load_blocks()
pump_bench = fit.block("pfdcp")

SPUR_N, SPUR_F = 12, 2592

# Channels either side of an integer and of a half, where the converter's INL pattern falls
# inside the loop bandwidth; all lie within 3% of 12 + 2592/8192, where the INL is measured
NEAR = ((11, 8184), (12, 8), (12, 4088), (12, 4104))

# Lock, then let the LMS trim, then record 4096 reference cycles
SETTLE = 1.0e-6
TRIM = 3.0e-6
RECORD = phase_spectrum.LEAST_SAMPLES

# The near channels' INL pattern lies inside the loop's bandwidth, so their records are taken as
# in lock within a looser limit; the spur, not the phase error, is their figure
NEAR_LOCKED = 60e-12


def pump_order(setup):
    """The setup with a leaf netlist of the pump bench's cells only, in its order.

    The seeded netlists draw one offset for every transistor in netlist order, so the
    converter's cells, which this bench loads and the pump bench does not, would shift
    the pump's draws. Without them each seed draws what it draws in the pump bench.
    """
    text = setup.netlist.read_text()
    kept = []
    cell = None
    for line in text.splitlines():
        opened = re.match(r"(?i)\s*\.subckt\s+(\w+)", line)
        if opened:
            cell = opened.group(1).lower()
        if cell is None or cell in pump_bench.LEAVES:
            kept.append(line)
        if re.match(r"(?i)\s*\.ends", line):
            cell = None
    path = setup.folder / "cells_pump_order.spice"
    path.write_text("\n".join(kept) + "\n")
    ordered = copy.copy(setup)
    ordered.netlist = path
    return ordered


def seeded_offset(setup, result):
    """Pump mismatch and arbiter offset of every seed of the pump bench's mismatch run, and the worst."""
    params = result["params"]
    icp = result["icp"]
    current = params["icp_unit"] * (icp + 1)
    levels = [0.2, result["vctrl"], setup.vdd - 0.2]
    ordered = pump_order(setup)
    progress(f"mismatch at ICP {icp}, VCTRL {', '.join(f'{v:.3f}' for v in levels)} V: delvtrand on every "
             f"transistor of {', '.join(pump_bench.SEEDED_CELLS)}, sigma {pump_bench.SIGMA * 1e3:.0f} mV, "
             f"seeds {pump_bench.SEEDS.start} to {pump_bench.SEEDS.stop - 1}")
    seeds = []
    for seed in pump_bench.SEEDS:
        shares = pump_bench.seeded_mismatch(ordered, seed, icp, levels, current)
        arbiter, resolution = pump_bench.arbiter_offset(ordered, setup.folder / f"cells_seed{seed}.spice",
                                                        f"arbiter_seed{seed}")
        seeds.append((shares, arbiter))
        progress(f"seed {seed:2d}: mismatch {', '.join(f'{100 * x:+.2f}' for x in shares)} %, "
                 f"arbiter {arbiter * 1e12:+.3f} ps (+-{resolution * 1e12:.3f})")
    try:
        worst = trim.worst_seed(seeds, params["t_reset"])
        mismatch, threshold = trim.model_offsets(worst["share"], worst["arbiter"])
    except ValueError as error:
        raise BenchError(f"seeded offset: {error}") from None
    worst["seed"] = pump_bench.SEEDS[worst["index"]]
    progress(f"worst seed {worst['seed']}: static offset {worst['offset'] * 1e12:.3f} ps from mismatch "
             f"{100 * worst['share']:+.2f}% over a {params['t_reset'] * 1e12:.1f} ps reset pulse and arbiter "
             f"{worst['arbiter'] * 1e12:+.3f} ps; the model takes mismatch {100 * mismatch:+.2f}% and an arbiter "
             f"threshold of {threshold * 1e12:+.3f} ps, whose offsets add")
    return worst, mismatch, threshold


def channel_case(result, n, f):
    """Band, VCTRL, RANGE and converter of one channel, the specified one from the all-code run."""
    if (n, f) == (SPUR_N, SPUR_F):
        params = result["params"]
        return {"band": result["band"], "vctrl": result["vctrl"], "dtc_range": params["dtc_range"],
                "dtc_latency": params["dtc_latency"], "dtc_gain": params["dtc_gain"]}
    return result["channels"][fit.ratio(n, f)]


def spur_run(setup, result, offsets, n, f, lms, locked=runner.LOCKED, trims=True):
    """One model run at N.F with the worst seed's offsets; the spur and GAIN over the record.

    With the LMS running, GAIN must move where the channel trims, and near an integer, where
    the activity gate holds it, it may not.
    """
    name = f"spur_{n}_{f}" + ("_lms" if lms else "_2048")
    folder = setup.folder / name
    folder.mkdir(exist_ok=True)
    case = channel_case(result, n, f)
    mismatch, threshold = offsets
    params = dict(result["params"])
    params.update({key: case[key] for key in ("dtc_latency", "dtc_gain", "dtc_range")})
    params.update({"mismatch": mismatch, "bbpd_offset": threshold})
    fit.write(folder, dict(result, params=params))

    # GAIN starts at 2048 and the LMS, when run, starts at lock
    start = SETTLE + (TRIM if lms else 0.0)
    stop = start + (RECORD + 2) * budget.TREF
    arguments = runner.plusargs_for(result, trim.GAIN_RESET, case["band"], case["dtc_range"], case["vctrl"])
    arguments["gain_log"] = "gain.log"
    if lms:
        arguments["lms_at"] = f"{SETTLE:.6e}"
    log = folder / "gain.log"
    log.unlink(missing_ok=True)
    rows = runner.run_model(folder, name, n, f, arguments, stop, defines=["TB_LMS"])
    gains = read_gain_log(log, stop)
    try:
        record = rows[phase_spectrum.locked_record(rows[:, 0], rows[:, 2], start, RECORD, locked)]
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None

    # Spectrum of the output phase at the reference edges, down to the fraction's pattern
    ratio = fit.ratio(n, f)
    try:
        phase = phase_spectrum.output_phase(record[:, 0], record[:, 4], ratio, budget.FREF)
        low = phase_spectrum.lowest_line(f, budget.FREF, RECORD)
        freq, level = phase_spectrum.worst_spur(phase, budget.FREF, low)
        span = trim.gain_record(gains[:, 0], gains[:, 1], record[0, 0])
        whole = trim.gain_record(gains[:, 0], gains[:, 1], 0.0)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    if lms and trims and whole["changes"] == 0:
        raise BenchError(f"{name}: the LMS never moved GAIN")
    if not lms and (span["least"], span["largest"]) != (trim.GAIN_RESET, trim.GAIN_RESET):
        raise BenchError(f"{name}: GAIN moved with the LMS off")
    progress(f"N.F {n} + {f}/8192, band {case['band']}, RANGE {case['dtc_range']}, "
             f"{'LMS from 2048' if lms else 'GAIN held at 2048'}: worst line {level:.2f} dBc at {freq / 1e6:.3f} MHz "
             f"(lines read from {low / 1e6:.3f} MHz); GAIN over the record {span['first']} to {span['last']}, "
             f"{span['least']} to {span['largest']}, {span['changes']} steps; rms phase error "
             f"{measure.rms_about_mean(record[:, 2]) * 1e12:.3f} ps")
    return {"freq": freq, "level": level, "gain": span, "fitted_word": fit.gain_word(case["dtc_gain"])}


def read_gain_log(path, stop):
    try:
        return waves.read_log(path, 2, RECORD, stop, 2 * budget.TREF)
    except ValueError as error:
        raise BenchError(str(error)) from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    setup = Setup(fit.LEAVES, corner=args.corner, folder=args.dir)
    progress(f"spur bench at {setup.corner} in {setup.folder}")
    runner.check_tools(setup.folder)

    # Fit the bands, the pump, the detector and every converter code at this corner, and each channel's converter
    ratio = fit.ratio(SPUR_N, SPUR_F)
    channels = [fit.ratio(n, f) for n, f in NEAR]
    targets = [value * budget.FREF for value in channels + [ratio]]
    result = fit.fit(setup, ratio, low_hz=min(targets), high_hz=max(targets), codes=range(128), channels=channels)
    fit.write(setup.folder, result)
    params = result["params"]
    inl = measure.worst(result["inl"], "abs")
    progress(f"converter INL {inl:+.3f} LSB at code {result['inl'].index(inl)}, span {params['dtc_gain']:.4f}")

    # Worst seed of the pump bench's mismatch run, measured here at this bench's ICP
    worst, mismatch, threshold = seeded_offset(setup, result)
    offsets = (mismatch, threshold)
    period = 1 / (ratio * budget.FREF)
    zone = trim.dead_zone(worst["offset"], period)
    progress(f"LMS dead zone for that offset: +-{100 * zone:.2f}% (+-{zone * trim.GAIN_RESET:.0f} words); "
             f"span error {100 * (params['dtc_gain'] - 1):+.2f}%")

    # The specified channel with GAIN held at 2048, then trimmed by the LMS
    held = spur_run(setup, result, offsets, SPUR_N, SPUR_F, lms=False)
    trimmed = spur_run(setup, result, offsets, SPUR_N, SPUR_F, lms=True)
    gain = trimmed["gain"]
    progress(f"frac_spur at N = {SPUR_N} + {SPUR_F}/8192: {held['level']:.2f} dBc at GAIN 2048, "
             f"{trimmed['level']:.2f} dBc after the LMS trim to GAIN {gain['last']} ({gain['least']} to "
             f"{gain['largest']} over the record; the fitted span's word is {trimmed['fitted_word']})")
    progress("frac_spur_dbc from the real-number model run with the logic's LMS, the converter's 128 measured delays, "
             "the worst seed's pump mismatch and arbiter offset, and the band, pump, detector and filter fitted at "
             "this corner (schematic runs)")
    report("frac_spur_untrimmed_dbc", held["level"])
    report("gain_trimmed", gain["last"])
    report("frac_spur_dbc", trimmed["level"])

    # Near-integer and near-half-integer channels, trimmed the same way
    near = {f"{n} + {f}/8192": spur_run(setup, result, offsets, n, f, lms=True, locked=NEAR_LOCKED, trims=False)
            for n, f in NEAR}
    level = measure.worst([value["level"] for value in near.values()], "max")
    where = next(name for name, value in near.items() if value["level"] == level)
    progress(f"worst fractional spur over N = {', '.join(near)}: {level:.2f} dBc at N = {where}, "
             f"{near[where]['freq'] / 1e6:.3f} MHz (model, INL of the all-code run at "
             f"{ratio * budget.FREF / 1e9:.4f} GHz, latency and span at each channel's frequency)")
    report("near_spur_dbc", level)

    total = cpu_seconds()
    progress(f"spur bench cpu {total:.0f} s at {setup.corner}, of which the all-code converter run "
             f"{result['converter_cpu']:.0f} s and the rest {total - result['converter_cpu']:.0f} s; ngspice runs: "
             + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in sorted(setup.cpu.items())))
    report("cpu_s", total)


if __name__ == "__main__":
    run_main(main)

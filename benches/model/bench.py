#!/usr/bin/env python3
"""Loop model bench"""

import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from kerfrac import icp_table, measure, retune, waves  # noqa: E402
from kerfrac.bench import (BenchError, Setup, cpu_seconds, judged_at, progress, report,  # noqa: E402
                           require_programs, run_main)
from model import budget, fit, phase_noise  # noqa: E402

sys.path.insert(0, str(HERE))
import noise  # noqa: E402

# Import the block benches now, so a missing package fails before any run
fit.load_blocks()

SETTLE_N, SETTLE_F = 12, 2592

# Every quarter, and the last fraction below each integer, where the ICP table's column ends
RATIOS = np.union1d(np.linspace(8.0, 16.0, 33), np.arange(8, 16) + 8191 / 8192)

# Phase step run
STEP = 100e-12
STEP_AT = 0.2e-6
STEP_STOP = 1.2e-6
LOCKED = 10e-12

# Frequency step run: 10% within one band, settled to 100 ppm
FREQUENCY_STEP = 1.10
FREQUENCY_STEP_AT = 0.5e-6
FREQUENCY_STOP = 6.0e-6
SETTLED_PPM = 100.0
WINDOW = 8

# Frequency change through the logic: START at the count of the band in use, then 10% up or down
RETUNE_STEP = 1.10
RETUNE_LOCK_WAIT = 16e-6
RETUNE_HOLD = 1e-6
RETUNE_AFTER = 12e-6
PRESET = 2
LMS_EN = 4

# Frequency change onto a channel near an integer with the LMS running, from a preset band
# that holds both ends, judged over a record long enough to show GAIN walking away
NEAR_START = (12, 926)
NEAR_END = (11, 64)
NEAR_AFTER = 20e-6
NEAR_QUIET = 8e-6

SOURCES = [ROOT / "model" / "pll_model.sv", ROOT / "rtl" / "dsm.sv", ROOT / "rtl" / "scaler.sv",
           HERE / "tb_model.sv"]
# Built in only with TB_LMS, which runs the logic's LMS in place of a fixed GAIN
LMS_SOURCE = ROOT / "rtl" / "lms.sv"
LOGIC = ["rst_sync", "bit_sync", "handshake", "fb_counter", "regs", "sequencer", "band_search",
         "lock_detect", "lms", "dsm", "scaler", "range_table", "icp_table", "kerfrac_logic"]
RETUNE_SOURCES = ([ROOT / "model" / "pll_model.sv"] + [ROOT / "rtl" / f"{name}.sv" for name in LOGIC]
                  + [HERE / "tb_retune.sv"])
TRACE_COLUMNS = 6


# ---------------------------------------------------------------- model runs

def compile_model(folder, name, n, f, defines=(), fitted=True, sources=None):
    """Icarus build of the model bench, with the fitted include from folder unless told otherwise."""
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    if sources is None:
        sources = SOURCES + ([LMS_SOURCE] if "TB_LMS" in defines else [])
    command = ["iverilog", "-g2012", *(["-DPLL_MODEL_FIT", f"-I{folder}"] if fitted else []),
               f"-DTB_N={n}", f"-DTB_F={f}",
               *[f"-D{define}" for define in defines], "-o", str(binary), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise BenchError(f"{name}: iverilog failed: {done.stderr.strip()[:500]}")
    return binary


def simulate(folder, name, binary, plusargs):
    """Run one build with a fresh trace; returns the printed lines and the trace's path."""
    trace = folder / f"{name}.trace"
    trace.unlink(missing_ok=True)
    arguments = [f"+{key}={value}" for key, value in plusargs.items()] + [f"+pll_trace={trace}"]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout or "finish called" not in done.stdout:
        raise BenchError(f"{name}: model run failed: {(done.stdout + done.stderr).strip()[-500:]}")
    failures = re.search(r"(\d+) assertion failures", done.stdout)
    if not failures or int(failures.group(1)) != 0:
        raise BenchError(f"{name}: model assertions failed ({failures.group(0) if failures else 'no count'})")
    return done.stdout.splitlines(), trace


def run_model(folder, name, n, f, plusargs, stop, defines=()):
    """One model run; returns the trace rows (time, VCTRL, phase error, frequency, cycles, band)."""
    binary = compile_model(folder, name, n, f, defines)
    _, trace = simulate(folder, name, binary, {**plusargs, "stop": f"{stop:.6e}"})
    return read_trace(trace, stop)


def read_trace(path, stop):
    try:
        return waves.read_log(path, TRACE_COLUMNS, 10, stop, 2 * budget.TREF)
    except ValueError as error:
        raise BenchError(str(error)) from None


def plusargs_for(result, gain_word, band, range_bits, vctrl):
    return {"band": band, "icp": result["icp"], "range": range_bits, "gain": gain_word, "pll_vctrl": f"{vctrl:.6f}"}


def phase_step(folder, result):
    """100 ps reference phase step in lock at N = 12 + 2592/8192."""
    gain_word = fit.gain_word(result["params"]["dtc_gain"])
    arguments = plusargs_for(result, gain_word, result["band"], result["params"]["dtc_range"], result["vctrl"])
    rows = run_model(folder, "phase_step", SETTLE_N, SETTLE_F, arguments, STEP_STOP,
                     defines=[f"TB_REF_STEP={STEP:.6e}", f"TB_REF_STEP_AT={STEP_AT:.6e}"])
    before, first, last = budget.step_response(rows[:, 0], rows[:, 2], STEP_AT)
    progress(f"phase step: {before * 1e12:.2f} ps before, {first * 1e12:.1f} ps after the step, "
             f"{last * 1e12:.2f} ps over the last 32 cycles")
    if before > LOCKED:
        raise BenchError("phase step: the model was not in lock before the step")
    if not -1.3 * STEP < first < -0.7 * STEP:
        raise BenchError(f"phase step: first error {first * 1e12:.1f} ps, the step was {STEP * 1e12:.0f} ps")
    if last > LOCKED:
        raise BenchError(f"phase step: error still {last * 1e12:.1f} ps at the end")
    return rows


def frequency_step(folder, result, table):
    band = result["band"]
    curve = result["curves"][band]
    (n0, f0), (n1, f1) = budget.step_settings(curve["freqs"], FREQUENCY_STEP)
    start_hz, target_hz = fit.ratio(n0, f0) * budget.FREF, fit.ratio(n1, f1) * budget.FREF
    vctrl = fit.vctrl_for(curve, start_hz)
    range0 = fit.range_setting(table, band, n0)
    range1 = fit.range_setting(table, band, n1)
    icp0, icp1 = icp_table.icp(band, n0), icp_table.icp(band, n1)
    gain_word = fit.gain_word(result["params"]["dtc_gain"])
    arguments = plusargs_for(result, gain_word, band, range0, vctrl)
    arguments.update({"icp": icp0, "n1": n1, "f1": f1, "range1": range1, "icp1": icp1,
                      "step_at": f"{FREQUENCY_STEP_AT:.6e}"})
    progress(f"frequency step in band {band}: {start_hz / 1e9:.4f} to {target_hz / 1e9:.4f} GHz, "
             f"N.F {n0} + {f0}/8192 to {n1} + {f1}/8192, RANGE {range0} to {range1}, ICP {icp0} to {icp1}")
    rows = run_model(folder, "frequency_step", n0, f0, arguments, FREQUENCY_STOP)
    before = budget.counted_frequency(rows[:, 0], rows[:, 4], FREQUENCY_STEP_AT, WINDOW)
    if abs(before / start_hz - 1) * 1e6 > SETTLED_PPM:
        raise BenchError(f"frequency step: {before / 1e9:.6f} GHz before the step, {start_hz / 1e9:.6f} GHz set")
    settle = budget.settle_time(rows[:, 0], rows[:, 4], target_hz, FREQUENCY_STEP_AT, SETTLED_PPM, WINDOW)
    progress(f"frequency step: settled to {SETTLED_PPM:.0f} ppm in {settle * 1e6:.3f} us, "
             f"VCTRL {rows[-1, 1]:.4f} V at the end")
    return settle


def retune_from_count(folder, result):
    """10% changes up and down through the logic's UPDATE, from a START at the band's count.

    START at the count of the band in use (its frequency at vdd/2) makes band search pick
    that band. The logic then decides itself whether to keep the band for each change.
    """
    band = result["band"]
    count_hz = result["curves"][band]["freqs"][1]
    start, up, down = retune.count_changes(count_hz, RETUNE_STEP)
    binary = compile_model(folder, "retune", *start, sources=RETUNE_SOURCES)
    settles = {}
    for name, (n1, f1) in (("up", up), ("down", down)):
        plusargs = {"n0": start[0], "f0": start[1], "n1": n1, "f1": f1, "control": LMS_EN,
                    "lock_wait": f"{RETUNE_LOCK_WAIT:.6e}", "hold_time": f"{RETUNE_HOLD:.6e}",
                    "after": f"{RETUNE_AFTER:.6e}"}
        lines, trace = simulate(folder, f"retune_{name}", binary, plusargs)
        record = retune.retune_line(lines)
        if record["band_before"] != band:
            raise BenchError(f"retune {name}: START at band {band}'s count locked in band {record['band_before']}")
        if record["relock"] < 0:
            raise BenchError(f"retune {name}: no LOCK within {RETUNE_AFTER * 1e6:.0f} us of UPDATE")
        rows = read_trace(trace, record["update"] + RETUNE_AFTER)
        target_hz = fit.ratio(n1, f1) * budget.FREF
        settles[name] = retune.settle_time(rows[:, 0], rows[:, 4], target_hz, record["update"])
        if record["relock"] - record["update"] < settles[name] - budget.TREF:
            raise BenchError(f"retune {name}: LOCK returned before the loop settled")
        progress(f"retune {name}: {fit.ratio(*start) * budget.FREF / 1e9:.4f} to {target_hz / 1e9:.4f} GHz "
                 f"(N.F {start[0]} + {start[1]}/8192 to {n1} + {f1}/8192), band {record['band_before']} to "
                 f"{record['band_after']}, {record['searches']} band searches and {record['checks']} checks, "
                 f"settled to 100 ppm {settles[name] * 1e6:.3f} us and LOCK {(record['relock'] - record['update']) * 1e6:.3f} us "
                 f"after UPDATE, GAIN {record['gain']}")
    return measure.worst(settles, "max")


def retune_in_window(folder, result):
    """10% changes that end inside the band's control window far from its count, through UPDATE.

    The band is the one the fit picks. One change goes up from high in the band's search
    range, one down from low in it, and one goes up twice from its count, each ending most of
    the way to the window's edge (retune.window_changes). The logic decides itself whether
    to keep the band. Returns the settling time after the last UPDATE of each.
    """
    band = result["band"]
    curves = result["curves"]
    if band - 1 not in curves or band + 1 not in curves:
        raise BenchError(f"retune in the window: band {band} needs both neighbours fitted, {sorted(curves)} are")
    try:
        changes = retune.window_changes(curves[band]["freqs"], curves[band - 1]["freqs"][1],
                                        curves[band + 1]["freqs"][1], RETUNE_STEP)
    except ValueError as error:
        raise BenchError(f"retune in the window: {error}") from None
    settles = {}
    for name, chain in changes.items():
        binary = compile_model(folder, f"window_{name}", *chain[0], sources=RETUNE_SOURCES)
        plusargs = {"n0": chain[0][0], "f0": chain[0][1], "n1": chain[1][0], "f1": chain[1][1], "control": LMS_EN,
                    "lock_wait": f"{RETUNE_LOCK_WAIT:.6e}", "hold_time": f"{RETUNE_HOLD:.6e}",
                    "after": f"{RETUNE_AFTER:.6e}"}
        if len(chain) == 3:
            plusargs.update({"n2": chain[2][0], "f2": chain[2][1]})
        lines, trace = simulate(folder, f"window_{name}", binary, plusargs)
        record = retune.retune_line(lines)
        if record["band_before"] != band:
            raise BenchError(f"window {name}: START at {fit.ratio(*chain[0]):.5f} locked in band "
                             f"{record['band_before']}, not {band}")
        if record["relock"] < 0:
            raise BenchError(f"window {name}: no LOCK within {RETUNE_AFTER * 1e6:.0f} us of UPDATE")
        rows = read_trace(trace, record["update"] + RETUNE_AFTER)
        target_hz = fit.ratio(*chain[-1]) * budget.FREF
        settles[name] = retune.settle_time(rows[:, 0], rows[:, 4], target_hz, record["update"])
        if record["relock"] - record["update"] < settles[name] - budget.TREF:
            raise BenchError(f"window {name}: LOCK returned before the loop settled")
        count_hz = curves[band]["freqs"][1]
        progress(f"window {name}: N.F " + " to ".join(f"{n} + {f}/8192" for n, f in chain)
                 + f", last target {target_hz / 1e9:.4f} GHz, {100 * (target_hz / count_hz - 1):+.1f}% from band "
                 f"{band}'s count {count_hz / 1e9:.4f} GHz (window {curves[band]['freqs'][0] / 1e9:.4f} to "
                 f"{curves[band]['freqs'][2] / 1e9:.4f} GHz), band {record['band_before']} to {record['band_after']}, "
                 f"{record['searches']} band searches and {record['checks']} checks, settled to 100 ppm "
                 f"{settles[name] * 1e6:.3f} us and LOCK {(record['relock'] - record['update']) * 1e6:.3f} us after "
                 "the last UPDATE")
    return settles


def retune_near_integer(folder, result):
    """10% change from 12 + 926/8192 to 11 + 64/8192 with the logic's LMS running.

    BAND is preset to the fitted band whose count lies nearest the two targets' geometric
    mean, and START checks it with one count. A change that does not stay within 100 ppm
    for the last 8 us of the record gives the record's length after UPDATE.
    """
    start_hz, end_hz = (fit.ratio(*setting) * budget.FREF for setting in (NEAR_START, NEAR_END))
    middle = (start_hz * end_hz) ** 0.5
    band = min(result["curves"], key=lambda known: abs(result["curves"][known]["freqs"][1] - middle))
    binary = compile_model(folder, "retune", *NEAR_START, sources=RETUNE_SOURCES)
    plusargs = {"n0": NEAR_START[0], "f0": NEAR_START[1], "n1": NEAR_END[0], "f1": NEAR_END[1],
                "band": band, "control": PRESET | LMS_EN, "lock_wait": f"{RETUNE_LOCK_WAIT:.6e}",
                "hold_time": f"{RETUNE_HOLD:.6e}", "after": f"{NEAR_AFTER:.6e}"}
    lines, trace = simulate(folder, "retune_near_integer", binary, plusargs)
    record = retune.retune_line(lines)
    if record["band_before"] != band or record["searches"] != 0:
        raise BenchError(f"retune near an integer: preset band {band}, locked in band {record['band_before']} "
                         f"with {record['searches']} band searches after UPDATE")
    rows = read_trace(trace, record["update"] + NEAR_AFTER)
    settle = retune.settle_time(rows[:, 0], rows[:, 4], end_hz, record["update"], open_end=True, quiet=NEAR_QUIET)
    unsettled = settle > NEAR_AFTER - NEAR_QUIET
    progress(f"retune near an integer: {start_hz / 1e9:.4f} to {end_hz / 1e9:.4f} GHz in preset band {band} "
             f"(count {result['curves'][band]['freqs'][1] / 1e9:.4f} GHz), {record['checks']} checks, GAIN "
             f"{record['gain']} at the end, "
             + (f"not settled to 100 ppm within the {NEAR_AFTER * 1e6:.0f} us record" if unsettled else
                f"settled to 100 ppm {settle * 1e6:.3f} us and LOCK {(record['relock'] - record['update']) * 1e6:.3f} "
                "us after UPDATE"))
    if not unsettled and not 0 < record["relock"] - record["update"] - settle + budget.TREF:
        raise BenchError("retune near an integer: LOCK returned before the loop settled, or never")
    return settle


# ---------------------------------------------------------------- jitter

# Assumed inputs: the reference's floor and the converter's own jitter, its block budget
REFERENCE_FLOOR = -150.0
CONVERTER_JITTER = 0.5e-12
JITTER_GRID = np.geomspace(10e3, 100e6, 401)


def jitter(setup, result):
    """Estimated rms jitter at N = 12 + 2592/8192 from simulated sensitivities and device noise."""
    params = result["params"]
    band, vctrl = result["band"], result["vctrl"]
    ratio = fit.ratio(SETTLE_N, SETTLE_F)
    isf = noise.sensitivity(setup, band, vctrl, ratio * budget.FREF)
    spectra = noise.stage_noise(setup, band, vctrl, noise.bias_points(isf["data"], isf["window"]))
    pump = noise.pump_noise(setup, result["icp"], vctrl)

    oscillator = phase_noise.oscillator_phase_noise(JITTER_GRID, isf["phases"], isf["sensitivity"], spectra)
    pump_density = phase_noise.on_grid(JITTER_GRID, phase_noise.NOISE_FREQS, pump)
    loop = budget.Loop(result["kvco"], params["icp_unit"] * (result["icp"] + 1), params["r1"], params["c1"],
                       params["c2"], ratio, budget.loop_delay(params["dtc_latency"]))
    levels = budget.phase_noise_dbc(loop, JITTER_GRID, oscillator_dbc=oscillator, pump_a2=pump_density,
                                    pump_duty=params["t_reset"] / budget.TREF,
                                    reference_dbc=np.full(JITTER_GRID.size, REFERENCE_FLOOR),
                                    edge_jitter=CONVERTER_JITTER, temperature=setup.temp)
    carrier = ratio * budget.FREF
    shares = {name: budget.integrated_jitter(JITTER_GRID, level, carrier) for name, level in levels.items()}

    # Keep the spectrum of each source for the datasheet plot
    names = ["free_running"] + list(levels)
    table = np.column_stack([JITTER_GRID, oscillator] + [levels[name] for name in levels])
    np.savetxt(setup.folder / "phase_noise.csv", table, delimiter=",", fmt="%.6g",
               header="frequency_hz," + ",".join(f"{name}_dbc" for name in names))
    at_1mhz = phase_noise.level_at(JITTER_GRID, oscillator, 1e6)
    progress(f"free-running oscillator {at_1mhz:.1f} dBc/Hz at 1 MHz; jitter from 10 kHz to 100 MHz: "
             + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in shares.items()))
    return shares["total"]


# ---------------------------------------------------------------- budget

def table_code(band, ratio):
    return icp_table.icp(band, icp_table.column(ratio))


def dynamics(setup, result):
    """Loop figures over N and the bands in use, each with the ICP that the logic's table gives."""
    params = result["params"]
    currents = dict(result["pump_currents"])
    table = result["range_table"]

    # Measure the pump at every code that the table gives over the sweep
    codes = {table_code(band, ratio) for ratio in RATIOS for band, curve in result["curves"].items()
             if budget.operating_point(curve, ratio * budget.FREF) is not None}
    for code in sorted(codes - set(currents)):
        currents[code] = fit.pump(setup, code)["icp_unit"] * (code + 1)
    rows = budget.sweep(result["curves"], lambda band, ratio: currents[table_code(band, ratio)],
                        params["r1"], params["c1"], params["c2"],
                        lambda ratio, band: fit.latency_at(params, table, band, ratio), RATIOS)
    for row in rows:
        progress(f"N.F {row['ratio']:6.3f} band {row['band']:2d}: VCTRL {row['vctrl']:.3f} V, "
                 f"Kvco {row['kvco'] / 1e9:.3f} GHz/V, ICP {table_code(row['band'], row['ratio'])} "
                 f"({row['icp'] * 1e6:.2f} uA), crossover {row['crossover_hz'] / 1e6:.3f} MHz, "
                 f"loop delay {row['delay'] * 1e9:.3f} ns, "
                 f"bandwidth {row['bandwidth_hz'] / 1e6:.3f} MHz, margin {row['margin_deg']:.1f} deg")
    spread = measure.worst([row["crossover_hz"] / icp_table.CROSSOVER_HZ - 1 for row in rows], "abs")
    progress(f"crossover at most {100 * spread:+.1f}% from {icp_table.CROSSOVER_HZ / 1e6:.1f} MHz with ICP "
             f"{min(codes)} to {max(codes)} from the logic's table, loop delay "
             f"{measure.worst([row['delay'] for row in rows], 'min') * 1e9:.3f} to "
             f"{measure.worst([row['delay'] for row in rows], 'max') * 1e9:.3f} ns")
    return {"bw_min": measure.worst([row["bandwidth_hz"] for row in rows], "min"),
            "bw_max": measure.worst([row["bandwidth_hz"] for row in rows], "max"),
            "pm_min": measure.worst([row["margin_deg"] for row in rows], "min")}


def check_tools(folder):
    """Fail before any block run when a simulator is missing or the model does not build."""
    require_programs(["ngspice", "iverilog", "vvp"])
    compile_model(folder, "model_build", SETTLE_N, SETTLE_F, fitted=False).unlink()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    setup = Setup(fit.LEAVES, corner=args.corner, folder=args.dir)
    progress(f"model bench at {setup.corner} in {setup.folder}")
    check_tools(setup.folder)

    # Fit the blocks at this corner
    settle_ratio = fit.ratio(SETTLE_N, SETTLE_F)
    result = fit.fit(setup, settle_ratio, ends=True)
    fit.write(setup.folder, result)
    progress(f"block runs for the fit: cpu {result['cpu']:.0f} s")

    # Loop dynamics over N and the bands in use
    figures = dynamics(setup, result)
    source = "model: loop gain from the oscillator, pump, filter and converter fitted at this corner (schematic runs)"
    progress(f"bw_min_mhz, bw_max_mhz and pm_min_deg from the {source}")
    report("bw_min_mhz", figures["bw_min"] / 1e6)
    report("bw_max_mhz", figures["bw_max"] / 1e6)
    report("pm_min_deg", figures["pm_min"])

    # Model runs
    phase_step(setup.folder, result)
    settle = frequency_step(setup.folder, result, result["range_table"])
    progress("settle_us from the real-number model run with the parameters fitted at this corner")
    report("settle_us", settle * 1e6)
    settle = retune_from_count(setup.folder, result)
    progress("retune_count_us from the logic's RTL around the real-number model fitted at this corner")
    report("retune_count_us", settle * 1e6)
    settles = retune_in_window(setup.folder, result)
    progress("retune_window_up_us, retune_window_down_us and retune_window_twice_us from the logic's RTL around "
             "the real-number model fitted at this corner")
    for name in ("up", "down", "twice"):
        report(f"retune_window_{name}_us", settles[name] * 1e6)
    settle = retune_near_integer(setup.folder, result)
    progress("retune_lms_us from the logic's RTL, LMS running, around the real-number model fitted at this corner")
    report("retune_lms_us", settle * 1e6)

    # Estimate the jitter where its row is judged
    if judged_at("jitter", setup.corner):
        total = jitter(setup, result)
        progress("jitter_ps is an estimate: impulse sensitivity from charge kicks in one ring transient, device "
                 f"noise from .noise at {noise.BIAS_POINTS} bias points of the cycle and of the pump, R1's thermal "
                 f"noise, a reference floor of {REFERENCE_FLOOR:.0f} dBc/Hz and {CONVERTER_JITTER * 1e12:.1f} ps of "
                 "converter jitter assumed, through the fitted loop (model with schematic runs)")
        report("jitter_ps", total * 1e12)
    else:
        progress(f"no jitter row is judged at {setup.corner}, so the noise and sensitivity runs are left out")
    progress(f"model bench cpu {cpu_seconds():.0f} s at {setup.corner}; ngspice runs: "
             + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in sorted(setup.cpu.items())))


if __name__ == "__main__":
    run_main(main)

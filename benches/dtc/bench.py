#!/usr/bin/env python3
"""Converter bench"""

import argparse
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kerfrac.bench import BenchError, Setup, progress, report, run_main  # noqa: E402

LEAVES = ["schmitt", "mux2", "code_latch"]
PARENTS = ["pi_unit", "dtc_stage", "code_reg", "dtc"]
PULSE_PERIOD = 4e-9
SUPPLY_RAMP = 0.25e-9
FIRST_EDGE = 1.0e-9
EDGE_TIME = 20e-12
LOGIC_DELAY = 150e-12
GAIN_FREQUENCIES = (2.0e9, 3.0e9, 4.0e9)
STEP_FREQUENCIES = (2.0e9, 4.0e9)
STEP_CODES = (40, 120)
STEP_PULSES = 10
STEP_LIMIT_LSB = 2.0

# A 5 ps step stalls the ff supply ramp, so steps start at 2 ps.
MAX_STEPS = (2e-12, 1.5e-12, 1.125e-12)

# RANGE by frequency at ff, lowest frequency of each setting first
RANGE_TABLE = ((4.0e9, 0), (3.0e9, 1), (2.5e9, 2), (0.0, 3))

# Lower RANGE at slower corners, where the band that gives the same frequency is faster
RANGE_OFFSET = {"ff": 0, "tt": 1, "ss": 3}


def range_for(freq_hz, corner="tt"):
    """RANGE setting proposed for an oscillator frequency and corner."""
    bits = next(bits for low, bits in RANGE_TABLE if freq_hz >= low)
    return max(0, bits - RANGE_OFFSET.get(corner, 0))


def pwl_levels(times, levels, vdd):
    """PWL text for a logic waveform that changes level at the given times."""
    points = [(0.0, 0.0), (SUPPLY_RAMP, levels[0] * vdd)]
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            points.append((time, before * vdd))
            points.append((time + EDGE_TIME, after * vdd))
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def pulse_pwl(starts, width, vdd):
    """PWL text for logic pulses of one width."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + EDGE_TIME, vdd),
                   (start + width, vdd), (start + width + EDGE_TIME, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def make_deck(setup, title, freq_hz, codes, range_bits, period=PULSE_PERIOD, high_periods=1.5, step=2e-12):
    """Deck of one pulse train; pulse 0 loads the first code, pulse k+1 runs codes[k]."""
    vdd = setup.vdd
    osc = 1.0 / freq_hz
    starts = [FIRST_EDGE + k * period for k in range(len(codes) + 1)]
    stop = starts[-1] + max(period, PULSE_PERIOD)
    step = min(osc / 50, step)

    # Code k+1 is set one period after the edge of pulse k plus a logic delay, as FBCLK does.
    code_times = [start + osc + LOGIC_DELAY for start in starts[:-1]]
    lines = [f"* {title}", setup.preamble(parents=PARENTS)]

    # Ramp the supplies from zero, because the bistable cells give no DC solution.
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})"
    lines.append(f"Vsupply vdd 0 {ramp}")
    lines.append(f"Vdtc vdd_dtc 0 {ramp}")
    for name, offset in (("p0", 0.0), ("p05", 0.5), ("p1", 1.0)):
        lines.append(f"Vsource_{name} src_{name} 0 " + pulse_pwl([s + offset * osc for s in starts], high_periods * osc, vdd))
        lines.append(f"Nnfirst_{name} mid_{name} src_{name} 0 0 nmos_rvt l=20n nfin=2")
        lines.append(f"Npfirst_{name} mid_{name} src_{name} vdd vdd pmos_rvt l=20n nfin=2")
        lines.append(f"Nnsecond_{name} {name} mid_{name} 0 0 nmos_rvt l=20n nfin=4")
        lines.append(f"Npsecond_{name} {name} mid_{name} vdd vdd pmos_rvt l=20n nfin=4")
        lines.append(f"Cw_mid_{name} mid_{name} 0 {{cwire*cscale}}")
        lines.append(f"Cw_{name} {name} 0 {{cwire*cscale}}")
    for bit in range(7):
        levels = [(codes[0] >> bit) & 1] + [(code >> bit) & 1 for code in codes]
        lines.append(f"Vcode{bit} code{bit} 0 " + pwl_levels(code_times, levels, vdd))
    for bit in (1, 0):
        level = vdd * ((range_bits >> bit) & 1)
        lines.append(f"Vrange{bit} range{bit} 0 pwl(0 0 {SUPPLY_RAMP:.3e} {level})")
    lines.append("xdtc p0 p05 p1 code6 code5 code4 code3 code2 code1 code0 range1 range0 fb vdd_dtc 0 dtc")

    # FB load: six 2-fin inverters (12 gates of 2 fins) and 1 fF of route
    for index in range(6):
        lines.append(f"Nnload{index} load{index} fb 0 0 nmos_rvt l=20n nfin=2")
        lines.append(f"Npload{index} load{index} fb vdd vdd pmos_rvt l=20n nfin=2")
        lines.append(f"Cw_load{index} load{index} 0 {{cwire*cscale}}")
    lines.append("Croute_fb fb 0 {1f*cscale}")
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {title}.txt v(p0) v(fb) i(Vdtc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def simulate(setup, title, freq_hz, codes, range_bits, **kwargs):
    """Run one pulse train; return waveforms and the edge times of every pulse."""
    # Retry with a smaller step, because the kit's models now and then stall a trap step
    # at an input edge (timestep too small), and which edge depends on the step history.
    for step in MAX_STEPS:
        deck, starts = make_deck(setup, title, freq_hz, codes, range_bits, step=step, **kwargs)
        try:
            setup.run(title, deck)
            break
        except BenchError:
            log = (setup.folder / f"{title}.log").read_text()
            if "Timestep too small" not in log or step == MAX_STEPS[-1]:
                raise
            progress(f"{title}: timestep too small at {step * 1e12:.2f} ps, again with {step * 0.75 * 1e12:.2f} ps")
    data = np.loadtxt(setup.folder / f"{title}.txt", skiprows=1)
    time, p0, fb, current = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    return time, p0, fb, current, starts


def pulse_edges(setup, time, p0, fb, starts, period):
    """Per pulse: P0 rise, FB rise, and the count of full-swing FB edges."""
    vdd = setup.vdd
    p0_rise = crossings(time, p0, vdd / 2, True)
    fb_rise = crossings(time, fb, vdd / 2, True)
    if len(p0_rise) != len(starts) or not np.any(fb_rise > p0_rise[1]):
        raise BenchError(f"{len(p0_rise)} P0 edges and {len(fb_rise)} FB edges for {len(starts)} pulses")

    # Frame each pulse from half the latency of pulse 1 after its P0 edge, so a long FB pulse stays inside.
    # Pulse 0 only loads the first code and may be lost while the chain still resets from power-up.
    shift = 0.5 * (fb_rise[fb_rise > p0_rise[1]][0] - p0_rise[1])
    edges = []
    for k, edge in enumerate(p0_rise):
        window = (edge + shift, edge + shift + period)
        mask = (time >= window[0]) & (time < window[1])
        counts = []
        for level in (0.2 * vdd, 0.8 * vdd):
            for rising in (True, False):
                counts.append(len(crossings(time[mask], fb[mask], level, rising)))
        rises = [t for t in fb_rise if window[0] <= t < window[1]]
        edges.append({"p0": edge, "fb": rises[0] if len(rises) == 1 else None, "counts": counts})
    return edges


def transfer(setup, freq_hz, codes, range_bits, title=None, period=PULSE_PERIOD):
    """Delay from P0 rising to FB rising, in seconds, for each code."""
    title = title or f"transfer_{freq_hz / 1e9:.2f}g_r{range_bits}"
    time, p0, fb, _, starts = simulate(setup, title, freq_hz, codes, range_bits, period=period)
    edges = pulse_edges(setup, time, p0, fb, starts, period)[1:]
    delays = []
    for code, edge in zip(codes, edges):
        if edge["fb"] is None or edge["counts"] != [1, 1, 1, 1]:
            raise BenchError(f"{title}: bad FB pulse at code {code}: {edge['counts']}")
        delays.append(edge["fb"] - edge["p0"])
    return delays


def train(setup, freq_hz, step_run):
    """Span error at one frequency; step errors and power when step_run is set."""
    bits = range_for(freq_hz, setup.corner)
    low, high = STEP_CODES
    codes = [0, 127]
    if step_run:
        codes += [low, low, high, high] + [low, high] * (STEP_PULSES // 2)
    title = f"train_{freq_hz / 1e9:.1f}g"
    progress(f"{freq_hz / 1e9:.1f} GHz, RANGE {bits}, {len(codes)} pulses")
    time, p0, fb, current, starts = simulate(setup, title, freq_hz, codes, bits)
    edges = pulse_edges(setup, time, p0, fb, starts, PULSE_PERIOD)[1:]
    bad = sum(edge["counts"] != [1, 1, 1, 1] or edge["fb"] is None for edge in edges)
    if bad and not step_run:
        raise BenchError(f"{title}: {bad} FB pulses missing or doubled")
    delays = [edge["fb"] - edge["p0"] if edge["fb"] is not None else float("nan") for edge in edges]
    osc = 1.0 / freq_hz
    span = delays[1] - delays[0]
    result = {"freq": freq_hz, "range": bits, "latency": delays[0],
              "gain_error": (span / (127 / 128 * osc) - 1) * 100, "step_errors": 0, "power": None}
    if step_run:
        lsb = osc / 128
        static = {low: delays[3], high: delays[5]}
        errors = bad
        for code, delay in zip(codes[2:], delays[2:]):
            miss = abs(delay - static[code]) / lsb
            errors += not miss <= STEP_LIMIT_LSB
            progress(f"  {freq_hz / 1e9:.1f} GHz code {code}: {delay * 1e12:.2f} ps, {miss:.2f} LSB from static")
        result["step_errors"] = errors
        mask = time >= starts[1]
        charge = np.trapezoid(-current[mask], time[mask])
        result["power"] = charge / (time[mask][-1] - time[mask][0]) * setup.vdd
    progress(f"{freq_hz / 1e9:.1f} GHz: latency {delays[0] * 1e12:.1f} ps, span {span * 1e12:.1f} ps, "
             f"gain error {result['gain_error']:.3f} %")
    return result


def short_period(setup):
    """Pulses missing or doubled at 1.6 ns pulse spacing, 5 GHz."""
    codes = [0, 127] * 4
    time, p0, fb, _, starts = simulate(setup, "short_5.0g", 5.0e9, codes, range_for(5.0e9, setup.corner),
                                       period=1.6e-9, high_periods=1.5)
    edges = pulse_edges(setup, time, p0, fb, starts, 1.6e-9)[1:]
    errors = sum(edge["counts"] != [1, 1, 1, 1] for edge in edges)
    progress(f"short period: {errors} bad pulses of {len(edges)}")
    return errors


def inl(setup, freq_hz):
    """Endpoint INL over all 128 codes, in LSB; two runs of 64 codes in parallel."""
    bits = range_for(freq_hz, setup.corner)
    halves = (list(range(64)), list(range(64, 128)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(transfer, setup, freq_hz, codes, bits, f"inl_{freq_hz / 1e9:.1f}g_{codes[0]}")
                for codes in halves]
        delays = np.array(jobs[0].result() + jobs[1].result())
    step = (delays[-1] - delays[0]) / 127
    error = (delays - delays[0]) / step - np.arange(128)
    worst = int(np.argmax(np.abs(error)))
    progress(f"INL at {freq_hz / 1e9:.1f} GHz, RANGE {bits}: worst {error[worst]:.3f} LSB at code {worst}")
    np.savetxt(setup.folder / "inl.txt", np.column_stack([np.arange(128), delays, error]),
               header="code delay_s inl_lsb")
    return float(np.max(np.abs(error)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--inl", action="store_true", help="sweep all 128 codes (ss)")
    args = parser.parse_args()
    setup = Setup(LEAVES, corner=args.corner, folder=args.dir)
    progress(f"corner {setup.corner}, folder {setup.folder}")

    # Run the trains two at a time.
    with ThreadPoolExecutor(max_workers=2) as pool:
        order = sorted(GAIN_FREQUENCIES, key=lambda freq_hz: freq_hz not in STEP_FREQUENCIES)
        jobs = {freq_hz: pool.submit(train, setup, freq_hz, freq_hz in STEP_FREQUENCIES) for freq_hz in order}
        short_job = pool.submit(short_period, setup)
        results = [jobs[freq_hz].result() for freq_hz in GAIN_FREQUENCIES]
        short_errors = short_job.result()

    for result in results:
        print(f"# {result['freq'] / 1e9:.1f} GHz: RANGE {result['range']}, gain error {result['gain_error']:.3f} %, "
              f"latency {result['latency'] * 1e12:.1f} ps", flush=True)
    report("gain_error_pct", max(abs(result["gain_error"]) for result in results))
    report("gain_low_pct", min(result["gain_error"] for result in results))
    report("latency_ps", results[0]["latency"] * 1e12)
    report("step_errors", sum(result["step_errors"] for result in results) + short_errors)
    report("power_mw", results[-1]["power"] * 1e3)
    if args.inl:
        progress("INL sweep at 4 GHz")
        report("inl_lsb", inl(setup, 4.0e9))


if __name__ == "__main__":
    run_main(main)

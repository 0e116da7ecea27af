#!/usr/bin/env python3
"""Divider and three-phase generator bench"""

import argparse
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kerfrac.bench import BenchError, Setup, progress, report, run_main  # noqa: E402

LEAVES = ["div23", "retime_ff"]
PARENTS = ["divider", "phase3"]

# Supported top input frequency, above the oscillator's top band at every corner
TOP_GHZ = 8.0

# Moduli split between the two ends, each with the 15/16 boundary both ways.
# The first cycles cover power-up and are not counted.
SEQUENCE_LOW = [8, 8, 16, 15, 16, 9, 17, 10, 14, 11, 13, 12, 15, 8]
SEQUENCE_TOP = [8, 8, 16, 15, 16, 31, 18, 30, 19, 29, 20, 28, 21, 27, 22, 26,
                23, 25, 24, 8]
SEQUENCE_MID = [8, 8, 16, 15, 16]

# Cycles left out while the chain leaves its power-up state
SETTLE_CYCLES = 3

CLOCK_BUFFER = """
.subckt clock_buffer A Y VDD VSS
Np1 mid A VDD VDD pmos_rvt l=20n nfin=2
Nn1 mid A VSS VSS nmos_rvt l=20n nfin=2
Np2 Y mid VDD VDD pmos_rvt l=20n nfin=4
Nn2 Y mid VSS VSS nmos_rvt l=20n nfin=4
Cw_mid mid VSS {cwire*cscale}
Cw_Y Y VSS {cwire*cscale}
.ends clock_buffer

.subckt converter_input A VDD VSS
Np1 y A VDD VDD pmos_rvt l=20n nfin=2
Nn1 y A VSS VSS nmos_rvt l=20n nfin=2
Cw_y y VSS {cwire*cscale}
.ends converter_input
"""


def ps(seconds):
    """SPICE time in picoseconds, rounded so that breakpoints repeat exactly."""
    return f"{seconds * 1e12:.3f}p"


def crossings(time, values, level, rising=True):
    """Interpolated times where values cross level in one direction."""
    above = values > level
    index = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_table(path):
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise BenchError(f"{path.name}: too few rows")
    return {name: data[:, j] for j, name in enumerate(names)}


def mod_source(folder, sequence, name):
    """Write and compile the modulus source clocked by FBCLK."""
    lines = ["`timescale 1ps/1ps", "`default_nettype none", "",
             "module mod_source (input wire fbclk, output reg [4:0] mod_bits);",
             f"    reg [4:0] moduli [0:{len(sequence) - 1}];",
             "    integer index;", "",
             "    initial begin"]
    lines += [f"        moduli[{k}] = 5'd{value};" for k, value in enumerate(sequence)]
    lines += ["        index = 0;", "        mod_bits = moduli[0];", "    end", "",
              "    always @(posedge fbclk) begin",
              f"        index = (index + 1) % {len(sequence)};",
              "        mod_bits <= moduli[index];", "    end", "endmodule", ""]
    source = folder / f"{name}.v"
    source.write_text("\n".join(lines))
    result = subprocess.run(["iverilog", "-o", f"{name}.vvp", f"{name}.v"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")


def count_deck(setup, freq, sequence, name, step_scale=1.0):
    """Divider and phase3 driven by ring-shaped clocks, MOD from FBCLK."""
    period = 1.0 / freq
    step = min(period / 50, 2.5e-12) * step_scale
    cycles = sum(sequence) + max(sequence)
    stop = period * cycles + 1e-9
    return f"""* divider count at {freq / 1e9:.2f} GHz
{setup.preamble(parents=PARENTS)}
{CLOCK_BUFFER}
* supplies, ramped so the run starts from power-up
Vdiv vdd_div 0 pwl(0 0 100p {{vdd}})
Vph3 vdd_ph3 0 pwl(0 0 100p {{vdd}})
Vclk vdd_clk 0 pwl(0 0 100p {{vdd}})

* ring-shaped clocks through two kit inverters each
Vsrc ideal 0 pulse(0 {{vdd}} {ps(period / 2)} 15p 15p {ps(period / 2 - 15e-12)} {ps(period)})
Vsrcb idealb 0 pulse(0 {{vdd}} {ps(period)} 15p 15p {ps(period / 2 - 15e-12)} {ps(period)})
Rsrc ideal src 100
Rsrcb idealb srcb 100
xdivck src divck vdd_clk 0 clock_buffer
xphck src phck vdd_clk 0 clock_buffer
xphckb srcb phckb vdd_clk 0 clock_buffer

* modulus from FBCLK with the loop's timing
.model adc20 adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p)
.model dac20 dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p)
.model modsrc d_cosim simulation="ivlng" sim_args=["{name}.vvp"] delay=20p
afb [fbclk] [d_fbclk] adc20
asrc [d_fbclk] [d_mod4 d_mod3 d_mod2 d_mod1 d_mod0] modsrc
amod [d_mod4 d_mod3 d_mod2 d_mod1 d_mod0] [dac4 dac3 dac2 dac1 dac0] dac20
Rmod4 dac4 mod4 1k
Rmod3 dac3 mod3 1k
Rmod2 dac2 mod2 1k
Rmod1 dac1 mod1 1k
Rmod0 dac0 mod0 1k

* blocks
xdivider divck mod4 mod3 mod2 mod1 mod0 divout vdd_div 0 divider
xphase3 divout phck phckb p0 p05 p1 fbclk vdd_ph3 0 phase3

* loads: converter inputs and the bridge
xload0 p0 vdd_clk 0 converter_input
xload05 p05 vdd_clk 0 converter_input
xload1 p1 vdd_clk 0 converter_input
Cbridge fbclk 0 {{1f*cscale}}

.options method=trap
.control
set num_threads=1
tran 0.5p {ps(stop)} 0 {ps(step)} uic
meas tran i_div avg i(vdiv) from={ps(stop / 2)} to={ps(stop)}
meas tran i_ph3 avg i(vph3) from={ps(stop / 2)} to={ps(stop)}
echo "current_div = $&i_div"
echo "current_ph3 = $&i_ph3"
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(divck) v(phck) v(phckb) v(divout) v(p0) v(p05) v(p1) v(fbclk) v(mod4) v(mod3) v(mod2) v(mod1) v(mod0)
.endc
.end
"""


def char_deck(setup, offsets, period):
    """Retiming flop with D moved across every other clock edge."""
    vdd = setup.vdd
    points = ["0 0"]
    level = 0
    for k, offset in enumerate(offsets):
        # the clock buffer delays the edge by about 20 ps
        edge = (2 * k + 2) * period + 20e-12
        level = 1 - level
        start = edge + offset - 10e-12
        points.append(f"{ps(start)} {(1 - level) * vdd} {ps(start + 20e-12)} {level * vdd}")
    stop = (2 * len(offsets) + 2.5) * period
    return f"""* retime_ff setup and hold
{setup.preamble()}
{CLOCK_BUFFER}
Vdd vdd 0 pwl(0 0 100p {{vdd}})
Vsrc ideal 0 pulse(0 {{vdd}} {ps(period)} 15p 15p {ps(period / 2 - 15e-12)} {ps(period)})
Rsrc ideal src 100
xck src ck vdd 0 clock_buffer

* drive D through two inverters, as DIVOUT leaves the divider
Vd dideal 0 pwl({" ".join(points)})
Rd dideal dsrc 100
Np1 dmid dsrc vdd vdd pmos_rvt l=20n nfin=1
Nn1 dmid dsrc 0 0 nmos_rvt l=20n nfin=1
Np2 d dmid vdd vdd pmos_rvt l=20n nfin=2
Nn2 d dmid 0 0 nmos_rvt l=20n nfin=2
Cw_dmid dmid 0 {{cwire*cscale}}
Cw_d d 0 {{cwire*cscale}}

* flop with the load of P0
xflop d ck q vdd 0 retime_ff
xload q vdd 0 converter_input
xnext q vdd 0 converter_input

.options method=trap
.control
set num_threads=1
tran 0.5p {ps(stop)} 0 2p uic
set wr_singlescale
set wr_vecnames
wrdata char.txt v(ck) v(d) v(q)
.endc
.end
"""


def characterise(setup, half):
    """Setup and hold of retime_ff for rising and falling D, in seconds.

    D moves to its new level at a measured offset from a clock edge and
    stays there through the next edge, so every test starts from a settled
    Q. Setup is the least lead that still captures the new level with a
    clock to Q at most 10% above its settled value; hold is the least lag
    that keeps the old level with Q moving less than 10% of the supply.
    """
    period = 500e-12
    steps = np.arange(-40e-12, 40.5e-12, 2e-12)
    offsets = [-150e-12, -150e-12] + [step for step in steps for _ in (0, 1)] + [150e-12, 150e-12]
    setup.run("char", char_deck(setup, offsets, period))
    table = read_table(setup.folder / "char.txt")
    time = table["time"]
    edges = crossings(time, table["v(ck)"], half)
    q = table["v(q)"]
    d_rise = crossings(time, table["v(d)"], half)
    d_fall = crossings(time, table["v(d)"], half, rising=False)
    result = {}
    for rising in (True, False):
        tests = []
        for arrival in (d_rise if rising else d_fall):
            edge = edges[np.argmin(np.abs(edges - arrival))]
            window = (time > edge - period / 4) & (time < edge + 0.9 * period)
            before = np.interp(edge - period / 4, time, q) > half
            after = np.interp(edge + 0.9 * period, time, q) > half
            moved = crossings(time[window], q[window], half, rising=rising)
            delay = moved[0] - edge if len(moved) else np.inf
            swing = np.abs(q[window] - q[window][0]).max()
            captured = before != rising and after == rising
            kept = before != rising and after != rising and swing < 0.2 * half
            tests.append((arrival - edge, captured, delay, kept))
        tests.sort()
        offset = np.array([test[0] for test in tests])
        captured = np.array([test[1] for test in tests])
        delay = np.array([test[2] for test in tests])
        kept = np.array([test[3] for test in tests])
        nominal = delay[0]
        good = captured & (delay < 1.1 * nominal)
        if not good[0] or not kept[-1] or len(tests) < 40:
            raise BenchError("retime_ff characterisation did not bracket setup and hold")
        last_setup = np.argmin(good) - 1 if not good.all() else len(good) - 1
        first_hold = len(kept) - np.argmin(kept[::-1]) if not kept.all() else 0
        result[rising] = (-offset[last_setup], offset[first_hold], nominal)
    return result


def count_run(setup, freq, sequence, name):
    """Run one count deck and return its measured table and log."""
    mod_source(setup.folder, sequence, name)
    # A transient can stop on a step of one floating-point unit at a breakpoint;
    # a slightly smaller largest step moves the steps off it.
    for scale in (1.0, 0.8, 0.6):
        try:
            log = setup.run(name, count_deck(setup, freq, sequence, name, scale))
            break
        except BenchError:
            log_text = (setup.folder / f"{name}.log").read_text().lower()
            if "timestep too small" not in log_text or scale == 0.6:
                raise
            progress(f"{name}: timestep too small, rerun with a smaller largest step")
    table = read_table(setup.folder / f"{name}.txt")
    return table, log


def analyse_counts(table, freq, half):
    """Input edges per DIVOUT cycle against the modulus present just before its end."""
    time = table["time"]
    period = 1.0 / freq
    clock = crossings(time, table["v(divck)"], half)
    divout = crossings(time, table["v(divout)"], half)
    bits = [table[f"v(mod{b})"] for b in range(5)]
    if len(divout) < SETTLE_CYCLES + 4:
        raise BenchError(f"{freq / 1e9:.2f} GHz: only {len(divout)} DIVOUT edges")

    def modulus_at(t):
        return sum((np.interp(t, time, bits[b]) > half) << b for b in range(5))

    changes = np.concatenate([crossings(time, b, half, rising) for b in bits for rising in (True, False)])
    errors, late_errors, seen, steps, delays = 0, 0, set(), set(), []
    previous = None
    for k in range(SETTLE_CYCLES, len(divout) - 1):
        start, end = divout[k], divout[k + 1]
        count = int(((clock > start) & (clock <= end)).sum())
        running = modulus_at(end - period / 2)
        errors += count != running
        late_errors += count != modulus_at(start - period / 2)
        seen.add(running)
        if previous is not None:
            steps.add((previous, running))
        previous = running
        # time from DIVOUT to the new modulus
        inside = changes[(changes > start) & (changes < end)]
        if len(inside):
            delays.append(inside.min() - start)
    return {"errors": errors, "late_errors": late_errors, "seen": seen, "steps": steps,
            "cycles": len(divout) - 1 - SETTLE_CYCLES, "mod_delay": delays}


def retime_slack(table, timing, half):
    """Worst setup and hold slack of P0's flop on DIVOUT."""
    time = table["time"]
    clock = crossings(time, table["v(phck)"], half)
    worst_setup, worst_hold = np.inf, np.inf
    for rising in (True, False):
        t_setup, t_hold, _ = timing[rising]
        for arrival in crossings(time, table["v(divout)"], half, rising)[SETTLE_CYCLES:]:
            launch = clock[clock <= arrival]
            capture = clock[clock > arrival]
            if not len(launch) or not len(capture):
                continue
            worst_hold = min(worst_hold, arrival - launch[-1] - t_hold)
            worst_setup = min(worst_setup, capture[0] - arrival - t_setup)
    return worst_setup, worst_hold


def pulse_width(table, freq, half):
    """Shortest and longest P0 high time, in input periods."""
    time = table["time"]
    rise = crossings(time, table["v(p0)"], half)[SETTLE_CYCLES:]
    fall = crossings(time, table["v(p0)"], half, rising=False)
    widths = []
    for edge in rise:
        later = fall[fall > edge]
        if len(later):
            widths.append((later[0] - edge) * freq)
    if not widths:
        raise BenchError("no complete P0 pulse")
    return min(widths), max(widths)


def spacing(table, half):
    """Mean P05 - P0 and P1 - P05 rising-edge spacing."""
    time = table["time"]
    p0 = crossings(time, table["v(p0)"], half)[SETTLE_CYCLES:]
    p05 = crossings(time, table["v(p05)"], half)
    p1 = crossings(time, table["v(p1)"], half)
    first, second = [], []
    for edge in p0[:-1]:
        later05 = p05[p05 > edge]
        if not len(later05):
            continue
        later1 = p1[p1 > later05[0]]
        if not len(later1):
            continue
        first.append(later05[0] - edge)
        second.append(later1[0] - later05[0])
    if not first:
        raise BenchError("no P0, P05, P1 edge triples")
    return np.mean(first), np.mean(second)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--top", type=float, default=None, help="highest input frequency, GHz")
    args = parser.parse_args()

    setup = Setup(LEAVES, corner=args.corner, folder=args.dir)
    half = setup.vdd / 2
    top = (args.top or TOP_GHZ) * 1e9

    # run the flop characterisation and the three count runs, two at a time
    runs = [(top, SEQUENCE_TOP, "count_top"), (2.0e9, SEQUENCE_LOW, "count_2g"),
            (4.0e9, SEQUENCE_MID, "count_4g")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        for freq, _, name in runs:
            progress(f"queueing {name} at {freq / 1e9:.2f} GHz")
        pending = {name: pool.submit(count_run, setup, freq, sequence, name) for freq, sequence, name in runs}
        progress("queueing retime_ff characterisation")
        flop = pool.submit(characterise, setup, half)
        timing = flop.result()
        progress("retime_ff characterised")
        tables = {}
        for name, job in pending.items():
            tables[name] = job.result()
            progress(f"{name} finished")

    for rising, label in ((True, "rise"), (False, "fall")):
        t_setup, t_hold, delay = timing[rising]
        report(f"retime_setup_{label}_ps", t_setup * 1e12)
        report(f"retime_hold_{label}_ps", t_hold * 1e12)
        report(f"retime_clock_to_q_{label}_ps", delay * 1e12)

    # measure each run
    total_errors = 0
    slack = []
    seen = set()
    steps = set()
    for freq, _, name in runs:
        table, log = tables[name]
        counts = analyse_counts(table, freq, half)
        total_errors += counts["errors"]
        seen |= counts["seen"]
        steps |= counts["steps"]
        tag = "top" if name == "count_top" else f"{freq / 1e9:.0f}ghz"
        report(f"count_errors_{tag}", counts["errors"])
        report(f"count_errors_next_cycle_{tag}", counts["late_errors"])
        report(f"counted_cycles_{tag}", counts["cycles"])
        if counts["mod_delay"]:
            report(f"mod_arrival_after_divout_{tag}_periods", min(counts["mod_delay"]) * freq)
        shortest, longest = pulse_width(table, freq, half)
        report(f"p0_high_min_periods_{tag}", shortest)
        report(f"p0_high_max_periods_{tag}", longest)
        if not 0.5 < shortest <= longest < 2.5:
            raise BenchError(f"P0 high for {shortest:.2f} to {longest:.2f} periods at {tag}")
        if name == "count_top":
            report("top_frequency_ghz", freq / 1e9)
            continue
        setup_slack, hold_slack = retime_slack(table, timing, half)
        slack += [setup_slack, hold_slack]
        report(f"retime_setup_slack_{tag}_ps", setup_slack * 1e12)
        report(f"retime_hold_slack_{tag}_ps", hold_slack * 1e12)
        first, second = spacing(table, half)
        report(f"phase3_spacing_ps_first_{tag}", first * 1e12)
        report(f"phase3_spacing_ps_second_{tag}", second * 1e12)
        report(f"phase3_spacing_ps_half_period_{tag}", 0.5e12 / freq)
        if name == "count_4g":
            currents = {}
            for line in log.splitlines():
                if line.startswith("current_"):
                    key, value = line.split("=")
                    currents[key.strip()] = abs(float(value))
            if len(currents) != 2:
                raise BenchError("supply currents missing from the 4 GHz log")
            report("divider_power_mw", currents["current_div"] * setup.vdd * 1e3)
            report("phase3_power_mw", currents["current_ph3"] * setup.vdd * 1e3)

    # check coverage
    missing = sorted(set(range(8, 32)) - seen)
    if missing:
        raise BenchError(f"moduli never counted: {missing}")
    if (15, 16) not in steps or (16, 15) not in steps:
        raise BenchError("the 15/16 boundary was not crossed both ways")

    report("count_errors", total_errors)
    report("retime_slack_ps", min(slack) * 1e12)


if __name__ == "__main__":
    run_main(main)

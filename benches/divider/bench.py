#!/usr/bin/env python3
"""Divider bench"""

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kerfrac import divider_figures as figures  # noqa: E402
from kerfrac import measure  # noqa: E402
from kerfrac.bench import WIRE_LOAD, BenchError, Setup, progress, report, run_main  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
LEAVES = ["vco_stage", "vco_tap", "d2s", "div23", "retime_ff"]

# Moduli from FBCLK, one a cycle, wrapping round. The first three cycles leave power-up
# and are not counted. Each modulus is counted once, with 15 and 16 crossed both ways.
# At the top frequency every modulus from 8 to 31 is counted.
TOP_SEQUENCE = [8, 8, 8, 8, 16, 15, 16, 31, 9, 30, 10, 29, 11, 28, 12, 27, 13, 26, 14, 25,
                17, 24, 18, 23, 19, 22, 20, 21]
SETTLE = 3

# A 2.0 GHz input carries only the moduli that N.F from 8.0 to 16.0 sets (N and N plus the
# carry), because band search and acquisition can hold the lowest band there at any target.
LOW_MULTIPLES = (8.0, 16.0)
LOW_SEQUENCE = [8, 8, 8, 8, 16, 15, 16, 9, 14, 10, 13, 11, 12]

# Ring run: band 15 opens every bank capacitor, so it is the fastest band
RING_STOP = 2.0e-9
RING_STEP = "1p"
RING_SPAN = 0.8e-9

LOW_FREQUENCY = 2.0e9
# Integration method and largest step of the count runs, tried in turn. A time step whose
# Newton iteration fails at a tap edge never converges again at any smaller step on this kit,
# so the first setting must cross every edge. The trapezoidal rule at 5 ps does so only by
# chance (it collapsed at tt and ff), while Gear at 2.5 ps completes at every corner.
COUNT_SETTINGS = (("gear", 2.5e-12), ("gear", 1.8e-12))
# The ring nodes stay low through power-up and start at their first flat low phase after this
RING_HOLD = 300e-12
# 20-80% time of a raised-cosine edge as a fraction of its span
RAISED_COSINE_2080 = 1 - 2 * math.acos(0.6) / math.pi
# Input periods allowed for the first DIVOUT edge after power-up and for the last cycle to close.
# The cycles after power-up are shorter than 8 periods, so the settling cycles leave at least
# 8 periods more.
START_PERIODS = 4
END_PERIODS = 2

# Flop sweep: D's source steps from 33 ps before to 14 ps after the ring node's rising
# midpoint in 1 ps steps, so each direction of D is sampled every 2 ps. D's three gates delay
# about as much as the clock's tap, within 5 ps at every corner, and setup and hold stay
# below 20 and 10 ps, so the sweep brackets both with 5 ps to spare. Keep the sweep's start odd,
# because a change of parity moves each direction's grid, and setup and hold with it, by 1 ps.
FLOP_PERIOD = 250e-12
FLOP_VERNIER = 1e-12
FLOP_STEPS = 48
FLOP_LEAD = 33e-12

COUNT_NAMES = ["v(divck)", "v(phck)", "v(divout)", "v(xphase3.stretch)", "v(p0)", "v(p1)", "v(fbclk)",
               "v(mod4)", "v(mod3)", "v(mod2)", "v(mod1)", "v(mod0)"]


def ps(seconds):
    return f"{seconds * 1e12:.4f}p"


def deck(setup, title, parents, includes, parameters, body):
    """Run deck: the corner's models and cells, the parents, the parameters, the includes and a plain deck."""
    lines = [f"* {title}", setup.preamble(parents=parents)]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {HERE / body}", ".end", ""]
    return "\n".join(lines)


def sequence_netlist(sequence):
    """XSPICE flops that step MOD through the sequence on each rising FBCLK.

    A ring of one-hot flops holds the position, and five flops on the same clock
    load the next word, so MOD changes once, 20 ps after FBCLK, without glitches.
    """
    length = len(sequence)
    lines = [".model step_set d_dff(clk_delay=20p rise_delay=1p fall_delay=1p ic=1)",
             ".model step_clear d_dff(clk_delay=20p rise_delay=1p fall_delay=1p ic=0)",
             ".model next_or d_or(rise_delay=1p fall_delay=1p)",
             ".model next_buffer d_buffer(rise_delay=1p fall_delay=1p)",
             ".model next_low d_pulldown"]
    for k in range(length):
        model = "step_set" if k == 0 else "step_clear"
        lines.append(f"astep{k} d_step{(k - 1) % length} d_fbclk NULL NULL d_step{k} NULL {model}")
    for bit in range(5):
        sources = [f"d_step{k}" for k in range(length) if (sequence[(k + 1) % length] >> bit) & 1]
        if len(sources) > 1:
            lines.append(f"anext{bit} [{' '.join(sources)}] d_next{bit} next_or")
        elif sources:
            lines.append(f"anext{bit} {sources[0]} d_next{bit} next_buffer")
        else:
            lines.append(f"anext{bit} d_next{bit} next_low")
        model = "step_set" if (sequence[0] >> bit) & 1 else "step_clear"
        lines.append(f"amod{bit} d_next{bit} d_fbclk NULL NULL d_mod{bit} NULL {model}")
    return "\n".join(lines) + "\n"


def run_settings(setup, name, make_deck, outputs, settings):
    """Run a deck with each integration method and largest step in turn until one finishes."""
    for (method, step), following in zip(settings, settings[1:] + (None,)):
        try:
            return setup.run(name, make_deck(method, step), outputs=outputs), method, step
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or following is None:
                raise

            # Keep the collapsed try's log, which names the time and node of the collapse
            tried = f"{name}_{method}_{step * 1e12:.1f}ps"
            (setup.folder / f"{name}.log").replace(setup.folder / f"{tried}.log")
            progress(f"{name}: step collapsed with {method} at {step * 1e12:.1f} ps ({setup.cpu[name]:.0f} s, "
                     f"{error}), rerun with {following[0]} at {following[1] * 1e12:.1f} ps")
            setup.cpu[tried] = setup.cpu.pop(name)


def measure_ring(setup):
    """Top band frequency with VCTRL at vdd, and the ring node's edges as fractions of its period."""
    parameters = {"ring_stop": ps(RING_STOP), "ring_step": RING_STEP}
    setup.run("ring", deck(setup, "ring in its top band", ["vco"], [], parameters, "ring.sp"),
              outputs=["ring.txt"])
    table = figures.read_table(setup.folder / "ring.txt", ["v(xvco.ring3p)", "v(xvco.ring3n)", "v(divck)"],
                               RING_STOP)
    frequency, rise, fall = figures.ring_shape(table["time"], table["v(xvco.ring3p)"], setup.vdd, RING_SPAN)
    other, rise_b, fall_b = figures.ring_shape(table["time"], table["v(xvco.ring3n)"], setup.vdd, RING_SPAN)
    if abs(other / frequency - 1) > 1e-3:
        raise BenchError(f"ring3p and ring3n run at {frequency / 1e9:.4f} and {other / 1e9:.4f} GHz")
    progress(f"ring: {frequency / 1e9:.4f} GHz, ring3p rise {rise:.3f} T fall {fall:.3f} T, "
             f"ring3n rise {rise_b:.3f} T fall {fall_b:.3f} T, cpu {setup.cpu['ring']:.1f} s")
    return frequency, rise, fall


def edge_spans(rise, fall):
    """Raised-cosine spans, as fractions of the period, for the ring node's 20-80% rise and fall times."""
    rise_span = rise / RAISED_COSINE_2080
    fall_span = fall / RAISED_COSINE_2080
    if rise <= 0 or fall <= 0 or rise_span + fall_span >= 1:
        raise BenchError(f"ring edges of {rise:.3f} and {fall:.3f} periods leave no flat phase")
    return rise_span, fall_span


def ring_start(frequency, rise, fall):
    """Start of the ring-shaped sources: the middle of the first flat low phase after RING_HOLD."""
    rise_span, fall_span = edge_spans(rise, fall)
    flat_low = 0.05 + (fall_span - rise_span) / 4
    return (math.ceil(RING_HOLD * frequency) + flat_low) / frequency


def first_rise(frequency):
    """Time of the ring node's first rising midpoint after its start."""
    return (math.ceil(RING_HOLD * frequency) + 0.3) / frequency


def edge_parameters(frequency, rise, fall):
    """Period, edge spans and start of the ring-shaped sources (ring_edges.sp)."""
    rise_span, fall_span = edge_spans(rise, fall)
    return {"period": ps(1 / frequency), "ring_rise_span": f"{rise_span:.6f}", "ring_fall_span": f"{fall_span:.6f}",
            "ring_start": ps(ring_start(frequency, rise, fall))}


def characterise_flop(setup, rise, fall):
    """Setup and hold of retime_ff with a tap clock and a gate-driven D."""
    # Step D first at the third clock edge, because the timing skips the first two
    start = first_rise(1 / FLOP_PERIOD) + 2 * FLOP_PERIOD - FLOP_LEAD
    stop = math.ceil((start + (FLOP_STEPS + 1) * (2 * FLOP_PERIOD + FLOP_VERNIER) + FLOP_PERIOD) * 1e12) * 1e-12
    parameters = edge_parameters(1 / FLOP_PERIOD, rise, fall)
    parameters.update({"vernier": ps(FLOP_VERNIER), "d_start": ps(start), "flop_stop": ps(stop)})
    includes = [HERE / "ring_edges.sp", HERE / "converter_input.sp"]
    setup.run("flop", deck(setup, "retime_ff setup and hold", [], includes, parameters, "flop.sp"),
              outputs=["flop.txt"])
    table = figures.read_table(setup.folder / "flop.txt", ["v(ck)", "v(d)", "v(q)"], stop)
    timing = figures.flop_timing(table["time"], table["v(ck)"], table["v(d)"], table["v(q)"], setup.vdd)
    progress(f"flop characterised, cpu {setup.cpu['flop']:.1f} s")
    return timing


def count(setup, label, frequency, rise, fall, sequence):
    """Count each modulus of a sequence once at one input frequency, MOD stepped by FBCLK."""
    period = 1 / frequency
    parameters = edge_parameters(frequency, rise, fall)
    # Round the stop time up to a whole picosecond, so the deck's six significant digits hold it exactly
    stop = ring_start(frequency, rise, fall) + period * (START_PERIODS + sum(sequence) + END_PERIODS)
    stop = math.ceil(stop * 1e12) * 1e-12
    name = f"count_{label}"
    progress(f"{name}: {frequency / 1e9:.4f} GHz, {sum(sequence)} input periods, {stop * 1e9:.1f} ns")
    (setup.folder / "moduli.cir").write_text(sequence_netlist(sequence))

    def make_deck(method, step):
        parameters.update({"count_stop": ps(stop), "count_step": ps(step), "count_gear": int(method == "gear")})
        includes = [HERE / "ring_edges.sp", HERE / "converter_input.sp", setup.folder / "moduli.cir"]
        return deck(setup, f"divider count at {frequency / 1e9:.4f} GHz", ["divider", "phase3"], includes,
                    parameters, "count.sp")

    settings = tuple((method, min(step, period / 25)) for method, step in COUNT_SETTINGS)
    _, method, step = run_settings(setup, name, make_deck, ["count.txt"], settings)
    (setup.folder / "count.txt").rename(setup.folder / f"{name}.txt")
    table = figures.read_table(setup.folder / f"{name}.txt", COUNT_NAMES, stop)
    progress(f"{name}: cpu {setup.cpu[name]:.1f} s with {method} at a {step * 1e12:.2f} ps largest step")
    return table


def analyse(setup, label, frequency, table, timing, sequence, moduli_wanted):
    """Count errors, MOD timing and retiming slack of one count run."""
    period = 1 / frequency
    time = table["time"]
    bits = [table[f"v(mod{bit})"] for bit in range(4, -1, -1)]
    counts, moduli, outputs = figures.division_cycles(time, table["v(divck)"], table["v(divout)"], bits,
                                                      setup.vdd, period)

    # Find the programmed cycles after power-up, in order and complete
    counted = sequence[SETTLE:]
    try:
        first = figures.programmed_cycles(moduli, counted, SETTLE - 1)
    except ValueError as error:
        raise BenchError(f"count_{label}: {error}") from None
    counts, moduli, settled = counts[first:first + len(counted)], moduli[first:first + len(counted)], outputs[first]
    if set(moduli) != set(moduli_wanted):
        raise BenchError(f"count_{label}: moduli {sorted(set(moduli_wanted) - set(moduli))} not counted")
    steps = set(zip(moduli[:-1], moduli[1:]))
    if (15, 16) not in steps or (16, 15) not in steps:
        raise BenchError(f"count_{label}: 15 and 16 not crossed both ways")

    errors = figures.count_errors(counts, moduli)
    arrival = figures.mod_arrival(time[time > settled], table["v(divout)"][time > settled],
                                  [bit[time > settled] for bit in bits], setup.vdd, period)

    # DIVOUT straight into xflop0, and through the stretch gate into the P0 flop
    slack = []
    for flop, data in (("", "v(divout)"), ("p0_", "v(xphase3.stretch)")):
        setup_slack, hold_slack = figures.retime_slack(time, table["v(phck)"], table[data], timing, setup.vdd,
                                                       after=settled)
        report(f"retime_{flop}setup_slack_{label}_ps", setup_slack * 1e12)
        report(f"retime_{flop}hold_slack_{label}_ps", hold_slack * 1e12)
        slack += [setup_slack, hold_slack]
    report(f"counted_cycles_{label}", counts.size)
    report(f"count_errors_{label}", errors)
    report(f"mod_arrival_min_periods_{label}", measure.worst(arrival, "min"))
    return counts, moduli, slack


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--wire", default=WIRE_LOAD,
                        help=f"wire load on every local net, {WIRE_LOAD} unless given, e.g. 0.30f")
    args = parser.parse_args()
    setup = Setup(LEAVES, corner=args.corner, folder=args.dir, wire=args.wire)

    # measure the top band and the ring's edges
    top, rise, fall = measure_ring(setup)
    if top <= 4.0e9:
        raise BenchError(f"top band at {top / 1e9:.3f} GHz, not above 4.0 GHz, so 2.0 to 4.0 GHz is not covered")

    # characterise the retiming flop
    timing = characterise_flop(setup, rise, fall)

    # count at 2.0 GHz and at the top frequency
    runs = (("2g", LOW_FREQUENCY, LOW_SEQUENCE, figures.reachable_moduli(*LOW_MULTIPLES)),
            ("top", top, TOP_SEQUENCE, range(8, 32)))
    counts, moduli, slack = [], [], []
    for label, frequency, sequence, moduli_wanted in runs:
        table = count(setup, label, frequency, rise, fall, sequence)
        run_counts, run_moduli, run_slack = analyse(setup, label, frequency, table, timing, sequence,
                                                    moduli_wanted)
        counts.append(run_counts)
        moduli.append(run_moduli)
        slack += run_slack

    report("top_frequency_ghz", top / 1e9)
    report("ring_rise_fraction", rise)
    report("ring_fall_fraction", fall)
    for direction in ("rise", "fall"):
        setup_time, hold_time, delay = timing[direction]
        report(f"retime_setup_{direction}_ps", setup_time * 1e12)
        report(f"retime_hold_{direction}_ps", hold_time * 1e12)
        report(f"retime_clock_to_q_{direction}_ps", delay * 1e12)
    report("cpu_s", sum(setup.cpu.values()))
    report("count_errors", figures.count_errors(np.concatenate(counts), np.concatenate(moduli)))
    report("retime_slack_ps", measure.worst(slack, "min") * 1e12)


if __name__ == "__main__":
    run_main(main)

#!/usr/bin/env python3
"""Detector, pump, filter, bias, preset, arbiter and lock sampler bench"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kerfrac import bias_figures, icp_table, measure, pump, spur, waves  # noqa: E402
from kerfrac.bench import ANALOG, BenchError, Setup, progress, report, run_main, load_bench  # noqa: E402

LEAVES = ["bias", "pfd", "cp_amp", "lf", "vset", "bbpd", "lockdet", "vco_stage", "vco_tap", "d2s", "div23", "retime_ff"]
PARENTS = ["cp"]
RAMP = 1.0e-9
FREF = 250e6
TREF = 1 / FREF
TARGET_HZ = 4.0e9
N_RATIO = 16

# Mismatch run
SEEDS = range(1, 21)
SIGMA = 0.010
SEEDED_CELLS = ("bias", "pfd", "cp_amp", "cp", "bbpd")

# Pump pulses: both on for 0.5 and 1 ns, then down alone for 0.1 and 0.2 ns
BOTH = ((0.2e-9, 0.5e-9), (1.0e-9, 1.0e-9))
ALONE = ((2.5e-9, 0.1e-9), (3.5e-9, 0.2e-9))
PUMP_MARKS = (0.15e-9, 0.9e-9, 2.2e-9, 3.2e-9, 4.4e-9)
SEED_PULSE = (0.1e-9, 0.6e-9)

# Arbiter leads of FB on REF, ps, one decision each
LEADS = (0.6, -0.6, 0.4, -0.4, 0.2, -0.2, 0.1, -0.1, 0.05, -0.05)
ARBITER_PERIOD = 1e-9

# Run the arbiter decks at 1 ps, because the leads that bracket a flip are read from the
# simulated REF and FB edges, and against 0.5 ps they move by up to 0.04 ps at 1.5 ps and
# 0.08 ps at 2 ps, but 0.02 ps at 1 ps. 2 ps also collapsed at ff in 9 of 20 seeds.
ARBITER_STEPS = ("1p", "0.5p")

# Ring runs for the oscillator gain
BAND_RATIO = 1.13
FIRST_BAND = 13
# The ring collapses a 2 ps step at ff (see the oscillator bench), so its runs start at that bench's first step
RING_STEPS = (1.25e-12, 1e-12, 0.5e-12)
GAIN_SPREAD = 0.03

# Detector run: FB offset each reference cycle; the last cycle is the range case
OFFSETS = (0.0, 0.0, -200e-12, 0.0, 200e-12, 3.5e-9)
LATE = 3.5e-9

# The detector's flops are static and so have two DC states; start both cleared
START_STATE = ".ic v(xpfd.do_up_b)={vdd} v(xpfd.do_dn_b)={vdd}\n"

# Lock run length in reference cycles
LOCK_CYCLES = 4

# Preset levels in the order of the cell's hold ports, as shares of vdd
VSET_LEVELS = {"mid": 0.5, "high": 0.7, "low": 0.3}

# Bias over the supply: a start from zero to the low end, then a slow sweep to the high end
SUPPLY_LOW = 0.665
SUPPLY_NOMINAL = 0.700
SUPPLY_HIGH = 0.735
SUPPLY_POINTS = 15
SUPPLY_SETTLE = 0.002

DRIVER = """
* kit inverter pair standing in for a pad driver or a logic output, on its own supply
.subckt bench_driver a y vdd vss
Nn1 m a vss vss nmos_rvt l=20n nfin=3
Np1 m a vdd vdd pmos_rvt l=20n nfin=3
Nn2 y m vss vss nmos_rvt l=20n nfin=3
Np2 y m vdd vdd pmos_rvt l=20n nfin=3
.ends bench_driver
"""

# Control gate load of the ring, four stages of 132 fins at 40 nm
RING_LOAD = "Nring_load 0 vctrl 0 0 nmos_slvt l=40n nfin=528\n"


def preamble(setup, title, ramp=None, cells=None):
    """Deck start: title, models, cells, drivers and the supply.

    With a ramp the supply rises from zero. Without one the run starts from the
    operating point at full supply, which settles the pump's replica loop at once.
    """
    supply = f"pwl(0 0 {ramp} {setup.vdd})" if ramp else f"{setup.vdd}"
    if cells is None:
        cells = setup.preamble(parents=PARENTS)
    else:
        cells = f".include {setup.header}\n.param cwire={setup.wire}\n.include {cells}\n"
    return f"* {title}\n" + cells + DRIVER + f"Vdd vdd 0 {supply}\nVdrive vdrive 0 {supply}\n"


def seeded_cells(setup, seed):
    """Leaf and pump netlists with a delvtrand drawn for every transistor of the seeded cells."""
    text = setup.netlist.read_text() + "\n" + (ANALOG / "cp.sp").read_text()
    rng = np.random.default_rng(seed)
    lines = []
    cell = None
    for line in text.splitlines():
        opened = re.match(r"(?i)\s*\.subckt\s+(\w+)", line)
        if opened:
            cell = opened.group(1).lower()
        elif re.match(r"(?i)\s*\.ends", line):
            cell = None
        # Draw for every transistor, so that a device keeps its draw whichever cells are seeded
        if cell and re.match(r"N\w+\s", line):
            offset = rng.normal(0.0, SIGMA)
        if cell in SEEDED_CELLS and re.match(r"N\w+\s", line):
            device, _, comment = line.partition(" $ ")
            line = f"{device.rstrip()} delvtrand={offset:.6f}" + (f" $ {comment}" if comment else "")
        lines.append(line)
    path = setup.folder / f"cells_seed{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def pwl_pulses(vdd, pulses, edge=10e-12):
    """PWL text for rectangular pulses given as (start, width) in seconds."""
    points = ["0 0"]
    for start, width in pulses:
        points += [f"{start:.6g} 0", f"{start + edge:.6g} {vdd}",
                   f"{start + width:.6g} {vdd}", f"{start + width + edge:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def measures(log, names):
    """Values of the named meas lines; any missing or failed one is an error."""
    values = {}
    for name in names:
        if re.search(rf"(?m)^\s*meas\s+\w+\s+{name}\s.*failed", log) or re.search(rf"(?im)error:\s*measure\s+{name}\b", log):
            raise BenchError(f"measurement {name} failed")
        found = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
        if not found:
            raise BenchError(f"measurement {name} missing")
        values[name] = float(found.group(1))
        if not math.isfinite(values[name]):
            raise BenchError(f"measurement {name} not finite")
    return values


def control(stop, step, lines, uic=False):
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption method=trap\n"
            f"tran {step} {stop}{' uic' if uic else ''}\n" + "\n".join(lines) + "\n.endc\n.end\n")


# Shunt to ground on every node, for decks whose operating point fails. At 1 TOhm it adds
# under 1 pA a node, against pump currents of microamperes.
SHUNT = ".options rshunt=1e12"


def with_shunt(deck):
    if deck.count("\n.control") != 1:
        raise BenchError("deck has no single .control line for the shunt option")
    return deck.replace("\n.control", f"\n{SHUNT}\n.control")


def retry(setup, name, make_deck, outputs=(), steps=("2p", "1p", "0.5p")):
    """Run a deck at the first largest step, and again shorter if the step collapses.

    The kit's models can return NaN on a Newton iterate of the operating point, which no
    shorter step mends, so a deck whose operating point fails runs once more with SHUNT.
    """
    shunt = False
    for step in steps:
        while True:
            try:
                deck = make_deck(step)
                return setup.run(name, with_shunt(deck) if shunt else deck, outputs=outputs)
            except BenchError as error:
                text = str(error).lower()
                if "op failed" in text and not shunt:
                    shunt = True
                    setup.cpu[f"{name}_without_shunt"] = setup.cpu.get(name, 0.0)
                    progress(f"{name}: no operating point, run again with {SHUNT}")
                    continue
                if "timestep too small" not in text or step == steps[-1]:
                    raise
                setup.cpu[f"{name}_at_{step}"] = setup.cpu.get(name, 0.0)
                progress(f"{name}: the step collapsed at a largest step of {step}, run again shorter")
                break
    raise BenchError(f"{name}: no step given")


def figure(function, *args):
    """Call a figure function of kerfrac, its refusal of bad input raised as a bench error."""
    try:
        return function(*args)
    except ValueError as error:
        raise BenchError(f"{function.__name__}: {error}") from None


def static_inputs(vdd, names_values):
    """Static logic inputs through bench drivers."""
    text = ""
    for name, value in names_values:
        text += f"V{name} {name}_src 0 {vdd if value else 0}\nX{name}_drive {name}_src {name} vdrive 0 bench_driver\n"
    return text


def icp_bits(icp):
    return [(f"icp{k}", (icp >> k) & 1) for k in range(4)]


# ---------------------------------------------------------------- oscillator gain

def ring_frequencies(vco, setup, band, levels, guess):
    """Ring frequencies at several control voltages, stepped in one run of one band.

    A collapsed step is run again with shorter steps, because a long step across a
    switching edge can leave the kit's models unable to converge.
    """
    name = f"ring_band{band}_" + "_".join(f"{round(v * 1000)}" for v in levels)
    for step in RING_STEPS:
        try:
            return vco.Sweep(setup, step=step).staircase(band, levels, [guess] * len(levels), name)
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or step == RING_STEPS[-1]:
                raise
            progress(f"{name}: the step collapsed at {step * 1e12:.1f} ps, run again shorter")
    raise BenchError(f"{name}: no step given")


def oscillator_gain(setup):
    """Band for 4.0 GHz, its control voltage and its gain from two ring levels.

    Each band of the walk runs at two levels GAIN_SPREAD either side of mid control, so the
    run that picks the band also gives its gain. A second run about the estimate is made
    only when the estimate lies farther than GAIN_SPREAD from the levels' middle.
    """
    vco = load_bench("vco")
    low, high = 0.2, setup.vdd - 0.2
    middle = (low + high) / 2
    levels = [middle - GAIN_SPREAD, middle + GAIN_SPREAD]
    seen = {}
    band = FIRST_BAND
    while band not in seen:
        seen[band] = ring_frequencies(vco, setup, band, levels, TARGET_HZ)
        centre = math.sqrt(seen[band][0] * seen[band][1])
        progress(f"band {band}: {centre / 1e9:.3f} GHz about {middle:.3f} V")
        step = round(math.log(TARGET_HZ / centre) / math.log(BAND_RATIO))
        band = max(0, min(15, band + step))
    band = min(seen, key=lambda b: abs(math.log(TARGET_HZ / math.sqrt(seen[b][0] * seen[b][1]))))

    # Straight line through the two levels, once more about the estimate if it lies outside them
    freqs = seen[band]
    for attempt in range(2):
        kvco = (freqs[1] - freqs[0]) / (levels[1] - levels[0])
        if not kvco > 0:
            raise BenchError(f"band {band}: frequency does not rise with VCTRL ({freqs})")
        vctrl = levels[0] + (TARGET_HZ - freqs[0]) / kvco
        progress(f"band {band}: {freqs[0] / 1e9:.4f} and {freqs[1] / 1e9:.4f} GHz at "
                 f"{levels[0]:.3f} and {levels[1]:.3f} V, Kvco {kvco / 1e9:.3f} GHz/V, 4.0 GHz at {vctrl:.4f} V")
        guess = (levels[0] + levels[1]) / 2
        if abs(vctrl - guess) < GAIN_SPREAD or attempt == 1:
            break
        guess = min(max(vctrl, low), high)
        levels = [guess - GAIN_SPREAD, guess + GAIN_SPREAD]
        freqs = ring_frequencies(vco, setup, band, levels, TARGET_HZ)
    if not low <= vctrl <= high:
        raise BenchError(f"4.0 GHz needs VCTRL {vctrl:.3f} V in band {band}, outside the control window")
    return band, vctrl, kvco


# ---------------------------------------------------------------- pump

def pump_lines(vdd, icp, enable, levels, suffixes):
    """Pumps, one per control level, each with its own bias and ideal VCTRL source."""
    text = static_inputs(vdd, [("en", enable)] + icp_bits(icp))
    for level, suffix in zip(levels, suffixes):
        text += (f"Xbias{suffix} isnk{suffix} vdd 0 bias\n"
                 f"Xcp{suffix} up upb dn dnb en icp3 icp2 icp1 icp0 isnk{suffix} vctrl{suffix} vdd 0 cp\n"
                 f"Vctrl{suffix} vctrl{suffix} 0 {level:.5f}\n")
    return text


def pulse_sources(vdd, up, down):
    """UP and DN with their complements, each through its own bench driver."""
    return f"""
Vup up_src 0 {pwl_pulses(vdd, up)}
Vdn dn_src 0 {pwl_pulses(vdd, down)}
Bupb upb_src 0 v={vdd}-v(up_src)
Bdnb dnb_src 0 v={vdd}-v(dn_src)
Xup_drive up_src up vdrive 0 bench_driver
Xupb_drive upb_src upb vdrive 0 bench_driver
Xdn_drive dn_src dn vdrive 0 bench_driver
Xdnb_drive dnb_src dnb vdrive 0 bench_driver
"""


def pump_run(setup, icp, vctrl, enable=True):
    """Up and down currents (A) from charge differences, which cancel the switching edges,
    and the average current into VCTRL over the pulses. Starts from the operating point."""
    vdd = setup.vdd
    name = f"pump_icp{icp}_{round(vctrl * 1000)}mv" + ("" if enable else "_off")
    deck = preamble(setup, f"pump at icp {icp}, vctrl {vctrl:.3f}")
    deck += pulse_sources(vdd, BOTH, BOTH + ALONE)
    deck += pump_lines(vdd, icp, enable, [vctrl], [""])
    lines = ["let charge = integ(i(Vctrl))"]
    lines += [f"meas tran q{k} find charge at={t:.6g}" for k, t in enumerate(PUMP_MARKS)]
    lines += [f"meas tran vdump find v(xcp.vdump) at={PUMP_MARKS[0]:.6g}",
              f"meas tran vsink find v(xcp.isink_cas) at={PUMP_MARKS[0]:.6g}",
              f"meas tran vsource find v(xcp.isource_cas) at={PUMP_MARKS[0]:.6g}"]
    log = retry(setup, name, lambda step: deck + control(PUMP_MARKS[-1] + 0.1e-9, step, lines))
    m = measures(log, [f"q{k}" for k in range(5)] + ["vdump", "vsink", "vsource"])
    current_up, current_down = figure(pump.currents_from_charges, [m[f"q{k}"] for k in range(5)],
                                      [width for _, width in BOTH], [width for _, width in ALONE])
    if enable:
        progress(f"{name}: dump {1e3 * (m['vdump'] - vctrl):+.1f} mV from VCTRL, sink at {m['vsink']:.3f} V, "
                 f"source at vdd - {vdd - m['vsource']:.3f} V")
        if abs(m["vdump"] - vctrl) > 0.05:
            raise BenchError(f"{name}: replica loop not settled, dump at {m['vdump']:.4f} V")
    # The first pulses charge the floating switch nodes once, so the average starts after them
    average = (m["q4"] - m["q1"]) / (PUMP_MARKS[4] - PUMP_MARKS[1])
    return current_up, current_down, average


def pump_current(setup, icp):
    """Up and down currents in amperes at VCTRL = vdd/2."""
    current_up, current_down, _ = pump_run(setup, icp, setup.vdd / 2)
    return current_up, current_down


def seeded_mismatch(setup, seed, icp, levels, current):
    """Up minus down current over the mean, at each control level, for one mismatch seed.

    Both switches are held on together and the current into VCTRL is averaged near the
    end of the pulse, once the switching edges have settled.
    """
    vdd = setup.vdd
    cells = seeded_cells(setup, seed)
    suffixes = [f"_{k}" for k in range(len(levels))]
    deck = preamble(setup, f"pump mismatch, seed {seed}", cells=cells)
    deck += pulse_sources(vdd, [SEED_PULSE], [SEED_PULSE])
    deck += pump_lines(vdd, icp, 1, levels, suffixes)
    start, width = SEED_PULSE
    lines = [f"meas tran net{suffix} avg i(Vctrl{suffix}) from={start + width - 0.25e-9:.6g} to={start + width - 0.05e-9:.6g}"
             for suffix in suffixes]
    log = retry(setup, f"mismatch_seed{seed}", lambda step: deck + control(start + width, step, lines))
    m = measures(log, [f"net{suffix}" for suffix in suffixes])
    return [m[f"net{suffix}"] / current for suffix in suffixes]


# ---------------------------------------------------------------- arbiter

def arbiter_offset(setup, cells=None, name="arbiter"):
    """FB lead at which EARLY flips, from one run of decisions with FB stepping about REF."""
    vdd = setup.vdd
    period = ARBITER_PERIOD
    edges = [0.3e-9 + k * period for k in range(len(LEADS))]
    deck = preamble(setup, "arbiter offset", cells=cells)
    deck += f"""
Vref ref_src 0 {pwl_pulses(vdd, [(t, period / 2) for t in edges])}
Vfb fb_src 0 {pwl_pulses(vdd, [(t - lead * 1e-12, period / 2) for t, lead in zip(edges, LEADS)])}
Xref_drive ref_src ref vdrive 0 bench_driver
Xfb_drive fb_src fb vdrive 0 bench_driver
Xbbpd ref fb early vdd 0 bbpd
* logic input stand-in, one gate of 2 fins
Nload_p early_load early vdrive vdrive pmos_lvt l=20n nfin=2
Nload_n early_load early 0 0 nmos_lvt l=20n nfin=2
"""
    lines = [f"meas tran early{k} find v(early) at={t + 0.9 * period:.6g}" for k, t in enumerate(edges)]
    lines += [f"meas tran skew{k} trig v(fb) val={vdd / 2} rise={k + 1} targ v(ref) val={vdd / 2} rise={k + 1}"
              for k in range(len(edges))]
    names = [f"early{k}" for k in range(len(edges))] + [f"skew{k}" for k in range(len(edges))]
    log = retry(setup, name, lambda step: deck + control(edges[-1] + period, step, lines), steps=ARBITER_STEPS)
    m = measures(log, names)
    decisions = [(m[f"skew{k}"], figure(pump.logic_level, m[f"early{k}"], vdd,
                                        f"{name}: EARLY at a lead of {m[f'skew{k}'] * 1e12:.2f} ps"))
                 for k in range(len(edges))]
    return figure(pump.arbiter_threshold, decisions)


# ---------------------------------------------------------------- detector and lock sampler

def detector_run(setup, icp):
    """Reset pulse, lock sampler decisions and the range case with FB 3.5 ns late."""
    vdd = setup.vdd
    edges = [0.3e-9 + k * TREF for k in range(len(OFFSETS))]
    fb = [(t + offset, TREF / 2) for t, offset in zip(edges, OFFSETS)]
    deck = preamble(setup, "detector and lock sampler")
    deck += f"""
Vref ref_src 0 {pwl_pulses(vdd, [(t, TREF / 2) for t in edges])}
Vfb fb_src 0 {pwl_pulses(vdd, fb)}
Xref_drive ref_src ref vdrive 0 bench_driver
Xfb_drive fb_src fb vdrive 0 bench_driver
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xbias isnk vdd 0 bias
Xcp up upb dn dnb en icp3 icp2 icp1 icp0 isnk vctrl vdd 0 cp
Vctrl vctrl 0 {vdd / 2}
Xbbpd ref fb early vdd 0 bbpd
Xlockdet ref fb up dn phase_ok vdd 0 lockdet
* logic input stand-ins, one gate of 2 fins each
Nload1_p ok_load phase_ok vdrive vdrive pmos_lvt l=20n nfin=2
Nload1_n ok_load phase_ok 0 0 nmos_lvt l=20n nfin=2
Nload2_p early_load early vdrive vdrive pmos_lvt l=20n nfin=2
Nload2_n early_load early 0 0 nmos_lvt l=20n nfin=2
{START_STATE.format(vdd=vdd)}""" + static_inputs(vdd, [("en", 1)] + icp_bits(icp))
    half = vdd / 2
    last = len(OFFSETS)
    lines = ["let charge = integ(i(Vctrl))"]
    lines += [f"meas tran ok{k} find v(phase_ok) at={t + 3.0e-9:.6g}" for k, t in enumerate(edges[:-1])]
    lines += [f"meas tran up_rise when v(up)={half} rise=2",
              f"meas tran up_fall when v(up)={half} fall=2",
              f"meas tran dn_rise when v(dn)={half} rise=2",
              f"meas tran dn_fall when v(dn)={half} fall=2",
              f"meas tran up_first when v(up)={half} rise=1",
              f"meas tran dn_first when v(dn)={half} rise=1",
              f"meas tran late_up_start when v(up)={half} rise={last}",
              f"meas tran late_dn_start when v(dn)={half} rise={last}",
              f"meas tran late_up trig v(up) val={half} rise={last} targ v(up) val={half} fall={last}",
              f"meas tran late_dn trig v(dn) val={half} rise={last} targ v(dn) val={half} fall={last}",
              f"meas tran late_q0 find charge at={edges[-1] - 0.1e-9:.6g}",
              f"meas tran late_q1 find charge at={edges[-1] + 3.9e-9:.6g}",
              f"meas tran sample_delay trig v(ref) val={half} rise=2 targ v(xlockdet.di_ref_late) val={half} rise=2",
              f"meas tran supply avg i(Vdd) from={edges[0]:.6g} to={edges[2]:.6g}"]
    names = [f"ok{k}" for k in range(len(edges) - 1)]
    names += ["up_first", "dn_first", "late_up_start", "late_dn_start", "up_rise", "up_fall", "dn_rise", "dn_fall", "late_up", "late_dn", "late_q0", "late_q1",
              "sample_delay", "supply"]
    log = retry(setup, "detector", lambda step: deck + control(edges[-1] + 3.95e-9, step, lines))
    m = measures(log, names)

    # Check that each pulse came from the edge it belongs to
    expected = {"up_first": edges[0], "dn_first": edges[0] + OFFSETS[0],
                "late_up_start": edges[-1], "late_dn_start": edges[-1] + LATE}
    for key, at in expected.items():
        if not at < m[key] < at + 0.2e-9:
            raise BenchError(f"detector: {key} at {m[key] * 1e9:.3f} ns, expected just after {at * 1e9:.3f} ns")

    # Sampler decisions, the first cycle left out as start-up
    wrong = figure(pump.lock_window_errors, [m[f"ok{k}"] for k in range(len(OFFSETS) - 1)], OFFSETS[:-1], vdd)
    overlap = figure(pump.reset_pulse, m["up_rise"], m["up_fall"], m["dn_rise"], m["dn_fall"])
    return {"reset": overlap, "wrong": wrong, "late_up": m["late_up"], "late_dn": m["late_dn"],
            "late_charge": m["late_q1"] - m["late_q0"], "sample_delay": m["sample_delay"],
            "power": -m["supply"] * vdd}


# ---------------------------------------------------------------- lock and reference spur

def lock_run(setup, icp, vctrl, kvco):
    """Detector, pump and filter in lock at 4.0 GHz, REF and FB aligned; spur from the VCTRL ripple."""
    vdd = setup.vdd
    edges = [0.3e-9 + k * TREF for k in range(LOCK_CYCLES + 1)]
    stop = edges[-1] + 0.05e-9
    name = "lock"
    deck = preamble(setup, f"lock at 4.0 GHz, icp {icp}")
    deck += f"""
Vref ref_src 0 {pwl_pulses(vdd, [(t, TREF / 2) for t in edges])}
Vfb fb_src 0 {pwl_pulses(vdd, [(t, TREF / 2) for t in edges])}
Xref_drive ref_src ref vdrive 0 bench_driver
Xfb_drive fb_src fb vdrive 0 bench_driver
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xbias isnk vdd 0 bias
Xcp up upb dn dnb en icp3 icp2 icp1 icp0 isnk vctrl vdd 0 cp
Xlf vctrl 0 lf
Xvset hold hold_high hold_low vctrl vdd 0 vset
Xbbpd ref fb early vdd 0 bbpd
Xlockdet ref fb up dn phase_ok vdd 0 lockdet
{RING_LOAD}.ic v(vctrl)={vctrl:.5f} v(xlf.vc1)={vctrl:.5f}
{START_STATE.format(vdd=vdd)}""" + static_inputs(vdd, [("en", 1), ("hold", 0), ("hold_high", 0), ("hold_low", 0)] + icp_bits(icp))
    lines = [f"wrdata {name}.txt v(vctrl) v(ref) v(fb)"]
    retry(setup, name, lambda step: deck + control(stop, step, lines), outputs=[f"{name}.txt"])
    try:
        data = waves.read(setup.folder / f"{name}.txt", ["v(vctrl)", "v(ref)", "v(fb)"])
    except ValueError as error:
        raise BenchError(str(error)) from None
    t = data["time"]
    if t[-1] < 0.999 * stop:
        raise BenchError(f"{name}: the run ended at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    ref = measure.crossings(t, data["v(ref)"], vdd / 2)
    fb = measure.crossings(t, data["v(fb)"], vdd / 2)
    if ref.size != LOCK_CYCLES + 1 or fb.size != ref.size:
        raise BenchError(f"{name}: {ref.size} REF and {fb.size} FB edges, {LOCK_CYCLES + 1} expected")
    skew = measure.worst(np.abs(fb - ref), "max")
    if skew > 2e-12:
        raise BenchError(f"{name}: FB is {skew * 1e12:.2f} ps from REF, not aligned")
    vc = data["v(vctrl)"]
    drift = vc[-1] - vctrl
    if abs(drift) > 0.02:
        raise BenchError(f"{name}: VCTRL moved {drift * 1e3:.1f} mV from the lock point")
    level, amplitude = spur.vctrl_spur_dbc(t, vc, ref, kvco)
    window = (t >= ref[-2]) & (t <= ref[-1])
    ripple = float(vc[window].max() - vc[window].min())
    per_cycle = float(np.interp(ref[-1], t, vc) - np.interp(ref[-2], t, vc))
    return level, amplitude, ripple, per_cycle


# ---------------------------------------------------------------- bias and preset

# A supply ramp whose 2 ns step collapses at the instant the bias snaps on, as the bias's
# first start-up did at ss_cold and ff_rc_high, runs again at 1 ns and then 0.5 ns
BIAS_STEPS = ("2n", "1n", "0.5n")

# Drain current of the bias's start-up device, an operating value of the kit's model
START_DEVICE = "@n.xbias.nnstart[ids]"


def bias_start(setup):
    """Reference current into the pump after a 1 us supply ramp, and when it came up."""
    ramp = 1e-6
    deck = preamble(setup, "bias start-up", ramp=ramp)
    deck += """
Xbias isnk vdd 0 bias
Vsense isnk isnk_pump 0
Xcp 0 vdd 0 vdd 0 0 0 0 0 isnk_pump vctrl vdd 0 cp
Xlf vctrl 0 lf
"""
    lines = ["meas tran bias_current find i(Vsense) at=2u",
             "meas tran start when i(Vsense)=-5u fall=1",
             "meas tran start_vdd find v(vdd) when i(Vsense)=-5u fall=1"]
    log = retry(setup, "bias_start", lambda step: deck + control(2.05e-6, step, lines), steps=BIAS_STEPS)
    m = measures(log, ["bias_current", "start", "start_vdd"])
    return m["bias_current"], m["start_vdd"]


def bias_supply(setup):
    """Reference current into the pump and current of the start-up device over the supply's range.

    The supply rises from zero to SUPPLY_LOW in 1 us and holds, crosses to SUPPLY_HIGH in 1 us,
    which the bias follows within nanoseconds, and at the end steps back to SUPPLY_LOW in 10 ps,
    after which the current must settle to its value there without ringing.
    """
    start, sweep, stop = 1.5e-6, 1e-6, 2.65e-6
    step_at = start + sweep + 0.1e-6
    times = [start + sweep * k / (SUPPLY_POINTS - 1) for k in range(SUPPLY_POINTS)]
    supplies = [SUPPLY_LOW + (SUPPLY_HIGH - SUPPLY_LOW) * k / (SUPPLY_POINTS - 1) for k in range(SUPPLY_POINTS)]
    deck = f"""* bias over the supply
{setup.preamble(parents=PARENTS)}
Vdd vdd 0 pwl(0 0 1u {SUPPLY_LOW} {start:.6g} {SUPPLY_LOW} {start + sweep:.6g} {SUPPLY_HIGH} {step_at:.6g} {SUPPLY_HIGH} {step_at + 10e-12:.6g} {SUPPLY_LOW})
Xbias isnk vdd 0 bias
Vsense isnk isnk_pump 0
Xcp 0 vdd 0 vdd 0 0 0 0 0 isnk_pump vctrl vdd 0 cp
Xlf vctrl 0 lf
"""
    lines = []
    for k, at in enumerate(times):
        lines += [f"meas tran supply{k} find v(vdd) at={at:.6g}",
                  f"meas tran current{k} find i(Vsense) at={at:.6g}",
                  f"meas tran startup{k} find {START_DEVICE} at={at:.6g}"]
    lines += [f"meas tran settled find i(Vsense) at={stop:.6g}",
              f"meas tran ringing pp i(Vsense) from={stop - 20e-9:.6g} to={stop:.6g}"]

    def make_deck(step):
        return deck + (".control\nset num_threads=1\noption method=trap\n"
                       f"save all {START_DEVICE}\ntran {step} {stop:.6g}\n" + "\n".join(lines) + "\n.endc\n.end\n")

    log = retry(setup, "bias_supply", make_deck, steps=BIAS_STEPS)
    names = [f"{kind}{k}" for k in range(SUPPLY_POINTS) for kind in ("supply", "current", "startup")]
    m = measures(log, names + ["settled", "ringing"])

    # Check the sweep and the settling before any figure
    found = [m[f"supply{k}"] for k in range(SUPPLY_POINTS)]
    if measure.worst([abs(f - s) for f, s in zip(found, supplies)], "max") > 1e-4:
        raise BenchError(f"bias_supply: supply {found} at the sweep points, {supplies} expected")
    currents = [m[f"current{k}"] for k in range(SUPPLY_POINTS)]
    low = abs(currents[0])
    if abs(abs(m["settled"]) / low - 1) > SUPPLY_SETTLE or m["ringing"] / low > SUPPLY_SETTLE:
        raise BenchError(f"bias_supply: 50 ns after the step to {SUPPLY_LOW} V the current is "
                         f"{abs(m['settled']) * 1e6:.4f} uA against {low * 1e6:.4f} uA, "
                         f"{m['ringing'] * 1e9:.2f} nA peak to peak over the last 20 ns")
    startup = [m[f"startup{k}"] for k in range(SUPPLY_POINTS)]
    progress(f"bias: {abs(currents[0]) * 1e6:.4f}, {abs(currents[SUPPLY_POINTS // 2]) * 1e6:.4f} and "
             f"{abs(currents[-1]) * 1e6:.4f} uA at {supplies[0]:.3f}, {supplies[SUPPLY_POINTS // 2]:.3f} and "
             f"{supplies[-1]:.3f} V; start-up device {measure.worst([abs(i) for i in startup], 'max') * 1e9:.3f} nA "
             f"at most; back at {SUPPLY_LOW} V after a 10 ps step, {abs(m['settled']) * 1e6:.4f} uA")
    spread = figure(bias_figures.supply_spread_pct, supplies, currents, SUPPLY_NOMINAL)
    share = figure(bias_figures.startup_share_pct, startup, currents)
    return spread, share


def vset_holds(level, hold, idle):
    """HOLD, HOLD_HIGH and HOLD_LOW of the preset: the named level's on hold, the others on idle."""
    return " ".join(hold if port == level else idle for port in VSET_LEVELS)


def vset_settle(setup, level, start_high):
    """VCTRL less the level's target 100 ns after its hold rises, from a rail, with the filter on it."""
    vdd = setup.vdd
    initial = vdd if start_high else 0.0
    rail = "vdd" if start_high else "ground"
    deck = preamble(setup, f"preset {level} level from {rail}")
    deck += f"""
Vhold hold_src 0 pwl(0 0 2n 0 2.02n {vdd})
Xhold_drive hold_src hold vdrive 0 bench_driver
Xvset {vset_holds(level, "hold", "idle")} vctrl vdd 0 vset
Xlf vctrl 0 lf
.ic v(vctrl)={initial} v(xlf.vc1)={initial}
""" + static_inputs(vdd, [("idle", 0)])
    lines = [f"meas tran hold_rise when v(hold)={vdd / 2} rise=1",
             "meas tran vctrl_100 find v(vctrl) at=102.1n"]
    # Start at 5 ps: the solver stalled on the HOLD edge at 100 ps at tt and at 20 ps at ff
    log = retry(setup, f"vset_{level}_from_{rail}", lambda step: deck + control(103e-9, step, lines),
                steps=("5p", "1p"))
    m = measures(log, ["hold_rise", "vctrl_100"])
    return m["vctrl_100"] - VSET_LEVELS[level] * vdd


def vset_level(setup):
    """Held level less its target for each hold, without the filter, from the operating point."""
    vdd = setup.vdd
    deck = preamble(setup, "preset static levels")
    deck += static_inputs(vdd, [("on", 1), ("off", 0)])
    deck += "".join(f"Xvset_{level} {vset_holds(level, 'on', 'off')} v{level} vdd 0 vset\n" for level in VSET_LEVELS)
    lines = [f"meas tran level_{level} find v(v{level}) at=9n" for level in VSET_LEVELS]
    log = setup.run("vset_level", deck + control(10e-9, "50p", lines))
    m = measures(log, [f"level_{level}" for level in VSET_LEVELS])
    return {level: m[f"level_{level}"] - share * vdd for level, share in VSET_LEVELS.items()}


def vset_leak(setup):
    """Current into the preset with all three holds low at both ends of the control window."""
    vdd = setup.vdd
    deck = preamble(setup, "preset leakage")
    deck += f"""
Vhold hold_src 0 0
Xhold_drive hold_src hold vdrive 0 bench_driver
Xvset_low hold hold hold vlow vdd 0 vset
Xvset_high hold hold hold vhigh vdd 0 vset
Vlow vlow 0 0.2
Vhigh vhigh 0 {vdd - 0.2}
"""
    lines = ["meas tran leak_low find i(Vlow) at=9n", "meas tran leak_high find i(Vhigh) at=9n"]
    log = setup.run("vset_leak", deck + control(10e-9, "50p", lines))
    m = measures(log, ["leak_low", "leak_high"])
    return measure.worst([abs(m["leak_low"]), abs(m["leak_high"])], "max")


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    setup = Setup(LEAVES, corner=args.corner, folder=args.dir)
    vdd = setup.vdd
    window = [0.2, vdd / 2, vdd - 0.2]
    progress(f"corner {setup.corner}, vdd {vdd} V, run folder {setup.folder}")

    # Measure the ring's gain at 4.0 GHz
    progress("ring: band for 4.0 GHz and its gain")
    band, vctrl_lock, kvco = oscillator_gain(setup)
    report("kvco_ghz_per_v", kvco / 1e9)
    report("vctrl_lock_v", vctrl_lock)

    # Take ICP from the logic's table at the band and N of the lock run
    icp = icp_table.icp(band, N_RATIO)
    progress(f"ICP {icp} from the logic's table for band {band}, N {N_RATIO}")
    report("icp_code", icp)

    # Pump over the control window at that code, and the off state
    currents = {v: pump_run(setup, icp, v) for v in window}
    current = (currents[vdd / 2][0] + currents[vdd / 2][1]) / 2
    unit = figure(pump.unit_current, currents[vdd / 2][0], currents[vdd / 2][1], icp)
    progress(f"unit {unit * 1e6:.3f} uA at ICP {icp}")
    report("icp_up_ua", currents[vdd / 2][0] * 1e6)
    report("icp_dn_ua", currents[vdd / 2][1] * 1e6)
    mismatch = {v: figure(pump.mismatch_pct, u, d) for v, (u, d, _) in currents.items()}
    for v, value in mismatch.items():
        progress(f"mismatch at {v:.3f} V: {value:+.3f}%")
    report("mismatch_pct", measure.worst(mismatch, "abs"))
    _, _, off_current = pump_run(setup, icp, vdd / 2, enable=False)
    report("cp_off_na", abs(off_current) * 1e9)

    # Detector: reset pulse, lock sampler window and the range case
    progress("detector and lock sampler")
    detector = detector_run(setup, icp)
    reset = detector["reset"]
    report("reset_pulse_ps", reset * 1e12)
    net = figure(pump.net_pump_time, detector["late_up"], detector["late_dn"])
    progress(f"FB {LATE * 1e9:.1f} ns late: UP {detector['late_up'] * 1e9:.3f} ns, DN {detector['late_dn'] * 1e9:.3f} ns")
    report("late_pump_ns", net * 1e9)
    report("late_charge_pct", figure(pump.late_charge_pct, detector["late_charge"], currents[vdd / 2][0], LATE))
    wrong = detector["wrong"]
    report("phase_ok_wrong_on_time", wrong["on_time"])
    report("phase_ok_wrong_early", wrong["early"])
    report("phase_ok_wrong_late", wrong["late"])
    report("lockdet_sample_ps", detector["sample_delay"] * 1e12)
    report("power_uw", detector["power"] * 1e6)

    # Reference spur in lock
    progress(f"lock at 4.0 GHz: ICP {icp}, VCTRL {vctrl_lock:.4f} V, {LOCK_CYCLES} reference cycles")
    level, amplitude, ripple, per_cycle = lock_run(setup, icp, vctrl_lock, kvco)
    progress(f"VCTRL ripple {ripple * 1e3:.3f} mV peak to peak, {amplitude * 1e6:.1f} uV at 250 MHz, "
             f"drift {per_cycle * 1e6:.1f} uV a cycle taken off; spur by narrowband FM of the ripple")
    report("ref_spur_dbc", level)

    # Mismatch run: pump at three control levels and the arbiter, 20 seeds
    progress(f"mismatch at VCTRL {', '.join(f'{v:.3f}' for v in (window[0], vctrl_lock, window[-1]))} V: "
             f"delvtrand on every transistor of {', '.join(SEEDED_CELLS)}, "
             f"normal, sigma {SIGMA * 1e3:.0f} mV, seeds {SEEDS.start} to {SEEDS.stop - 1} (numpy default_rng)")
    nominal_arbiter, resolution = arbiter_offset(setup)
    progress(f"arbiter offset without mismatch {nominal_arbiter * 1e12:+.3f} ps (+-{resolution * 1e12:.3f})")
    offsets = []
    lock_offsets = []
    seeded_pump = []
    seeded_arbiter = []
    levels = [window[0], vctrl_lock, window[-1]]
    for seed in SEEDS:
        shares = seeded_mismatch(setup, seed, icp, levels, current)
        arbiter, resolution = arbiter_offset(setup, setup.folder / f"cells_seed{seed}.spice", f"arbiter_seed{seed}")
        total = figure(pump.static_offset, shares, reset, arbiter)
        seeded_pump.append(measure.worst(shares, "abs"))
        seeded_arbiter.append(arbiter)
        offsets.append(total)
        lock_offsets.append(figure(pump.static_offset, shares[1:2], reset, arbiter))
        progress(f"seed {seed:2d}: mismatch {', '.join(f'{100 * x:+.2f}' for x in shares)} %, "
                 f"arbiter {arbiter * 1e12:+.3f} ps (+-{resolution * 1e12:.3f}), offset {total * 1e12:.3f} ps")
    report("seed_mismatch_pct", 100 * measure.worst(seeded_pump, "abs"))
    report("seed_arbiter_ps", 1e12 * measure.worst(seeded_arbiter, "abs"))
    report("arbiter_offset_ps", 1e12 * measure.worst([abs(offset) for offset in seeded_arbiter], "max"))
    report("offset_ps", 1e12 * measure.worst(offsets, "max"))
    report("offset_lock_ps", 1e12 * measure.worst(lock_offsets, "max"))

    # Bias start-up and preset
    progress("bias start-up and preset")
    bias_current, start_vdd = bias_start(setup)
    report("bias_ua", abs(bias_current) * 1e6)
    report("bias_start_vdd", start_vdd)
    progress(f"bias over the supply, {SUPPLY_LOW} to {SUPPLY_HIGH} V")
    spread, share = bias_supply(setup)
    report("bias_supply_pct", spread)
    report("bias_startup_pct", share)

    # Settle each level from the far rail, the mid level from both
    progress("preset: settling with the filter, static levels and leakage")
    settles = {f"{level} from {'vdd' if high else 'ground'}": vset_settle(setup, level, high)
               for level, high in (("mid", False), ("mid", True), ("low", True), ("high", False))}
    progress("preset 100 ns after the hold: " + ", ".join(f"{key} {error * 1e3:+.2f} mV" for key, error in settles.items()))
    report("vset_error_mv", measure.worst([error * 1e3 for error in settles.values()], "abs"))
    levels = vset_level(setup)
    progress("preset static levels: " + ", ".join(f"{level} {error * 1e3:+.2f} mV" for level, error in levels.items()))
    report("vset_level_error_mv", measure.worst([abs(error) * 1e3 for error in levels.values()], "max"))
    report("vset_leak_na", vset_leak(setup) * 1e9)

    cpu = sum(setup.cpu.values())
    progress(f"ngspice CPU {cpu:.1f} s over {len(setup.cpu)} runs")
    report("cpu_s", cpu)


if __name__ == "__main__":
    run_main(main)

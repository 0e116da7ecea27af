"""Divider bench measurements"""

import math
import numbers
import pathlib

import numpy as np

from kerfrac import measure


def read_table(path, names, stop):
    """Columns of a wrdata table, checked for its names, finite values and stop time."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ValueError(f"{path.name}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path.name}: too few rows")
    header = lines[0].split()
    wanted = ["time"] + [name.lower() for name in names]
    if [name.lower() for name in header] != wanted:
        raise ValueError(f"{path.name}: columns {header}, expected {wanted}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path.name}: garbled ({error})") from None
    if data.shape[1] != len(wanted) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: garbled or not finite")

    # Drop a last row printed at the same time as the one before it. ngspice can end with a
    # step of a few attoseconds onto the stop time, and wrdata prints both times alike.
    if data.shape[0] > 2 and data[-1, 0] == data[-2, 0]:
        data = data[:-1]

    # A run that stopped early leaves a short table
    if data[-1, 0] < stop * (1 - 1e-6):
        raise ValueError(f"{path.name}: ends at {data[-1, 0]:.4g} s, before its stop time {stop:.4g} s")
    return {name: data[:, k] for k, name in enumerate(wanted)}


def ring_shape(time, node, vdd, span):
    """Frequency and the 20-80% rise and fall times, as fractions of the period, over the last span of a ring node."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    start = time[-1] - span
    rises = measure.crossings(time, node, 0.5 * vdd, "rise")
    rises = rises[rises > start]
    if rises.size < 4:
        raise ValueError(f"only {rises.size} ring edges in the last {span * 1e9:.2f} ns")
    frequency = measure.frequency(rises)
    period = 1 / frequency

    # Pair each 80% crossing with the 20% crossing before it, and the other way round for falls
    fractions = {}
    for edge, first_level, last_level in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
        first = measure.crossings(time, node, first_level * vdd, edge)
        last = measure.crossings(time, node, last_level * vdd, edge)
        times = []
        for end in last[last > start]:
            before = first[first < end]
            if before.size:
                times.append(end - before[-1])
        if len(times) < 3 or max(times) > period / 2:
            raise ValueError(f"ring {edge} edges not resolved")
        fractions[edge] = float(np.mean(times)) / period
    return frequency, fractions["rise"], fractions["fall"]


def flop_timing(time, clock, data, output, vdd, least=16, largest_gap=3e-12):
    """Setup, hold and settled clock to Q of a flop whose D steps near every other clock edge.

    Each step of D lands at its own offset from the nearest clock edge and holds
    through the next one, so every case starts from a settled Q. Setup is the least
    lead that still captures the new level within 1.1 times the settled clock to Q.
    Hold is the least lag that keeps the old level with Q moving less than 10% of
    the supply. The offsets must step by at most largest_gap. Returns a dict keyed
    by the direction of D ("rise", "fall") with (setup, hold, clock_to_q) in seconds.
    """
    half = 0.5 * vdd
    edges = measure.crossings(time, clock, half, "rise")
    if edges.size < 4:
        raise ValueError("too few clock edges")
    period = float(np.median(np.diff(edges)))
    result = {}
    for direction in ("rise", "fall"):
        cases = []
        for arrival in measure.crossings(time, data, half, direction):
            nearest = edges[np.argmin(np.abs(edges - arrival))]
            # skip power-up and the end of the run
            if nearest <= edges[1] or nearest + 0.9 * period > time[-1]:
                continue
            window = (time > nearest - period / 4) & (time < nearest + 0.9 * period)
            before = np.interp(nearest - period / 4, time, output) > half
            after = np.interp(nearest + 0.9 * period, time, output) > half
            moved = measure.crossings(time[window], output[window], half, direction)
            delay = moved[0] - nearest if moved.size else np.inf
            swing = np.abs(output[window] - output[window][0]).max()
            rising = direction == "rise"
            captured = before != rising and after == rising
            kept = before != rising and after != rising and swing < 0.1 * vdd
            cases.append((arrival - nearest, captured, delay, kept))
        if len(cases) < least:
            raise ValueError(f"{len(cases)} {direction} cases, at least {least} needed")
        cases.sort()
        offset = np.array([case[0] for case in cases])
        captured = np.array([case[1] for case in cases])
        delay = np.array([case[2] for case in cases])
        kept = np.array([case[3] for case in cases])
        if np.diff(offset).max() > largest_gap:
            raise ValueError(f"D {direction}: offsets step by up to {np.diff(offset).max() * 1e12:.1f} ps")

        # The earliest case must capture and the latest must keep, or the sweep missed the window
        settled = delay[0]
        good = captured & (delay < 1.1 * settled)
        if not good[0] or not kept[-1]:
            raise ValueError(f"D {direction}: the sweep does not bracket setup and hold")
        last_setup = len(good) - 1 if good.all() else int(np.argmin(good)) - 1
        first_hold = 0 if kept.all() else len(kept) - int(np.argmin(kept[::-1]))
        result[direction] = (float(-offset[last_setup]), float(offset[first_hold]), float(settled))
    return result


def division_cycles(time, clock, divout, bits, vdd, period):
    """Input edges and programmed modulus of every DIVOUT cycle.

    A cycle runs from one rising DIVOUT edge to the next. Its programmed modulus is
    the MOD word half an input period before its end, because a MOD change acts on
    the cycle that is running when it arrives. bits lists MOD4 down to MOD0.
    """
    half = 0.5 * vdd
    if len(bits) != 5:
        raise ValueError(f"{len(bits)} MOD bits, 5 needed")
    inputs = measure.crossings(time, clock, half, "rise")
    outputs = measure.crossings(time, divout, half, "rise")
    if outputs.size < 2:
        raise ValueError(f"{outputs.size} DIVOUT edges")
    counts = measure.count_between(inputs, outputs)
    ends = outputs[1:] - period / 2
    moduli = np.zeros(ends.size, dtype=int)
    for weight, bit in zip((16, 8, 4, 2, 1), bits):
        moduli += weight * (np.interp(ends, time, bit) > half)
    return counts.astype(int), moduli, outputs


def reachable_moduli(lowest, highest):
    """Moduli that a multiple N.F from lowest to highest can set, N alone or N plus the carry."""
    try:
        lowest, highest = float(lowest), float(highest)
    except (TypeError, ValueError):
        raise ValueError(f"multiples {lowest!r} to {highest!r}: not numbers") from None
    if not (math.isfinite(lowest) and math.isfinite(highest)) or lowest <= 0 or highest < lowest:
        raise ValueError(f"multiples {lowest} to {highest}: not a range")
    return list(range(math.floor(lowest), math.ceil(highest) + 1))


def programmed_cycles(moduli, counted, earliest):
    """Index of the first run of cycles, from earliest on, whose MOD words are exactly counted."""
    moduli = [int(value) for value in moduli]
    counted = [int(value) for value in counted]
    if not counted:
        raise ValueError("no programmed cycles")
    if not isinstance(earliest, numbers.Integral) or earliest < 0:
        raise ValueError(f"earliest cycle {earliest!r}: not an index")
    for start in range(earliest, len(moduli) - len(counted) + 1):
        if moduli[start:start + len(counted)] == counted:
            return start
    raise ValueError(f"the MOD words {moduli} never run through the programmed {counted} "
                     f"from cycle {earliest} on")


def count_errors(counts, moduli):
    """Cycles whose input count differs from the programmed modulus."""
    counts = np.asarray(counts)
    moduli = np.asarray(moduli)
    if counts.ndim != 1 or counts.shape != moduli.shape or counts.size == 0:
        raise ValueError(f"{counts.size} counts against {moduli.size} moduli")
    for name, values in (("counts", counts), ("moduli", moduli)):
        if values.dtype.kind not in "iu" and not (values.dtype.kind == "f" and np.all(np.isfinite(values))
                                                  and np.all(values == np.round(values))):
            raise ValueError(f"{name}: not whole numbers")
    return int(np.count_nonzero(counts != moduli))


def check_sequence(moduli, sequence):
    """Raise unless the moduli follow the programmed sequence, in order and without a gap."""
    moduli = list(moduli)
    sequence = list(sequence)
    if not moduli:
        raise ValueError("no cycles")
    for start in range(len(sequence)):
        if all(value == sequence[(start + k) % len(sequence)] for k, value in enumerate(moduli)):
            return start
    raise ValueError(f"MOD sequence {moduli} does not follow the programmed one")


def mod_arrival(time, divout, bits, vdd, period):
    """Earliest MOD change after each rising DIVOUT edge, in input periods."""
    half = 0.5 * vdd
    outputs = measure.crossings(time, divout, half, "rise")
    changes = np.sort(np.concatenate([measure.crossings(time, bit, half, edge)
                                      for bit in bits for edge in ("rise", "fall")]))
    delays = []
    for start, end in zip(outputs[:-1], outputs[1:]):
        inside = changes[(changes > start) & (changes < end)]
        if inside.size:
            delays.append((inside[0] - start) / period)
    if not delays:
        raise ValueError("MOD never changed inside a DIVOUT cycle")
    return np.array(delays)


def retime_slack(time, clock, data, timing, vdd, after=0.0):
    """Worst setup and hold slack of a flop on data, from every data edge after a given time.

    timing is the dict that flop_timing returns. Setup slack is the time from a data
    edge to the next clock edge, less the setup time; hold slack is the time from the
    clock edge before it, less the hold time.
    """
    half = 0.5 * vdd
    edges = measure.crossings(time, clock, half, "rise")
    setup_slack, hold_slack = [], []
    for direction in ("rise", "fall"):
        setup_time, hold_time, _ = timing[direction]
        for arrival in measure.crossings(time, data, half, direction):
            if arrival <= after:
                continue
            launch = edges[edges <= arrival]
            capture = edges[edges > arrival]
            if launch.size and capture.size:
                hold_slack.append(arrival - launch[-1] - hold_time)
                setup_slack.append(capture[0] - arrival - setup_time)
    if not setup_slack:
        raise ValueError("no data edge between two clock edges")
    return measure.worst(setup_slack, "min"), measure.worst(hold_slack, "min")

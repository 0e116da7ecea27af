#!/usr/bin/env python3
"""Converter and divider at twice the wire load"""

import argparse
import os
import pathlib
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kerfrac import wires  # noqa: E402
from kerfrac.bench import LIMITS, WIRE_LOAD, judged_at, progress  # noqa: E402

CORNERS = ("tt", "ss", "ff")
DOUBLED = "0.30f"

# CPU seconds expected of each run at twice the load, to start the longest first
EXPECTED_CPU = {("dtc", "ss"): 2100, ("dtc", "ff"): 1050, ("dtc", "tt"): 400,
                ("divider", "ff"): 1300, ("divider", "ss"): 1200, ("divider", "tt"): 950}

# Rows with a limit: row name, bench, figure, corners
LIMITED = [("dtc_gain", "dtc", "gain_error_pct", CORNERS),
           ("dtc_code_step", "dtc", "step_errors", CORNERS),
           ("dtc_inl", "dtc", "inl_lsb", ("ss",)),
           ("divider_count", "divider", "count_errors", CORNERS),
           ("retime_slack", "divider", "retime_slack_ps", CORNERS)]

# Converter figures without a row
SHOWN = [("latency_2g_ps", "ps", "converter latency at 2.0 GHz, code 0"),
         ("least_width_ps", "ps", "least input width at 4.0 GHz"),
         ("width_margin", "", "two periods over the least input width, worst of 2.0 and 4.0 GHz")]

# The bench's own limit on codes 0 and 127 repeating at the acquisition spacing
RECOVERY_LIMIT_LSB = 0.5


class Run:
    def __init__(self, folder, bench, corner, wire):
        self.folder = pathlib.Path(folder)
        self.bench = bench
        self.corner = corner
        self.wire = wire
        self.command = [sys.executable, str(ROOT / "benches" / bench / "bench.py"), "--corner", corner,
                        "--dir", str(self.folder), "--wire", wire]
        self.code = None
        self.seconds = None

    @property
    def log(self):
        return self.folder / "command.log"

    def start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log.unlink(missing_ok=True)
        (self.folder / "command.log.cmd").write_text(shlex.join(self.command) + "\n")

        # Keep the run by hand, so it takes its corner and folder from the command line
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        progress(f"start {self.bench} {self.corner} at {self.wire} in {self.folder}")
        begin = time.monotonic()
        with open(self.log, "w") as stream:
            self.code = subprocess.run(self.command, cwd=ROOT, env=environment, stdout=stream,
                                       stderr=subprocess.STDOUT).returncode
        self.seconds = time.monotonic() - begin
        (self.folder / "exit_code").write_text(f"{self.code}\n")
        (self.folder / "wall_s").write_text(f"{self.seconds:.1f}\n")
        progress(f"end {self.bench} {self.corner} at {self.wire}: exit {self.code}, {self.seconds:.0f} s")
        return self


def runs(folder, converter_1x=None):
    """Every run of the study: both benches at both loads, or the converter at twice the load only
    when its runs at the normal load are given."""
    folder = pathlib.Path(folder)
    loads = (("2x", DOUBLED),) if converter_1x else (("1x", WIRE_LOAD), ("2x", DOUBLED))
    plan = [Run(folder / f"dtc_{label}/{corner}", "dtc", corner, wire) for label, wire in loads for corner in CORNERS]
    plan += [Run(folder / f"divider_{label}/{corner}", "divider", corner, wire)
             for label, wire in (("1x", WIRE_LOAD), ("2x", DOUBLED)) for corner in CORNERS]
    return sorted(plan, key=lambda run: (-EXPECTED_CPU[(run.bench, run.corner)], run.wire != DOUBLED))


def outcome(folder, names, by_study=True):
    """Figures of one run, or the reason there are none.

    A run of this study must have recorded a zero exit code as well. Runs made
    elsewhere (by_study=False) are judged by their log alone.
    """
    folder = pathlib.Path(folder)
    code = folder / "exit_code"
    if by_study and not code.is_file():
        return None, "did not finish"
    try:
        text = (folder / "command.log").read_text()
    except OSError as error:
        return None, f"no log ({error.strerror})"
    error = wires.bench_error(text)
    if error:
        return None, error
    if by_study and code.read_text().strip() != "0":
        return None, f"exit code {code.read_text().strip()}"
    try:
        values = wires.figures(text, names)
        values["recovery"] = wires.recovery(text)
    except wires.FigureError as error:
        return None, str(error)
    return values, None


def exit_text(folder):
    path = pathlib.Path(folder) / "exit_code"
    return path.read_text().strip() if path.is_file() else "did not finish"


def limits():
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for row, _, _, _ in LIMITED:
        spec = next(spec for spec in table["spec"] if spec["name"] == row)
        kind = "max" if "max" in spec else "min"
        found[row] = (spec[kind], kind, spec.get("unit", ""), spec.get("stretch", False))
    return found


def number(value):
    return f"{value:.4g}"


def cell(values, error, name):
    if error:
        return f"failed ({error})"
    value = values.get(name)
    return "not run" if value is None else number(value)


def write_table(folder, path, converter_1x=None):
    folder = pathlib.Path(folder)
    given = converter_1x is not None
    converter_1x = pathlib.Path(converter_1x) if given else folder / "dtc_1x"
    names = {"dtc": ["gain_error_pct", "step_errors", "latency_2g_ps", "least_width_ps", "width_margin"],
             "divider": ["count_errors", "retime_slack_ps"]}
    results = {}
    for corner in CORNERS:
        want = names["dtc"] + (["inl_lsb"] if judged_at("dtc_inl", corner) else [])
        results[("dtc", "1x", corner)] = outcome(converter_1x / corner, want, by_study=not given)
        results[("dtc", "2x", corner)] = outcome(folder / f"dtc_2x/{corner}", want)
        for label in ("1x", "2x"):
            results[("divider", label, corner)] = outcome(folder / f"divider_{label}/{corner}", names["divider"])

    lines = ["# Converter and divider at twice the wire load", "",
             "No analog layout is drawn on the ASAP7 PDK, so the wire load of each local net is an estimate "
             f"({WIRE_LOAD[:-1]} fF times cscale). This study doubles it to {DOUBLED[:-1]} fF on every local net, "
             "in the cells and in the testbench decks alike, and shows how far each row's margin moves. "
             "Every figure comes from the schematic.", "",
             "## Command", "",
             "```", f"python3 benches/wires/run.py --dir {folder}"
             + (f" --converter-1x {converter_1x}" if given else ""), "```", "",
             "The script runs the converter and divider benches at both loads, at tt, ss and ff, two benches "
             "at a time, and then writes this page. With `--table-only` it rewrites the page from the run folders.", "",
             (f"The converter's figures at the normal load come from the runs in `{converter_1x}/{{tt,ss,ff}}`, "
              "given with `--converter-1x`. " if given else "")
             + "The converter bench makes its all-code run only at ss, where the INL row is judged.", "",
             "| Bench | Load | Corner | Run folder | Exit code | CPU | Wall time |", "|---|---|---|---|---|---|---|"]
    for run in runs(folder, converter_1x if given else None):
        lines.append(f"| {run.bench} | {'2x' if run.wire == DOUBLED else '1x'} | {run.corner} | "
                     f"`{run.folder}` | {exit_text(run.folder)} | {cpu_time(run.folder)} | {wall_time(run.folder)} |")
    for corner in CORNERS if given else ():
        lines.append(f"| dtc | 1x | {corner} | `{converter_1x / corner}` | given | "
                     f"{cpu_time(converter_1x / corner)} | |")

    # Bands that band search picked, which set each train's RANGE
    picks = []
    for corner in CORNERS:
        before, after = (band_picks(path / corner) for path in (converter_1x, folder / "dtc_2x"))
        if before and before == after:
            picks.append(f"{corner} the same ({before})")
        else:
            picks.append(f"{corner} {before or 'none found'} at the normal load and {after or 'none found'} at twice it")
    lines += ["", f"Band search on the ring picked these bands for the converter trains: {'; '.join(picks)}."]

    # Rows with limits
    lines += ["", "## Rows", "",
              "The margin is the distance inside the limit, negative when the row fails. "
              "Moved is the margin at twice the load less the margin at the normal load, "
              "so a negative move is margin lost.", "",
              "| Row | Figure | Corner | Limit | 1x | 2x | Margin 1x | Margin 2x | Moved | Result at 2x |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    table = limits()
    for row, bench, name, corners in LIMITED:
        limit, kind, unit, stretch = table[row]
        shown = f"{kind} {number(limit)}{' ' + unit if unit else ''}{' (stretch)' if stretch else ''}"
        for corner in corners:
            before, after = results[(bench, "1x", corner)], results[(bench, "2x", corner)]
            margins = []
            for values, error in (before, after):
                margins.append(None if error else wires.margin(values[name], limit, kind))
            moved = number(margins[1] - margins[0]) if None not in margins else ""
            lines.append(f"| {row} | {name} | {corner} | {shown} | {cell(*before, name)} | {cell(*after, name)} | "
                         f"{'' if margins[0] is None else number(margins[0])} | "
                         f"{'' if margins[1] is None else number(margins[1])} | {moved} | {verdict(*margins)} |")

    # Converter figures without a row
    lines += ["", "## Converter figures without a row", "",
              "Recovery is the largest change of the code 0 and 127 delays when they repeat at the "
              f"acquisition spacing, which the converter bench holds within {RECOVERY_LIMIT_LSB} LSB. "
              "It is printed only where the all-code run is made.", "",
              "| Figure | Meaning | Corner | 1x | 2x | Change |", "|---|---|---|---|---|---|"]
    for name, unit, meaning in SHOWN + [("recovery", "LSB", "codes 0 and 127 repeated at the acquisition spacing")]:
        for corner in CORNERS:
            before, after = results[("dtc", "1x", corner)], results[("dtc", "2x", corner)]
            change = ""
            if not before[1] and not after[1] and before[0][name] is not None and after[0][name] is not None:
                change = number(after[0][name] - before[0][name])
            label = f"{name} ({unit})" if unit else name
            lines.append(f"| {label} | {meaning} | {corner} | {cell(*before, name)} | {cell(*after, name)} | "
                         f"{change} |")

    path = pathlib.Path(path)
    path.write_text("\n".join(lines) + "\n")
    progress(f"table written to {path}")
    return all(not error for _, error in results.values())


def verdict(before, after):
    """Whether the row fails at twice the load, or its margin moves by more than half."""
    if after is None:
        return "no figure"
    if after < 0:
        return "fails"
    if before is not None and before > 0 and abs(after - before) > before / 2:
        return "moved over half its margin"
    return "passes"


def band_picks(folder):
    """The converter bench's band search line, without its CPU time, or None."""
    try:
        text = (pathlib.Path(folder) / "command.log").read_text()
    except OSError:
        return None
    found = [line.split("band search:", 1)[1].rsplit(", CPU", 1)[0].strip()
             for line in text.splitlines() if "band search:" in line]
    return found[0] if len(found) == 1 else None


def cpu_time(folder):
    """The CPU time a bench printed for its ngspice runs, when it got that far."""
    try:
        return f"{wires.figures((pathlib.Path(folder) / 'command.log').read_text(), ['cpu_s'])['cpu_s']:.0f} s"
    except (OSError, wires.FigureError):
        return ""


def wall_time(folder):
    path = pathlib.Path(folder) / "wall_s"
    return f"{float(path.read_text()):.0f} s" if path.is_file() else ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="folder that holds each run's own folder")
    parser.add_argument("--table", default=str(ROOT / "doc" / "wires.md"), help="markdown table to write")
    parser.add_argument("--converter-1x", default=None,
                        help="folder of converter runs at the normal load, one folder a corner, instead of running them")
    parser.add_argument("--jobs", type=int, default=2, help="benches run at a time")
    parser.add_argument("--table-only", action="store_true", help="write the table from the run folders")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir).resolve()

    # Run the benches, the longest first
    if not args.table_only:
        plan = runs(folder, args.converter_1x)
        for run in plan:
            (run.folder / "exit_code").unlink(missing_ok=True)
            (run.folder / "wall_s").unlink(missing_ok=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(Run.start, plan))

    # Write the table, failures included
    clean = write_table(folder, args.table, args.converter_1x)
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Crossing tables"""

import argparse
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high"]
BENCHES = ["vco", "pfdcp", "buffer", "divider", "dtc"]
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def read_logs(runs):
    """Printed output of each bench at each crossing, from make crossings or from hand runs."""
    logs = {}
    for bench in BENCHES:
        for corner in CORNERS:
            for path in (runs / f"{bench}_{corner}.log", runs / "logs" / f"{bench}_{corner}.txt"):
                if path.is_file():
                    logs[(bench, corner)] = path.read_text()
    return logs


def figure(logs, bench, corner, name):
    found = [float(value) for key, value in FIGURE.findall(logs.get((bench, corner), "")) if key == name]
    return found[-1] if found else None


def stopped(logs, bench, corner):
    return bool(re.search(r"(?m)^error:", logs.get((bench, corner), "")))


def number(value):
    if value == int(value) and abs(value) < 1000:
        return str(int(value))
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    return f"at least {number(row['min'])}{unit}"


def judged(row, value):
    low, high = row.get("min"), row.get("max")
    met = (low is None or value >= low) and (high is None or value <= high)
    if (high == 0 and low is None) or (low == 0 and high is None):
        return f"{number(value)}, {'met' if met else 'missed'}"
    gaps = [(high - value, high)] if high is not None else []
    gaps += [(value - low, low)] if low is not None else []
    gap, limit = min(gaps)
    margin = f"{gap:.1f} dB" if row.get("unit") == "dBc" else f"{100 * gap / abs(limit):.0f}%"
    return f"{number(value)}, {margin}, {'pass' if met else 'fail'}"


def results_table(logs):
    rows = tomllib.loads((ROOT / "signoff" / "kerfrac.limits.toml").read_text())["spec"]
    rows += tomllib.loads((ROOT / "signoff" / "kerfrac.toml").read_text()).get("spec", [])
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row in rows:
        bench, name = row["figure"].split(".")
        if "corners" in row or bench not in BENCHES:
            continue
        cells = []
        for corner in CORNERS:
            value = figure(logs, bench, corner, name)
            if stopped(logs, bench, corner):
                cells.append("run stopped" if value is None else f"({number(value)}), run stopped")
            else:
                cells.append("not run" if value is None else judged(row, value))
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return lines


def converter_table(logs):
    lines = ["| Crossing | 2.0 GHz | 3.0 GHz | 4.0 GHz | Latency at 2 GHz | Least width at 4 GHz | Two periods over least width, worst |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        text = logs.get(("dtc", corner), "")
        picks = {match[0]: f"band {match[1]}, RANGE {match[3]}"
                 for match in re.findall(r"# train_(\d\.\d)g: band (\d+), N (\d+), RANGE (\d)", text)}
        if figure(logs, "dtc", corner, "width_margin") is None or len(picks) != 3:
            lines.append(f"| {corner} | not run | | | | | |")
            continue
        lines.append(f"| {corner} | {picks['2.0']} | {picks['3.0']} | {picks['4.0']} | "
                     f"{figure(logs, 'dtc', corner, 'latency_2g_ps'):.0f} ps | "
                     f"{figure(logs, 'dtc', corner, 'least_width_ps'):.0f} ps | {figure(logs, 'dtc', corner, 'width_margin'):.2f} |")
    return lines


def cpu_table(logs):
    lines = ["| Bench | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for bench in BENCHES:
        cells = []
        for corner in CORNERS:
            value = figure(logs, bench, corner, "cpu_s")
            cells.append(f"{value:.0f}" if value is not None else ("stopped" if stopped(logs, bench, corner) else "not run"))
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return lines


def replace(text, name, lines):
    """Put lines between the markers <!-- name --> and <!-- end name -->."""
    start, end = f"<!-- {name} -->", f"<!-- end {name} -->"
    if text.count(start) != 1 or text.count(end) != 1:
        raise SystemExit(f"error: markers for {name} missing or repeated")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return head + start + "\n" + "\n".join(lines) + "\n" + end + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "crossings"), help="folder of the crossing runs")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "crossings.md"))
    args = parser.parse_args()
    logs = read_logs(pathlib.Path(args.runs))
    if not logs:
        raise SystemExit(f"error: no bench output under {args.runs}")
    print(f"# {len(logs)} bench logs under {args.runs}")

    # Fill the three tables
    doc = pathlib.Path(args.doc)
    text = doc.read_text()
    for name, lines in (("results", results_table(logs)), ("converter", converter_table(logs)), ("cpu", cpu_table(logs))):
        text = replace(text, name, lines)
    doc.write_text(text)
    print(f"# tables written to {doc}")


if __name__ == "__main__":
    main()

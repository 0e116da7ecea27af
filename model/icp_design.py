#!/usr/bin/env python3
"""ICP table from the model bench's band curves and the pump's measured currents"""

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kerfrac import icp_table, measure  # noqa: E402
from kerfrac.bench import ANALOG, Setup, progress  # noqa: E402
from model import budget, fit  # noqa: E402

# Every 64th of a ratio, and the last fraction below each integer
STEPS = 64
CODES = range(1, 9)


def ratios():
    grid = {icp_table.N_LOW + k / STEPS for k in range((icp_table.N_HIGH - icp_table.N_LOW) * STEPS + 1)}
    grid |= {n + 8191 / 8192 for n in range(icp_table.N_LOW, icp_table.N_HIGH)}
    return sorted(grid)


def corner_data(setup, fitted):
    """Band curves and filter from a model bench's fit, and the pump's current at every candidate code."""
    record = json.loads((pathlib.Path(fitted) / "fit.json").read_text())
    curves = {int(band): curve for band, curve in record["curves"].items()}
    filter_params = fit.filter_values((ANALOG / "lf.sp").read_text(), setup.rscale, setup.cscale)
    currents = {}
    for code in CODES:
        up, down = fit.block("pfdcp").pump_current(setup, code)
        currents[code] = (up + down) / 2
        progress(f"{setup.corner}: ICP {code}: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA, "
                 f"{currents[code] / (code + 1) * 1e6:.3f} uA a unit, "
                 f"{currents[code] / (code + 1) * filter_params['r1'] * 1e3:.2f} mV a unit across R1")
    return {"curves": curves, "currents": currents, "latency": record["params"]["dtc_latency"], **filter_params}


def points(data):
    """Every (ratio, band, Kvco) that a corner can lock at, over the fine grid."""
    found = []
    for ratio in ratios():
        for band, curve in sorted(data["curves"].items()):
            point = budget.operating_point(curve, ratio * budget.FREF)
            if point is not None:
                found.append((ratio, band, point[1]))
    return found


def loop(data, code, ratio, kvco):
    return budget.Loop(kvco, data["currents"][code], data["r1"], data["c1"], data["c2"], ratio,
                       budget.loop_delay(data["latency"]))


def design(corners):
    """Each used cell's code by the least spread of its crossovers about 3.5 MHz, then the whole table."""
    crossovers = {}
    for data in corners.values():
        for ratio, band, kvco in points(data):
            cell = (band, icp_table.column(ratio))
            for code in CODES:
                crossovers.setdefault(cell, {}).setdefault(code, []).append(
                    budget.crossover_hz(loop(data, code, ratio, kvco)))
    cells = {cell: icp_table.nearest_code(by_code) for cell, by_code in crossovers.items()}
    for (band, n), code in sorted(cells.items()):
        values = crossovers[(band, n)][code]
        progress(f"band {band:2d}, N {n:2d}: ICP {code}, crossover {min(values) / 1e6:.2f} to "
                 f"{max(values) / 1e6:.2f} MHz over {len(values)} points")
    return icp_table.fill(cells), cells


def margins(name, data, table):
    rows = []
    for ratio, band, kvco in points(data):
        code = icp_table.icp(band, icp_table.column(ratio), table)
        if code not in data["currents"]:
            raise ValueError(f"{name}: ICP {code} was not measured")
        one = loop(data, code, ratio, kvco)
        rows.append({"ratio": ratio, "band": band, "code": code, "crossover": budget.crossover_hz(one),
                     "bandwidth": budget.bandwidth_hz(one), "margin": budget.phase_margin_deg(one)})
    summary = {key: (measure.worst([row[key] for row in rows], "min"), measure.worst([row[key] for row in rows], "max"))
               for key in ("crossover", "bandwidth", "margin")}
    low = min(rows, key=lambda row: row["bandwidth"])
    high = max(rows, key=lambda row: row["bandwidth"])
    worst = min(rows, key=lambda row: row["margin"])
    progress(f"{name}: {len(rows)} points, ICP {min(r['code'] for r in rows)} to {max(r['code'] for r in rows)}; "
             f"crossover {summary['crossover'][0] / 1e6:.2f} to {summary['crossover'][1] / 1e6:.2f} MHz; "
             f"bandwidth {summary['bandwidth'][0] / 1e6:.2f} MHz (N.F {low['ratio']:.4f}, band {low['band']}) to "
             f"{summary['bandwidth'][1] / 1e6:.2f} MHz (N.F {high['ratio']:.4f}, band {high['band']}); "
             f"least margin {summary['margin'][0]:.1f} deg (N.F {worst['ratio']:.4f}, band {worst['band']})")
    return summary


def verilog_rows(table):
    return "\n".join(f"            4'd{band}:{' ' * (2 - len(str(band)))} row = {{"
                     + ", ".join(f"4'd{code}" for code in reversed(table[band])) + "};" for band in range(16))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fits", nargs="+", help="CORNER=FOLDER of a model bench run with its fit.json")
    parser.add_argument("--dir", required=True, help="run folder for the pump runs")
    args = parser.parse_args()

    corners = {}
    for item in args.fits:
        corner, folder = item.split("=", 1)
        setup = Setup(fit.LEAVES, corner=corner, folder=pathlib.Path(args.dir) / corner)
        corners[corner] = corner_data(setup, folder)

    table, _ = design(corners)
    progress("table, N from 16 (left) down to 8:")
    print(verilog_rows(table))
    for name, data in corners.items():
        margins(name, data, table)
    for name, data in corners.items():
        margins(f"{name} with the present table", data, icp_table.TABLE)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Stock OpenROAD flow on the control logic: routing violations and worst slack"""

import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kerfrac.bench import BenchError, progress, report, run_folder, run_main  # noqa: E402
from kerfrac.flow_reports import (  # noqa: E402
    CORNERS, FlowReportError, corner_power_mw, corner_slacks, derates, missed_before_routing, route_violations,
    worst_slacks,
)

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = pathlib.Path("asap7") / "kerfrac_logic" / "base"
DERATE = 0.05
MOST_CORES = 2

# Slack below this after global routing stops the flow before detailed routing. It is
# well beyond the 21 ps by which the routed extraction has moved a worst slack.
EARLY_GUARD_NS = 0.05


def read(path):
    if not path.is_file():
        raise BenchError(f"missing flow output {path}")
    return path.read_text(errors="replace")


def run_make(command, log):
    with open(log, "a") as handle:
        return subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode


def cpu_time():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = run_folder(__doc__)

    # Keep hand runs out of the checkout; signoff's own folder is accepted as given
    if not os.environ.get("SIGNOFF_DIR") and (folder == ROOT or ROOT in folder.parents):
        raise BenchError(f"{folder} lies inside the checkout; give a work folder outside it")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not point at the flow")

    # Keep the flow to at most two threads
    cores = min(int(os.environ.get("NUM_CORES", MOST_CORES)), MOST_CORES)
    if cores < 1:
        raise BenchError(f"NUM_CORES must be 1 or 2, not {cores}")

    # Clear the previous run
    work = folder / "orfs"
    log = folder / "flow.log"
    shutil.rmtree(work, ignore_errors=True)
    log.unlink(missing_ok=True)
    work.mkdir(parents=True)

    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    results = work / "results" / DESIGN

    # Run the flow through global routing, where it repairs timing for the last time
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"KERFRAC_HOME={ROOT}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    progress(f"flow from RTL through global routing in {work}, {cores} threads")
    done = run_make(command + ["grt"], log)
    if done != 0:
        raise BenchError(f"flow failed with exit code {done} before detailed routing, see {log}")

    # Stop here when a slack row is already missed by more than the routed extraction can mend
    try:
        slacks = corner_slacks(read(reports / "5_1_slack.rpt"))
        missed = missed_before_routing(slacks, EARLY_GUARD_NS)
    except FlowReportError as error:
        raise BenchError(str(error)) from None
    for name in CORNERS:
        progress(f"{name} after global routing: setup slack {slacks[name]['setup']:.4f} ns, "
                 f"hold slack {slacks[name]['hold']:.4f} ns")
    if missed:
        progress(f"flow stopped after global routing, slack already below -{EARLY_GUARD_NS * 1e3:.0f} ps; "
                 "the rows not printed are not measured")
        for name, value in missed.items():
            report(name, value, "ns")
        progress(f"flow bench cpu {cpu_time():.0f} s")
        return 0

    # Route, extract and report
    progress("detailed routing and final report")
    done = run_make(command + ["finish"], log)
    progress(f"flow cpu {cpu_time():.0f} s")
    if done != 0:
        raise BenchError(f"flow failed with exit code {done}, see {log}")

    for path in (results / "6_final.odb", results / "6_final.gds"):
        if not path.is_file():
            raise BenchError(f"flow ended without {path}")

    try:
        # Check the derate that the flow timed with
        early, late = derates(read(results / "6_final.sdc"))
        if early > 1 - DERATE + 1e-9 or late < 1 + DERATE - 1e-9:
            raise BenchError(f"flow timed with derates {early} and {late}, not {1 - DERATE} and {1 + DERATE}")

        # Read routing, slack and power
        violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        slacks = corner_slacks(read(reports / "6_slack.rpt"))
        setup, hold = worst_slacks(slacks)
        power = corner_power_mw(read(reports / "6_power.rpt"))
    except FlowReportError as error:
        raise BenchError(str(error)) from None

    for name in CORNERS:
        progress(f"{name}: setup slack {slacks[name]['setup']:.4f} ns, hold slack {slacks[name]['hold']:.4f} ns, "
                 f"power {power[name]:.3f} mW (flow's estimate)")

    report("route_violations", violations)
    report("setup_slack_ns", setup, "ns")
    report("hold_slack_ns", hold, "ns")
    progress(f"flow bench cpu {cpu_time():.0f} s")
    return 0


if __name__ == "__main__":
    run_main(main)

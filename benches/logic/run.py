#!/usr/bin/env python3
"""Self-checking bench of the control logic, loops closed around the model"""

import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kerfrac.bench import BenchError, progress, report, run_folder  # noqa: E402
from kerfrac.logic_figures import LogicOutputError, case_result  # noqa: E402
from kerfrac.retune import retune_settle  # noqa: E402

RTL = ["rst_sync", "bit_sync", "handshake", "fb_counter", "regs", "sequencer", "band_search",
       "lock_detect", "lms", "dsm", "scaler", "range_table", "icp_table", "kerfrac_logic"]
SOURCES = [f"rtl/{name}.sv" for name in RTL] + ["model/pll_model.sv", "benches/logic/tb_logic.sv"]

# Case numbers of tb_logic, in the order they run
CASES = ["integer", "trim", "calibration_failure", "band_search", "kept_band", "config_error", "preset",
         "lock_rules", "retune", "band_change", "drift", "n_first", "f_first", "near_h", "pairing", "moved_band",
         "near_integer"]

# The model traces each reference cycle of the 10% change, whose settling time is a figure
TRACED = "retune"


def simulate(folder, number, name, plusargs=()):
    """Build and run one case, and return its printed lines."""
    image = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", f"-Ptb_logic.CASE={number}", "-o", str(image)] + SOURCES,
                           cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed for case {name}:\n{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} in case {name}")
    return run.stdout.splitlines()


def main():
    folder = run_folder(__doc__)
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        for suffix in (".vvp", ".log", "_build.log", "_trace.txt"):
            (folder / f"{name}{suffix}").unlink(missing_ok=True)

    try:
        results = {}
        trace = folder / f"{TRACED}_trace.txt"
        for number, name in enumerate(CASES):
            progress(f"case {name}")
            lines = simulate(folder, number, name, [f"+pll_trace={trace}"] if name == TRACED else [])
            results[name] = case_result(lines, name)
            if name == TRACED:
                if not trace.is_file():
                    raise BenchError(f"case {name} wrote no trace")
                settle = retune_settle(lines, trace.read_text(), name)
                progress(f"case {name}: settled to 100 ppm {settle * 1e6:.3f} us after UPDATE")
            failed = [check for check, passes in results[name]["checks"].items() if not all(passes)]
            progress(f"case {name}: {results[name]['cycles']} reference cycles, "
                     f"{results[name]['failures']} failures {' '.join(failed)}")

        report("failures", sum(result["failures"] for result in results.values()))
        report("calibration_failure_raised", results["calibration_failure"]["cal_fail"])
        report("retune_settle_us", settle * 1e6)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        progress(f"logic bench cpu {usage.ru_utime + usage.ru_stime:.1f} s (compile and simulation)")
    except (BenchError, LogicOutputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Failed checks are the bench's figure, which its row judges, so the run itself still passes
    if any(result["failures"] for result in results.values()):
        progress("failed checks in the logic bench")
    return 0


if __name__ == "__main__":
    sys.exit(main())

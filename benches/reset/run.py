#!/usr/bin/env python3
"""Reset test of the control logic in Icarus"""

import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kerfrac.bench import BenchError, progress, report, run_folder  # noqa: E402
from kerfrac.logic_figures import LogicOutputError, unknown_outputs  # noqa: E402

RTL = ["rst_sync", "bit_sync", "handshake", "fb_counter", "regs", "sequencer", "band_search",
       "lock_detect", "lms", "dsm", "scaler", "range_table", "icp_table", "kerfrac_logic"]
SOURCES = [f"rtl/{name}.sv" for name in RTL] + ["benches/reset/tb_reset.sv"]
OUTPUT_BITS = 44
ADDRESSES = 8
LABELS = (["reset_no_clock"]
          + [f"reset_ref_addr{a}" for a in range(ADDRESSES)]
          + [f"reset_both_addr{a}" for a in range(ADDRESSES)]
          + [f"released_addr{a}" for a in range(ADDRESSES)]
          + ["reassert"]
          + [f"released_no_fbclk_addr{a}" for a in range(ADDRESSES)])


def simulate(folder):
    """Build and run the testbench, and return its printed lines."""
    image = folder / "tb_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + SOURCES,
                           cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    return run.stdout.splitlines()


def main():
    folder = run_folder(__doc__)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("tb_reset.vvp", "build.log", "sim.log"):
        (folder / name).unlink(missing_ok=True)

    try:
        progress(f"simulating reset with and without clocks in {folder}")
        unknown = unknown_outputs(simulate(folder), LABELS, OUTPUT_BITS)
        report("unknown_outputs", unknown)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        progress(f"reset bench cpu {usage.ru_utime + usage.ru_stime:.1f} s (compile and simulation)")
    except (BenchError, LogicOutputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Unknown bits are the bench's figure, which its row judges, so the run itself still passes
    if unknown:
        progress(f"{unknown} output bits unknown after reset")
    return 0


if __name__ == "__main__":
    sys.exit(main())

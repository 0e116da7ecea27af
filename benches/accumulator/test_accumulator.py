"""Accumulator bench tests"""

import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
_spec = importlib.util.spec_from_file_location("accumulator_run", HERE / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)
from kerfrac.bench import BenchError  # noqa: E402

N, F, MODULUS = 12, 3277, 8192
RUN_CYCLES, HOLD_CYCLES = 2048, 16


def gain_at(cycle):
    if cycle < 1024:
        return 2048
    if cycle < 1280:
        return 2304
    if cycle < 1536:
        return 4095
    if cycle < 2048:
        return 1792
    return 2048


def ideal(steps=None):
    """Cycles of a correct accumulator, with the step of some cycles replaced."""
    steps = steps or {}
    acc = 0
    cycles = []
    for cycle in range(RUN_CYCLES + HOLD_CYCLES):
        enabled = cycle < RUN_CYCLES
        carry = 0
        if enabled:
            total = acc + steps.get(cycle, F)
            carry = int(total >= MODULUS)
            acc = total % MODULUS
        gain = gain_at(cycle)
        cycles.append((cycle, int(enabled), gain, acc, N + carry, min(127, acc * gain >> 17)))
    return cycles


def lines_of(cycles, start=(0, N, 0)):
    text = ["VCD info: dumpfile not opened", "reset acc 0 mod 12 residue 0",
            "start acc {} mod {} residue {}".format(*start)]
    text += ["cycle {} en {} gain {} acc {} mod {} residue {}".format(*cycle) for cycle in cycles]
    return text + ["done", "benches/accumulator/tb_dsm.sv:64: $finish called at 517000 (1ps)"]


def replace(cycles, index, **fields):
    names = ["cycle", "en", "gain", "acc", "mod", "residue"]
    changed = list(cycles)
    row = dict(zip(names, changed[index]))
    row.update(fields)
    changed[index] = tuple(row[name] for name in names)
    return changed


def first_wrap(cycles):
    return next(index for index, cycle in enumerate(cycles) if index and cycle[3] < cycles[index - 1][3])


# Figures

def test_correct_run_counts_no_errors_and_every_wrap():
    counts = run.check((0, N, 0), ideal())
    assert counts == {"step_errors": 0, "carry_errors": 0, "wraps": RUN_CYCLES * F // MODULUS,
                      "hold_errors": 0, "residue_errors": 0}
    assert counts["wraps"] == 819


def test_run_saturates_the_residue():
    assert any(cycle[5] == 127 and cycle[3] * cycle[2] >> 17 > 127 for cycle in ideal())


@pytest.mark.parametrize("step", [F + 1, F - 1, 2 * F, 0, F + MODULUS // 2])
def test_wrong_step_counts_once(step):
    counts = run.check((0, N, 0), ideal({100: step}))
    assert counts["step_errors"] == 1
    assert counts["carry_errors"] == counts["hold_errors"] == counts["residue_errors"] == 0


def test_every_wrong_step_counts():
    counts = run.check((0, N, 0), ideal({100: F + 1, 700: F + 1, 2047: F - 2}))
    assert counts["step_errors"] == 3


def test_wrap_without_carry_counts():
    cycles = ideal()
    wrap = first_wrap(cycles)
    counts = run.check((0, N, 0), replace(cycles, wrap, mod=N))
    assert counts["carry_errors"] == 1
    assert counts["step_errors"] == 0
    assert counts["wraps"] == 819


def test_carry_without_wrap_counts():
    cycles = ideal()
    wrap = first_wrap(cycles)
    counts = run.check((0, N, 0), replace(cycles, wrap - 1, mod=N + 1))
    assert counts["carry_errors"] == 1


def test_carry_of_two_counts():
    cycles = ideal()
    counts = run.check((0, N, 0), replace(cycles, first_wrap(cycles), mod=N + 2))
    assert counts["carry_errors"] == 1


def test_first_cycle_steps_from_the_start_state():
    cycles = ideal()
    shifted = [(c, en, gain, (acc + 5) % MODULUS, mod, min(127, ((acc + 5) % MODULUS) * gain >> 17))
               for c, en, gain, acc, mod, _ in cycles]
    counts = run.check((0, N, 0), shifted)
    assert counts["step_errors"] >= 1


@pytest.mark.parametrize("fields", [{"acc": 1}, {"mod": N + 1}])
def test_hold_cycle_change_counts(fields):
    cycles = ideal()
    index = RUN_CYCLES + 5
    if "acc" in fields:
        fields = {"acc": (cycles[index][3] + 1) % MODULUS}
    counts = run.check((0, N, 0), replace(cycles, index, **fields))
    assert counts["hold_errors"] >= 1
    assert counts["step_errors"] == 0


@pytest.mark.parametrize("index", [10, 1100, RUN_CYCLES + 3])
def test_wrong_residue_counts(index):
    cycles = ideal()
    counts = run.check((0, N, 0), replace(cycles, index, residue=(cycles[index][5] + 1) % 128))
    assert counts["residue_errors"] == 1


def test_residue_that_wraps_instead_of_saturating_counts():
    cycles = ideal()
    index = next(k for k, cycle in enumerate(cycles) if cycle[3] * cycle[2] >> 17 > 127)
    scaled = cycles[index][3] * cycles[index][2] >> 17
    counts = run.check((0, N, 0), replace(cycles, index, residue=scaled & 127))
    assert counts["residue_errors"] == 1


def test_residue_of_the_previous_residue_counts():
    cycles = ideal()
    late = [cycles[0]] + [cycle[:5] + (previous[5],) for previous, cycle in zip(cycles, cycles[1:])]
    assert run.check((0, N, 0), late)["residue_errors"] > 1000


@pytest.mark.parametrize("start", [(5, N, 0), (0, N + 1, 0), (0, N, 3)])
def test_start_outside_reset_raises(start):
    with pytest.raises(BenchError, match="reset"):
        run.check(start, ideal())


def test_run_without_saturation_raises():
    cycles = [cycle[:2] + (2048,) + cycle[3:5] + (cycle[3] * 2048 >> 17,) for cycle in ideal()]
    with pytest.raises(BenchError, match="saturated"):
        run.check((0, N, 0), cycles)


def test_too_few_enabled_cycles_raise():
    cycles = replace(ideal(), RUN_CYCLES - 1, en=0, acc=ideal()[RUN_CYCLES - 2][3], mod=N)
    with pytest.raises(BenchError, match="enabled cycles"):
        run.check((0, N, 0), cycles)


# Simulation output

def test_output_reads_back():
    start, cycles = run.parse(lines_of(ideal()))
    assert start == (0, N, 0)
    assert cycles == ideal()


def garble(lines, index, text):
    changed = list(lines)
    changed[index] = text
    return changed


TRUNCATED = {
    "no done": lambda lines: lines[:-2],
    "last cycle missing": lambda lines: lines[:-3] + lines[-2:],
    "cut inside a line": lambda lines: lines[:-3] + [lines[-3][:20]],
    "only the start": lambda lines: lines[:3],
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("case", sorted(TRUNCATED))
def test_truncated_output_raises(case):
    with pytest.raises(BenchError):
        run.parse(TRUNCATED[case](lines_of(ideal())))


GARBLED = {
    "unknown acc": lambda lines: garble(lines, 50, "cycle 47 en 1 gain 2048 acc x mod 12 residue 3"),
    "unknown residue": lambda lines: garble(lines, 50, lines[50].rsplit(" ", 1)[0] + " z"),
    "extra field": lambda lines: garble(lines, 50, lines[50] + " carry 1"),
    "cycle out of order": lambda lines: lines[:50] + [lines[51], lines[50]] + lines[52:],
    "cycle doubled": lambda lines: lines[:50] + [lines[50]] + lines[50:-3] + lines[-2:],
    "no start": lambda lines: lines[:2] + lines[3:],
    "second start": lambda lines: lines[:3] + [lines[2]] + lines[3:],
    "garbled start": lambda lines: garble(lines, 2, "start acc 0 mod x residue 0"),
    "cycle after done": lambda lines: lines[:-2] + [lines[-2], lines[-3]],
    "garbled done": lambda lines: garble(lines, -2, "done early"),
    "extra garbled cycle": lambda lines: lines[:50] + ["cycle 47 en 1 gain 2048 acc x mod 12 residue 3"] + lines[50:],
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_output_raises(case):
    with pytest.raises(BenchError):
        run.parse(GARBLED[case](lines_of(ideal())))


# Whole bench

def fake_tool(folder, name, code):
    path = folder / name
    path.write_text(f"#!{sys.executable}\nimport sys\nprint('{name} stand-in')\nsys.exit({code})\n")
    path.chmod(0o755)


def test_old_image_deleted_when_the_build_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake_tool(tools, "iverilog", 1)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    for name in ("tb_dsm.vvp", "sim.log"):
        (tmp_path / name).write_text("old")
    with pytest.raises(BenchError, match="iverilog failed"):
        run.simulate(tmp_path)
    assert not (tmp_path / "tb_dsm.vvp").exists()
    assert not (tmp_path / "sim.log").exists()


def test_simulator_failure_raises(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake_tool(tools, "iverilog", 0)
    fake_tool(tools, "vvp", 2)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError, match="vvp exited with 2"):
        run.simulate(tmp_path)


def bench_environment():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return environment


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_bench_prints_its_figures(tmp_path):
    result = subprocess.run([sys.executable, str(HERE / "run.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True, env=bench_environment())
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["step_errors = 0", "carry_errors = 0", "wraps = 819",
                                          "hold_errors = 0", "residue_errors = 0"]
    assert "accumulator bench cpu" in result.stderr


def test_bench_without_a_folder_fails():
    result = subprocess.run([sys.executable, str(HERE / "run.py")], capture_output=True, text=True,
                            env=bench_environment())
    assert result.returncode != 0
    assert result.stdout == ""

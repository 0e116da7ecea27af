"""Bench start-up checks"""

import os
import pathlib
import subprocess
import sys

import pytest

from kerfrac.bench import BenchError, cpu_seconds, require_programs

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_present_programs_pass():
    require_programs(["sh", "python3"])


def test_missing_program_is_named():
    with pytest.raises(BenchError, match="no_such_simulator"):
        require_programs(["sh", "no_such_simulator"])


def test_cpu_seconds_grow_with_work():
    before = cpu_seconds()
    total = sum(k * k for k in range(300000))
    after = cpu_seconds()
    print(before, after, total)
    assert after > before >= 0


@pytest.mark.parametrize("bench", ["model", "spur"])
def test_bench_without_scipy_stops_before_any_run(bench, tmp_path):
    # A scipy that cannot be imported must stop the bench at its imports, before it makes a run folder
    blocked = tmp_path / "blocked" / "scipy"
    blocked.mkdir(parents=True)
    (blocked / "__init__.py").write_text('raise ImportError("scipy blocked")\n')
    folder = tmp_path / "run"
    env = {**os.environ, "PYTHONPATH": str(blocked.parent)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / bench / "bench.py"), "--dir", str(folder)],
                          capture_output=True, text=True, env=env, timeout=60)
    print(done.stderr[-300:])
    assert done.returncode != 0
    assert "scipy blocked" in done.stderr
    assert not folder.exists()

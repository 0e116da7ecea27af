"""Bench start-up checks"""

import pytest

from kerfrac.bench import BenchError, cpu_seconds, require_programs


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

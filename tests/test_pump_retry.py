"""Pump bench retry tests"""

import pytest

from kerfrac.bench import BenchError, load_bench

pump = load_bench("pfdcp")


class FakeSetup:
    def __init__(self, errors):
        self.errors = list(errors)
        self.cpu = {}
        self.decks = []

    def run(self, name, deck, outputs=()):
        self.decks.append(deck)
        self.cpu[name] = 1.0
        error = self.errors.pop(0) if self.errors else None
        if error:
            raise BenchError(error)
        return "log"


def deck(step):
    return f"* test\nR1 a 0 1\n.control\ntran {step} 1n\n.endc\n.end\n"


OP_FAILED = "mismatch: Error: Transient op failed, timestep too small"


def test_failed_operating_point_reruns_with_the_shunt_at_the_same_step():
    setup = FakeSetup([OP_FAILED])
    assert pump.retry(setup, "run", deck) == "log"
    assert "rshunt" not in setup.decks[0]
    assert pump.SHUNT in setup.decks[1] and "tran 2p" in setup.decks[1]


def test_collapsed_step_runs_shorter_without_the_shunt():
    setup = FakeSetup(["run: timestep too small"])
    pump.retry(setup, "run", deck)
    assert "tran 1p" in setup.decks[1] and "rshunt" not in setup.decks[1]


def test_shunt_is_kept_for_shorter_steps_and_taken_once():
    setup = FakeSetup([OP_FAILED, OP_FAILED, None])
    pump.retry(setup, "run", deck)
    assert len(setup.decks) == 3
    assert pump.SHUNT in setup.decks[2] and "tran 1p" in setup.decks[2]


def test_other_errors_and_the_last_step_fail():
    with pytest.raises(BenchError):
        pump.retry(FakeSetup(["run: Error: unknown subckt"]), "run", deck)
    with pytest.raises(BenchError):
        pump.retry(FakeSetup([OP_FAILED] * 10), "run", deck)


def test_shunt_needs_one_control_line():
    with pytest.raises(BenchError):
        pump.with_shunt("* no control\n.end\n")
    assert pump.with_shunt(deck("1p")).count(pump.SHUNT) == 1

"""Doubled wire-load figures"""

import pytest

from kerfrac import wires
from kerfrac.wires import FigureError

LOG = """# corner ss, folder /work/runs/wires/dtc_2x/ss
# train_4.0g: codes 0 and 127 at the short spacing 1.75 ns repeat their delays within 0.184 LSB
gain_error_pct = 0.42788
step_errors = 0
latency_2g_ps = 881.714
# 4.0 GHz: least input width 350.1 ps, two periods are 1.43 times that
least_width_ps = 350.106
width_margin = 1.42814
inl_lsb = 0.336533
cpu_s = 1847.08
"""


# Known answers
def test_figures_reads_each_named_value():
    found = wires.figures(LOG, ["gain_error_pct", "step_errors", "least_width_ps", "inl_lsb"])
    assert found == {"gain_error_pct": 0.42788, "step_errors": 0.0, "least_width_ps": 350.106, "inl_lsb": 0.336533}


def test_figures_reads_signed_and_exponent_values():
    found = wires.figures("retime_slack_ps = -3.5\ncount_errors = 2e+00\n", ["retime_slack_ps", "count_errors"])
    assert found == {"retime_slack_ps": -3.5, "count_errors": 2.0}


def test_recovery_reads_the_repeat_line():
    assert wires.recovery(LOG) == pytest.approx(0.184)
    assert wires.recovery("gain_error_pct = 1\n") is None


def test_bench_error_takes_the_last_error_line():
    log = "gain_error_pct = 1\nerror: train_4.0g: timestep too small\n"
    assert wires.bench_error(log) == "error: train_4.0g: timestep too small"
    assert wires.bench_error(LOG) is None


def test_margin_of_each_kind():
    assert wires.margin(0.4, 10.0, "max") == pytest.approx(9.6)
    assert wires.margin(12.0, 10.0, "max") == pytest.approx(-2.0)
    assert wires.margin(-3.0, 0.0, "min") == pytest.approx(-3.0)
    assert wires.margin(5.0, 0.0, "min") == pytest.approx(5.0)


# Missing, garbled and truncated logs
def test_missing_figure_fails():
    with pytest.raises(FigureError, match="inl_lsb"):
        wires.figures(LOG.replace("inl_lsb = 0.336533\n", ""), ["gain_error_pct", "inl_lsb"])


def test_empty_log_fails():
    with pytest.raises(FigureError):
        wires.figures("", ["gain_error_pct"])


@pytest.mark.parametrize("line", ["gain_error_pct = 0.4x", "gain_error_pct = ", "gain_error_pct=0.4",
                                  "gain_error_pct 0.4", "gain_error_pct = 0.4 %"])
def test_garbled_line_fails(line):
    with pytest.raises(FigureError, match="gain_error_pct"):
        wires.figures(f"{line}\nstep_errors = 0\n", ["gain_error_pct", "step_errors"])


def test_figure_printed_twice_fails():
    with pytest.raises(FigureError, match="twice"):
        wires.figures(LOG + "step_errors = 1\n", ["step_errors"])


def test_garbled_recovery_line_fails():
    with pytest.raises(FigureError):
        wires.recovery("# train_4.0g: codes 0 and 127 repeat their delays within LSB\n")


# NaN and infinity refused
@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf"])
def test_figure_not_finite_fails(value):
    with pytest.raises(FigureError, match="not finite"):
        wires.figures(f"gain_error_pct = {value}\n", ["gain_error_pct"])


def test_margin_refuses_nan_and_unknown_kind():
    with pytest.raises(FigureError):
        wires.margin(float("nan"), 10.0, "max")
    with pytest.raises(FigureError):
        wires.margin(1.0, 10.0, "typ")


def test_recovery_printed_twice_fails():
    line = "# train_4.0g: codes 0 and 127 at the short spacing 1.75 ns repeat their delays within 0.2 LSB\n"
    with pytest.raises(FigureError):
        wires.recovery(LOG + line)


def test_bench_error_of_several_is_the_last():
    log = "error: first failure\ngain_error_pct = 1\nerror: second failure\n"
    assert wires.bench_error(log) == "error: second failure"

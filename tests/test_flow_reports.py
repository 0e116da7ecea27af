"""Flow report tests"""

import pathlib

import pytest

from kerfrac.flow_reports import (
    FlowReportError, code_budget_ps, corner_power_mw, corner_slacks, derates, missed_before_routing, route_violations,
    worst_slacks,
)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SLACK = (CASES / "flow_slack.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
FINISH = (CASES / "flow_finish.rpt").read_text()
SDC = (CASES / "flow_final.sdc").read_text()


def slack_report(slow_setup, slow_hold, fast_setup, fast_hold, unit="ps"):
    return (f" time 1{unit}\ncorner slow\nworst slack max {slow_setup}\n"
            f"worst slack min {slow_hold}\ncorner fast\nworst slack max {fast_setup}\n"
            f"worst slack min {fast_hold}\nend\n")


# Slack report

def test_known_report_in_ns():
    slacks = corner_slacks(SLACK)
    assert slacks["slow"]["setup"] == pytest.approx(-1.08228)
    assert slacks["slow"]["hold"] == pytest.approx(0.0272182)
    assert slacks["fast"]["setup"] == pytest.approx(1.40351)
    assert slacks["fast"]["hold"] == pytest.approx(0.03104)


def test_known_report_worst():
    setup, hold = worst_slacks(corner_slacks(SLACK))
    assert setup == pytest.approx(-1.08228)
    assert hold == pytest.approx(0.0272182)


def test_negative_slack_keeps_its_sign():
    positive = worst_slacks(corner_slacks(slack_report(120, 30, 500, 40)))
    negative = worst_slacks(corner_slacks(slack_report(-120, -30, 500, 40)))
    assert positive == pytest.approx((0.12, 0.03))
    assert negative == pytest.approx((-0.12, -0.03))


def test_worst_picks_slow_or_fast():
    slow_worse = worst_slacks(corner_slacks(slack_report(100, 10, 900, 50)))
    fast_worse = worst_slacks(corner_slacks(slack_report(900, 50, 100, 10)))
    assert slow_worse == pytest.approx((0.1, 0.01))
    assert fast_worse == pytest.approx((0.1, 0.01))


def test_setup_and_hold_worst_from_different_corners():
    setup, hold = worst_slacks(corner_slacks(slack_report(100, 60, 900, 20)))
    assert (setup, hold) == pytest.approx((0.1, 0.02))


def test_nanosecond_unit():
    slacks = corner_slacks(slack_report(1.5, 0.02, 2.5, 0.03, unit="ns"))
    assert slacks["slow"]["setup"] == pytest.approx(1.5)


def test_truncated_report_fails():
    with pytest.raises(FlowReportError):
        corner_slacks(SLACK[:SLACK.index("corner fast")])


def test_missing_corner_fails():
    text = SLACK.replace("corner fast", "corner typical")
    with pytest.raises(FlowReportError):
        corner_slacks(text)


def test_missing_hold_fails():
    text = SLACK.replace("worst slack min 31.0400\n", "")
    with pytest.raises(FlowReportError):
        corner_slacks(text)


def test_missing_unit_fails():
    with pytest.raises(FlowReportError):
        corner_slacks(SLACK.replace(" time 1ps\n", ""))


@pytest.mark.parametrize("value", ["INF", "nan", "-inf", "1.2.3", "none"])
def test_garbled_slack_fails(value):
    with pytest.raises(FlowReportError):
        corner_slacks(slack_report(value, 10, 100, 10))


def test_empty_report_fails():
    with pytest.raises(FlowReportError):
        corner_slacks("")


# Slack after global routing

GUARD = 0.05


def test_early_hold_miss_at_fast():
    missed = missed_before_routing(corner_slacks(slack_report(130, 60, 250, -97)), GUARD)
    assert missed == pytest.approx({"hold_slack_ns": -0.097})


def test_early_hold_miss_at_slow():
    missed = missed_before_routing(corner_slacks(slack_report(130, -97, 250, 25)), GUARD)
    assert missed == pytest.approx({"hold_slack_ns": -0.097})


def test_early_setup_miss_keeps_its_sign():
    missed = missed_before_routing(corner_slacks(slack_report(-875, 60, 250, 25)), GUARD)
    assert missed == pytest.approx({"setup_slack_ns": -0.875})


def test_early_setup_and_hold_miss_from_different_corners():
    missed = missed_before_routing(corner_slacks(slack_report(-120, 60, 250, -80)), GUARD)
    assert missed == pytest.approx({"setup_slack_ns": -0.12, "hold_slack_ns": -0.08})


def test_early_worst_of_both_corners():
    one = missed_before_routing(corner_slacks(slack_report(-60, 10, -200, 10)), GUARD)
    other = missed_before_routing(corner_slacks(slack_report(-200, 10, -60, 10)), GUARD)
    assert one == other == pytest.approx({"setup_slack_ns": -0.2})


def test_met_slack_is_no_early_miss():
    assert missed_before_routing(corner_slacks(slack_report(130, 60, 250, 25)), GUARD) == {}


def test_miss_within_the_guard_goes_on_to_routing():
    assert missed_before_routing(corner_slacks(slack_report(-49, -49, 250, -50)), GUARD) == {}
    assert missed_before_routing(corner_slacks(slack_report(-51, 10, 250, 25)), GUARD) == \
        pytest.approx({"setup_slack_ns": -0.051})


def test_guard_is_in_ns():
    slacks = corner_slacks(slack_report(-60, 10, 250, 25))
    assert missed_before_routing(slacks, 0.05) == pytest.approx({"setup_slack_ns": -0.06})
    assert missed_before_routing(slacks, 0.1) == {}


@pytest.mark.parametrize("guard", [-0.05, float("nan"), float("inf"), "x"])
def test_bad_guard_fails(guard):
    with pytest.raises(FlowReportError):
        missed_before_routing(corner_slacks(slack_report(130, 60, 250, 25)), guard)


@pytest.mark.parametrize("setup", [-300, -51, -50, 0, 120])
@pytest.mark.parametrize("hold", [-120, -50, -49, 0, 25])
def test_early_stop_prints_only_failing_figures(setup, hold):
    for slacks in (slack_report(setup, 60, 250, hold), slack_report(250, hold, setup, 60)):
        missed = missed_before_routing(corner_slacks(slacks), GUARD)
        assert all(value < -GUARD for value in missed.values())
        assert ("setup_slack_ns" in missed) == (setup < -50)
        assert ("hold_slack_ns" in missed) == (hold < -50)


def test_early_report_without_a_corner_fails():
    with pytest.raises(FlowReportError):
        missed_before_routing(corner_slacks(slack_report(-500, 60, 250, 25).replace("corner fast", "corner typ")),
                              GUARD)


# Routing

def test_route_violations_with_report():
    assert route_violations(ROUTE, DRC) == 2


def test_clean_route_has_an_empty_report():
    clean = ROUTE.replace("Number of violations = 2.", "Number of violations = 0.")
    assert route_violations(clean, "") == 0


def test_route_count_must_match_report():
    with pytest.raises(FlowReportError):
        route_violations(ROUTE, "")


def test_unfinished_route_fails():
    with pytest.raises(FlowReportError):
        route_violations(ROUTE[:ROUTE.index("[INFO DRT-0198]")], DRC)


def test_route_log_without_count_fails():
    text = "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowReportError):
        route_violations(text, "")


# Power and constraints

def test_power_of_each_corner():
    power = corner_power_mw(FINISH)
    assert power["slow"] == pytest.approx(3.36)
    assert power["fast"] == pytest.approx(4.75)


def test_power_missing_corner_fails():
    with pytest.raises(FlowReportError):
        corner_power_mw(FINISH[:FINISH.index("Corner: fast")])


def test_derates():
    assert derates(SDC) == pytest.approx((0.95, 1.05))


def test_missing_derate_fails():
    with pytest.raises(FlowReportError):
        derates(SDC.replace("set_timing_derate -late 1.0500\n", ""))


# Code budget from the constraints

CODE_SDC = """set fb_high 500
create_clock -name FBCLK -period $fb_period -waveform [list 0 $fb_high] [get_ports FBCLK]
set_output_delay 100 -clock FBCLK -clock_fall [get_ports {RESIDUE[*] MOD[*]}]
"""


def test_code_budget_is_high_time_less_output_delay():
    assert code_budget_ps(CODE_SDC) == pytest.approx(400)
    assert code_budget_ps(CODE_SDC.replace("set fb_high 500", "set fb_high 600")) == pytest.approx(500)
    assert code_budget_ps(CODE_SDC.replace("set_output_delay 100", "set_output_delay 150")) == pytest.approx(350)


def test_code_budget_of_the_project_constraints():
    sdc = (pathlib.Path(__file__).resolve().parent.parent / "flow/constraint.sdc").read_text()
    assert code_budget_ps(sdc) == pytest.approx(400)


def test_code_budget_refuses_missing_or_doubled_lines():
    with pytest.raises(FlowReportError):
        code_budget_ps(CODE_SDC.replace("set fb_high 500\n", ""))
    with pytest.raises(FlowReportError):
        code_budget_ps(CODE_SDC.replace("set_output_delay", "set_input_delay"))
    with pytest.raises(FlowReportError):
        code_budget_ps(CODE_SDC + CODE_SDC.splitlines()[2] + "\n")
    with pytest.raises(FlowReportError):
        code_budget_ps(CODE_SDC.replace("set_output_delay 100", "set_output_delay 700"))
    with pytest.raises(FlowReportError):
        code_budget_ps(CODE_SDC.replace("set fb_high 500", "set fb_high x"))

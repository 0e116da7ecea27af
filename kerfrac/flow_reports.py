"""Figures from the logic's OpenROAD reports"""

import re

from kerfrac.measure import finite_number, worst

CORNERS = ("slow", "fast")

_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
_ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
_DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
_TIME_UNIT = re.compile(r"^\s*time 1(ps|ns)\s*$", re.M)
_CORNER = re.compile(r"^corner (\w+)$")
_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
_POWER_CORNER = re.compile(r"^Corner: (\w+)$")
_POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[0-9.]+%$")

_DERATE = re.compile(r"^set_timing_derate -(early|late) (\S+)$", re.M)

_TIME_SCALE = {"ps": 1e-3, "ns": 1.0}


class FlowReportError(ValueError):
    pass


def _number(text, what):
    return finite_number(text, what, FlowReportError)


def route_violations(log_text, drc_text):
    """Violations left by detailed routing.

    The count is the last one that the router's log prints before it completes. The
    DRC report must list exactly as many entries, and is empty when there are none.
    """
    done = _ROUTE_DONE.search(log_text)
    if not done:
        raise FlowReportError("detailed routing did not complete")
    counts = _VIOLATIONS.findall(log_text, 0, done.start())
    if not counts:
        raise FlowReportError("detailed routing printed no violation count")
    count = int(counts[-1])

    # Cross-check with the DRC report
    listed = len(_DRC_ENTRY.findall(drc_text))
    if listed != count:
        raise FlowReportError(f"router's log gives {count} violations, its DRC report lists {listed}")
    return count


def corner_slacks(text):
    """Worst setup and hold slack of each corner in ns, from the slack report.

    The report gives the time unit, then for each corner its line 'corner NAME' and
    OpenSTA's worst max and min slack, and ends with 'end'.
    """
    units = _TIME_UNIT.findall(text)
    if len(units) != 1:
        raise FlowReportError("slack report: no single time unit")
    scale = _TIME_SCALE[units[0]]

    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise FlowReportError("slack report: truncated, no end line")

    slacks = {}
    corner = None
    for line in lines:
        match = _CORNER.fullmatch(line)
        if match:
            corner = match.group(1)
            if corner in slacks:
                raise FlowReportError(f"slack report: corner {corner} twice")
            slacks[corner] = {}
            continue
        match = _SLACK.fullmatch(line)
        if match:
            if corner is None:
                raise FlowReportError("slack report: slack before any corner")
            check = "setup" if match.group(1) == "max" else "hold"
            if check in slacks[corner]:
                raise FlowReportError(f"slack report: {check} of {corner} twice")
            slacks[corner][check] = _number(match.group(2), f"{check} slack at {corner}") * scale
        elif line.startswith("worst slack"):
            raise FlowReportError(f"slack report: garbled line {line!r}")

    # Require both checks at every corner
    for name in CORNERS:
        if name not in slacks:
            raise FlowReportError(f"slack report: corner {name} missing")
        for check in ("setup", "hold"):
            if check not in slacks[name]:
                raise FlowReportError(f"slack report: {check} of {name} missing")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the slow and fast corners."""
    setup = worst([slacks[name]["setup"] for name in CORNERS], key="min")
    hold = worst([slacks[name]["hold"] for name in CORNERS], key="min")
    return setup, hold


def missed_before_routing(slacks, guard_ns):
    """Slack rows already missed after global routing, with their worst slack in ns.

    The flow repairs timing for the last time at global routing, so only the
    routed extraction can still move a slack. A row counts as missed only when
    its worst slack lies more than guard_ns below zero. An empty result says
    nothing about a pass, which only the routed layout can give.
    """
    guard = _number(guard_ns, "guard")
    if guard < 0:
        raise FlowReportError(f"guard must not be negative, not {guard}")
    setup, hold = worst_slacks(slacks)
    missed = {}
    if setup < -guard:
        missed["setup_slack_ns"] = setup
    if hold < -guard:
        missed["hold_slack_ns"] = hold
    return missed


def corner_power_mw(text):
    """Total power of each corner in mW, from report_power tables each headed 'Corner: NAME'."""
    power = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        match = _POWER_CORNER.fullmatch(line)
        if match:
            corner = match.group(1)
            continue
        match = _POWER_TOTAL.fullmatch(line)
        if match and corner is not None:
            if corner in power:
                raise FlowReportError(f"final report: power of {corner} twice")
            power[corner] = _number(match.group(4), f"power at {corner}") * 1e3
            corner = None

    for name in CORNERS:
        if name not in power:
            raise FlowReportError(f"final report: power of {name} missing")
    return power


def derates(sdc_text):
    """Early and late derate of the flow's written constraints."""
    found = {}
    for kind, value in _DERATE.findall(sdc_text):
        if kind in found:
            raise FlowReportError(f"constraints: {kind} derate twice")
        found[kind] = _number(value, f"{kind} derate")
    if set(found) != {"early", "late"}:
        raise FlowReportError("constraints: early or late derate missing")
    return found["early"], found["late"]


_SET = re.compile(r"^set (\w+) (\S+)\s*$", re.M)
_CODE_DELAY = re.compile(r"^set_output_delay (\S+) -clock FBCLK -clock_fall \[get_ports \{RESIDUE\[\*\] MOD\[\*\]\}\]\s*$", re.M)


def code_budget_ps(sdc_text):
    """Time from FBCLK's rising edge by which the constraints make RESIDUE and MOD settle.

    The constraints time both on FBCLK's falling edge, fb_high after the rise, with an
    output delay before it, so the budget is fb_high less that delay.
    """
    values = dict(_SET.findall(sdc_text))
    if "fb_high" not in values:
        raise FlowReportError("constraints: fb_high not set")
    high = _number(values["fb_high"], "fb_high")
    delays = _CODE_DELAY.findall(sdc_text)
    if len(delays) != 1:
        raise FlowReportError(f"constraints: {len(delays)} output delays on RESIDUE and MOD, one needed")
    delay = _number(delays[0], "code output delay")
    if not 0 <= delay < high:
        raise FlowReportError(f"constraints: output delay {delay} ps does not fit FBCLK's {high} ps high time")
    return high - delay

"""Figures of the logic's reset test and self-checking testbench"""

import re

CHECK_LINE = re.compile(r"check (\w+) (\w+) (pass|fail)( .*)?")
END_LINE = re.compile(r"case (\w+) end failures (\d+) cal_fail ([01]) cycles (\d+)")
MASK_LINE = re.compile(r"check (\w+) ([01]+)")


class LogicOutputError(ValueError):
    pass


def case_result(lines, name):
    """Read one case's output and return its failures, CAL_FAIL and checks.

    The case must end with its own end line, every check line must be well formed,
    and the failures it reports must equal the failed checks printed.
    """
    checks = {}
    end = None
    for line in lines:
        line = line.strip()
        if line.startswith("check "):
            match = CHECK_LINE.fullmatch(line)
            if not match or match.group(1) != name:
                raise LogicOutputError(f"garbled check line: {line}")
            checks.setdefault(match.group(2), []).append(match.group(3) == "pass")
        elif line.startswith("case "):
            match = END_LINE.fullmatch(line)
            if not match or match.group(1) != name or end is not None:
                raise LogicOutputError(f"garbled end line: {line}")
            end = (int(match.group(2)), int(match.group(3)), int(match.group(4)))
        elif end is not None and line and not line.startswith(("benches/", "VCD", "$finish")):
            raise LogicOutputError(f"output after the end of case {name}: {line}")

    if end is None:
        raise LogicOutputError(f"case {name} did not reach its end")
    if not checks:
        raise LogicOutputError(f"case {name} printed no checks")
    failed = sum(not result for results in checks.values() for result in results)
    if failed != end[0]:
        raise LogicOutputError(f"case {name} reports {end[0]} failures but printed {failed}")
    return {"failures": end[0], "cal_fail": end[1], "cycles": end[2], "checks": checks}


def unknown_outputs(lines, labels, width):
    """Count output bits unknown at any check of the reset test."""
    masks = {}
    done = False
    for line in lines:
        line = line.strip()
        if line == "done":
            done = True
        elif line.startswith("check"):
            match = MASK_LINE.fullmatch(line)
            if not match or len(match.group(2)) != width or match.group(1) in masks:
                raise LogicOutputError(f"garbled check line: {line}")
            masks[match.group(1)] = int(match.group(2), 2)

    if not done:
        raise LogicOutputError("reset test ended early")
    if list(masks) != list(labels):
        missing = [label for label in labels if label not in masks]
        raise LogicOutputError(f"reset checks missing or out of order: {missing or list(masks)}")

    union = 0
    for mask in masks.values():
        union |= mask
    return bin(union).count("1")

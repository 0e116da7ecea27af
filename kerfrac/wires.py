"""Figures of the doubled wire-load runs"""

import math
import re

from kerfrac.measure import finite_number

_FIGURE = re.compile(r"^(\w+) = (\S+)$")
_RECOVERY = re.compile(r"repeat their delays within (\S+) LSB$")


class FigureError(ValueError):
    pass


def _number(name, text):
    return finite_number(text, name, FigureError)


def figures(log, names):
    """Values of the named figures from a bench log, each printed exactly once as "name = value"."""
    found = {}
    for line in log.splitlines():
        line = line.strip()
        words = line.replace("=", " = ").split()
        if not words or words[0] not in names:
            continue
        match = _FIGURE.match(line)
        if not match:
            raise FigureError(f"{words[0]}: garbled line {line!r}")
        name = match.group(1)
        if name in found:
            raise FigureError(f"{name}: printed twice")
        found[name] = _number(name, match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"no {', '.join(missing)} in the log")
    return found


def recovery(log):
    """Largest repeat error of codes 0 and 127 at the acquisition spacing, in LSB, or None when not run."""
    values = []
    for line in log.splitlines():
        if "repeat their delays" not in line:
            continue
        match = _RECOVERY.search(line.strip())
        if not match:
            raise FigureError(f"recovery: garbled line {line.strip()!r}")
        values.append(_number("recovery", match.group(1)))
    if len(values) > 1:
        raise FigureError("recovery: printed more than once")
    return values[0] if values else None


def bench_error(log):
    """The last error line of a bench log, or None."""
    errors = [line.strip() for line in log.splitlines() if line.strip().startswith("error:")]
    return errors[-1] if errors else None


def margin(value, limit, kind):
    """Distance of value inside its limit, negative when it fails. kind is "max" or "min"."""
    if kind not in ("max", "min"):
        raise FigureError(f"unknown limit kind {kind!r}")
    for number in (value, limit):
        if not math.isfinite(number):
            raise FigureError(f"margin of a value that is not finite ({number})")
    return limit - value if kind == "max" else value - limit

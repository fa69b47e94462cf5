# =============================================================================
# printed.py : figures a bench prints as name = value
# =============================================================================

import math
import re

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def read_printed(path, error):
    """Every 'name = value' line of a log, values left as text."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise error(f"cannot read {path}: {problem.strerror}")
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def number(found, name, path, error):
    """One printed figure as a finite number, or error raised."""
    if name not in found:
        raise error(f"{path} prints no {name}")
    try:
        value = float(found[name])
    except ValueError:
        raise error(f"{path}: {name} is not a number: {found[name]!r}")
    if not math.isfinite(value):
        raise error(f"{path}: {name} is not finite")
    return value

# Flow report readers

import math
import re


class ReportError(Exception):
    pass


def make_variables(text, names):
    """Values of the named variables from make's print-NAME lines, each a list of words."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}: (.*)$", text, re.MULTILINE)
        if len(lines) != 1 or not lines[0].split():
            raise ReportError(f"expected one value of {name}, found {len(lines)} lines")
        found[name] = lines[0].split()
    return found


def route_violations(route_log, drc_report):
    """Violations that the detailed router left, from its last count, checked against its report's entries."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log, re.MULTILINE)
    if not counts:
        raise ReportError("the detailed route log gives no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise ReportError(f"the detailed route log counts {count} violations and its report lists {listed}")
    return count


def antenna_violations(text):
    """Nets that break the antenna rule, from one check_antennas run."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, re.MULTILINE)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"expected one antenna count of nets and of pins, found {len(nets)} and {len(pins)}")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise ReportError(f"antenna counts disagree: {nets[0]} nets and {pins[0]} pins")
    return int(nets[0])


def _number(text, pattern, what):
    values = re.findall(pattern, text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one {what}, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ReportError(f"{what} is not a number: {values[0]}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {values[0]}, so no path was timed")
    return value


def corner_slack(text):
    """Corner name, worst setup and worst hold slack (ns) from one timing session."""
    corners = re.findall(r"^corner (\S+)\s*$", text, re.MULTILINE)
    if len(corners) != 1:
        raise ReportError(f"expected one corner name, found {len(corners)}")
    setup = _number(text, r"^worst slack max (\S+)\s*$", f"setup slack at {corners[0]}")
    hold = _number(text, r"^worst slack min (\S+)\s*$", f"hold slack at {corners[0]}")
    return corners[0], setup, hold


def worst(slacks):
    """Least slack over the corners, with the corner that sets it."""
    if not slacks:
        raise ReportError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]

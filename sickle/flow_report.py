# Flow report reading

import math
import re

CORNERS = ("slow", "fast")


class FlowReportError(ValueError):
    pass


def route_violations(text):
    """Count the detailed router's violations; an empty report is a clean route."""
    violations = boxes = 0
    for line in text.splitlines():
        if re.match(r"\s*violation type:", line):
            violations += 1
        elif re.match(r"\s*bbox = \(", line):
            boxes += 1
        elif line.strip() and not re.match(r"\s*(srcs|comment):", line):
            raise FlowReportError(f"unexpected line in the routing DRC report: {line.strip()[:80]}")
    if boxes != violations:
        raise FlowReportError(f"the routing DRC report has {violations} violations but {boxes} boxes")
    return violations


def drc_violations(text):
    """Count the items of a KLayout report database."""
    if not re.search(r"<report-database>", text) or not re.search(r"</report-database>\s*$", text):
        raise FlowReportError("the KLayout DRC report is not a complete report database")
    items = re.search(r"<items>(.*?)</items>|<items\s*/>", text, re.S)
    if items is None:
        raise FlowReportError("the KLayout DRC report has no item list")
    return len(re.findall(r"<item>", items.group(1) or ""))


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack at each corner, from the lines that the final timing script prints."""
    pattern = re.compile(r"^corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)\s*$")
    slacks = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        corner = match.group(1)
        if corner in slacks:
            raise FlowReportError(f"corner {corner} is reported twice")
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            setup = hold = math.nan
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise FlowReportError(f"unparsed slack at corner {corner}: {line.strip()}")

        # OpenSTA prints a huge slack where no path is constrained
        if not all(abs(value) < 1e6 for value in (setup, hold)):
            raise FlowReportError(f"corner {corner} has no constrained path: {line.strip()}")
        slacks[corner] = {"setup": setup, "hold": hold}
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise FlowReportError(f"no slack reported for corner {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """The least setup and hold slack over every corner."""
    return {check: min(corner[check] for corner in slacks.values()) for check in ("setup", "hold")}

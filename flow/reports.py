"""Figures read from the OpenROAD flow's reports and the corner timing logs."""

import math
import re


class ReportError(ValueError):
    """A report is missing a line that the figures need, or holds a garbled one."""


# Labels of the violation counts in the final report
FINAL_COUNTS = {
    "setup": "setup violation count",
    "hold": "hold violation count",
    "slew": "max slew violation count",
    "capacitance": "max cap violation count",
    "fanout": "max fanout violation count",
}

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", re.M)
DRC_MARKER = re.compile(r"^violation type:", re.M)
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 \S+% utilization\.$", re.M)
TIMING_FIGURE = re.compile(r"^sta: (\w+) = (\S*)$", re.M)
TIMING_NAMES = ("async_pins", "recovery_checked", "removal_checked", "setup_clean",
                "setup_slack_ns", "hold_slack_ns")


def _count(text, where):
    try:
        value = int(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a count") from None
    if value < 0:
        raise ReportError(f"{where}: negative count {value}")
    return value


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not a finite number")
    return value


def final_counts(text):
    """Setup, hold, slew, capacitance and fanout violation counts of the final report."""
    counts = {}
    for name, label in FINAL_COUNTS.items():
        found = re.findall(rf"^{re.escape(label)} (\S*)$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"final report: expected one '{label}' line, found {len(found)}")
        counts[name] = _count(found[0], f"final report, {label}")
    return counts


def route_violations(log, drc_report):
    """Violations left by detailed routing.

    The router writes an empty DRC report when it finishes clean, so the count
    is taken from its last iteration in the log and must agree with the markers
    in the report.
    """
    found = ROUTE_COUNT.findall(log)
    if not found:
        raise ReportError("route log: no 'Number of violations' line")
    count = _count(found[-1], "route log")
    markers = len(DRC_MARKER.findall(drc_report))
    if drc_report.strip() and not markers:
        raise ReportError("DRC report: text without any violation marker")
    if markers != count:
        raise ReportError(f"route log gives {count} violations, the DRC report {markers}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule after the last check in the route log."""
    found = ANTENNA_COUNT.findall(log)
    if not found:
        raise ReportError("route log: no antenna check")
    return _count(found[-1], "route log, antenna check")


def design_area(log):
    """Standard-cell area in um2, fill excluded, from the final report's log."""
    found = DESIGN_AREA.findall(log)
    if not found:
        raise ReportError("final log: no 'Design area' line")
    return _number(found[-1], "final log, design area")


def cell_count(log):
    """Placed cells other than fill, from the cell type report of the final log."""
    start = log.rfind("Cell type report:")
    if start < 0:
        raise ReportError("final log: no cell type report")
    rows = {}
    for line in log[start:].splitlines()[1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+[\d.]+$", line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise ReportError("final log: the cell type report has no total")
    return rows["Total"] - rows.get("Fill cell", 0)


def corner_timing(log, corner):
    """Worst of setup and hold slack in ns from one corner's timing log.

    The log must also show that recovery and removal are checked on every
    asynchronous register pin, and that check_setup found no unconstrained
    endpoint, unclocked register or loop.
    """
    figures = {}
    for name, value in TIMING_FIGURE.findall(log):
        if name in figures:
            raise ReportError(f"{corner} timing: {name} printed twice")
        figures[name] = value
    missing = [name for name in TIMING_NAMES if name not in figures]
    if missing:
        raise ReportError(f"{corner} timing: no {', '.join(missing)}")
    pins = _count(figures["async_pins"], f"{corner} timing, async_pins")
    if pins == 0:
        raise ReportError(f"{corner} timing: no asynchronous register pin")
    for check in ("recovery", "removal"):
        timed = _count(figures[f"{check}_checked"], f"{corner} timing, {check}_checked")
        if timed != pins:
            raise ReportError(f"{corner} timing: {check} checked on {timed} of {pins} asynchronous pins")
    if figures["setup_clean"] != "1":
        raise ReportError(f"{corner} timing: check_setup reported problems")
    setup = _number(figures["setup_slack_ns"], f"{corner} timing, setup_slack_ns")
    hold = _number(figures["hold_slack_ns"], f"{corner} timing, hold_slack_ns")
    return worst(setup, hold)


def worst(*slacks):
    """The smallest of the slacks given."""
    if not slacks:
        raise ReportError("no slack to compare")
    for slack in slacks:
        _number(str(slack), "slack")
    return min(slacks)

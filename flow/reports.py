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


# Power report and its activity

POWER_PARTS = ("internal", "switching", "leakage")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_SCALE_UW = {"Watts": 1e6}
POWER_UNIT = re.compile(r"^\s+Power\s+Power\s+Power\s+Power \((\S+)\)\s*$", re.M)
POWER_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%$", re.M)
ANNOTATED = re.compile(r"^Annotated (\S+) pin activities\.$", re.M)
ANNOTATION_ROW = re.compile(r"^(vcd|unannotated)\s+(\S+)$", re.M)
VCD_WARNING = re.compile(r"^\[WARNING STA-145\d\].*$", re.M)


def _power_section(log, corner):
    """The text between the markers that power.tcl prints around report_power."""
    begins = log.count("power: begin")
    ends = log.count("power: end")
    if begins != 1 or ends != 1:
        raise ReportError(f"{corner} power: expected one report between markers, "
                          f"found {begins} begin and {ends} end markers")
    section = log.split("power: begin", 1)[1].split("power: end", 1)[0]
    if not section.strip():
        raise ReportError(f"{corner} power: empty report")
    return section


def power(log, corner):
    """Internal, switching, leakage and total power in uW from one report_power.

    Every part must be positive, and the groups and the parts must add up to
    the total, so that a truncated or garbled report fails.
    """
    section = _power_section(log, corner)
    units = POWER_UNIT.findall(section)
    if len(units) != 1:
        raise ReportError(f"{corner} power: expected one unit header, found {len(units)}")
    if units[0] not in POWER_SCALE_UW:
        raise ReportError(f"{corner} power: unknown unit '{units[0]}'")
    scale = POWER_SCALE_UW[units[0]]

    rows = {}
    for name, *values in POWER_ROW.findall(section):
        if name in rows:
            raise ReportError(f"{corner} power: row {name} printed twice")
        rows[name] = [_number(value, f"{corner} power, {name}") for value in values]
    missing = [name for name in (*POWER_GROUPS, "Total") if name not in rows]
    if missing:
        raise ReportError(f"{corner} power: no {', '.join(missing)} row")

    # Check the sums, to within the rounding of four digits
    total = rows["Total"][3]
    parts = dict(zip(POWER_PARTS, rows["Total"][:3]))
    tolerance = 1e-3 * abs(total)
    if abs(sum(parts.values()) - total) > tolerance:
        raise ReportError(f"{corner} power: parts add up to {sum(parts.values())}, the total is {total}")
    for column, name in enumerate((*POWER_PARTS, "total")):
        groups = sum(rows[group][column] for group in POWER_GROUPS)
        if abs(groups - rows["Total"][column]) > tolerance:
            raise ReportError(f"{corner} power: the groups add up to {groups} {name}, "
                              f"the total row gives {rows['Total'][column]}")

    figures = {name: value * scale for name, value in parts.items()}
    figures["total"] = total * scale
    for name, value in figures.items():
        if not value > 0:
            raise ReportError(f"{corner} power: {name} is {value}, not positive")
    return figures


def activity_annotation(log, corner):
    """Pins annotated from the VCD; every pin must be, and the reader must not warn."""
    warnings = VCD_WARNING.findall(log)
    if warnings:
        raise ReportError(f"{corner} power: the VCD reader warned: {warnings[0]}")
    found = ANNOTATED.findall(log)
    if len(found) != 1:
        raise ReportError(f"{corner} power: expected one 'Annotated ... pin activities' line, found {len(found)}")
    annotated = _count(found[0], f"{corner} power, annotated pins")
    # The annotation report leaves out the vcd row when no pin matched
    rows = {}
    for source, count in ANNOTATION_ROW.findall(log):
        if source in rows:
            raise ReportError(f"{corner} power: {source} row printed twice")
        rows[source] = _count(count, f"{corner} power, {source} pins")
    if "unannotated" not in rows:
        raise ReportError(f"{corner} power: no activity annotation report")
    from_vcd = rows.get("vcd", 0)
    unannotated = rows["unannotated"]
    if annotated == 0 or from_vcd != annotated:
        raise ReportError(f"{corner} power: {annotated} pins annotated, {from_vcd} from the VCD")
    if unannotated != 0:
        raise ReportError(f"{corner} power: {unannotated} pins without activity from the VCD")
    return annotated


def vcd_span(text):
    """Time in s from the first to the last time stamp of a VCD."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise ReportError("VCD: no timescale")
    unit = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    if "$enddefinitions" not in text:
        raise ReportError("VCD: no end of definitions")
    body = text.split("$enddefinitions", 1)[1]
    stamps = [_count(stamp, "VCD time stamp") for stamp in re.findall(r"^#(\S+)\s*$", body, re.M)]
    if len(stamps) < 2:
        raise ReportError("VCD: fewer than two time stamps")
    if stamps != sorted(stamps):
        raise ReportError("VCD: time stamps out of order")
    return (stamps[-1] - stamps[0]) * unit

import math
import pathlib
import re

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

SLACK_LINE = re.compile(r"^(\w+)\s+(\S+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_LINE = re.compile(r"^(violation type:|srcs:|bbox = )")
CELL_ROW = re.compile(r"^\s{2}(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$")
DESIGN_AREA = re.compile(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.", re.MULTILINE)

# OpenSTA gives about 1e30 where no path is constrained
LARGEST_SLACK_NS = 1000.0


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: not found")
    return path.read_text()


def corner_slacks(text, corner):
    """Worst setup and hold slack of one corner's timing report."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise ReportError(f"timing at {corner}: the report does not begin with 'corner {corner}'")
    if lines[-1] != "end":
        raise ReportError(f"timing at {corner}: the report has no end line")

    found = {}
    for line in lines[1:-1]:
        match = SLACK_LINE.match(line)
        if not match or match.group(1) not in SLACKS:
            raise ReportError(f"timing at {corner}: unparsed line '{line}'")
        name, value = match.groups()
        if name in found:
            raise ReportError(f"timing at {corner}: {name} given twice")
        try:
            number = float(value)
        except ValueError as error:
            raise ReportError(f"timing at {corner}: {name} '{value}' is not a number") from error
        if not math.isfinite(number) or abs(number) > LARGEST_SLACK_NS:
            raise ReportError(f"timing at {corner}: {name} of {value} ns, so no path was timed")
        found[name] = number

    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise ReportError(f"timing at {corner}: no " + ", ".join(missing))
    return found


def worst_slacks(reports):
    """The least of each slack over the corners, with the corner that gave it."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise ReportError("no timing at " + ", ".join(missing))
    worst = {}
    for name in SLACKS:
        corner = min(CORNERS, key=lambda corner: reports[corner][name])
        worst[name] = (reports[corner][name], corner)
    return worst


def route_violations(log_text, drc_text):
    """Violations left by the last iteration of the detailed router.

    The count in the router's log must agree with the entries of its DRC report."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ReportError("detailed route: no violation count in the log")
    final = int(counts[-1])

    listed = 0
    for line in drc_text.splitlines():
        if not line.strip():
            continue
        if not DRC_LINE.match(line.strip()):
            raise ReportError(f"detailed route: unparsed line '{line.strip()}' in the DRC report")
        if line.startswith("violation type:"):
            listed += 1
    if listed != final:
        raise ReportError(f"detailed route: the log counts {final} violations, the DRC report lists {listed}")
    return final


def cell_usage(text):
    """Cell count and area of the final design, without filler cells."""
    rows = {}
    heading = text.find("Cell type report:")
    if heading < 0:
        raise ReportError("final report: no cell type report")
    for line in text[heading:].splitlines()[1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise ReportError("final report: no total in the cell type report")
    fill = rows.get("Fill cell", (0, 0.0))
    area = DESIGN_AREA.search(text)
    if not area:
        raise ReportError("final report: no design area")
    return {"cells": rows["Total"][0] - fill[0],
            "area_um2": float(area.group(1)),
            "utilization_pct": float(area.group(2))}

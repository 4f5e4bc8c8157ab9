import math
import pathlib
import re

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

# check_setup's warnings, each with its figure
SETUP_WARNINGS = (
    ("no_input_delay_ports", re.compile(r"input ports? missing set_input_delay")),
    ("no_output_delay_ports", re.compile(r"output ports? missing set_output_delay")),
    ("unclocked_registers", re.compile(r"unclocked register/latch pins?")),
    ("multiple_clock_pins", re.compile(r"register/latch pins? with multiple clocks")),
    ("unconstrained_endpoints", re.compile(r"unconstrained endpoints?")),
    ("timing_loops", re.compile(r"combinational loops? in the design")),
    ("unsourced_generated_clocks", re.compile(r"generated clocks? not connected to a clock source")),
)
CONSTRAINT_CHECKS = ("constraint_warnings",) + tuple(name for name, _ in SETUP_WARNINGS)
LIMITS = {"max_slew": "max slew", "max_capacitance": "max capacitance", "max_fanout": "max fanout"}
CHECKS = CONSTRAINT_CHECKS + tuple(f"{name}_violations" for name in LIMITS) + ("antenna_violations",)
SECTIONS = ("constraints", "check_setup") + tuple(LIMITS) + ("antenna",)

SLACK_LINE = re.compile(r"^(\w+)\s+(\S+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_LINE = re.compile(r"^(violation type:|srcs:|bbox = )")
CELL_ROW = re.compile(r"^\s{2}(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$")
DESIGN_AREA = re.compile(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.", re.MULTILINE)
MESSAGE = re.compile(r"^\[(INFO|WARNING|ERROR) [A-Z]+-\d+\] \S")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+)\.$")
LIMIT_HEADING = re.compile(r"^Pin\s+Limit\s+\w+\s+Slack$")
LIMIT_RULE = re.compile(r"^-+$")
LIMIT_ROW = re.compile(r"^\S+\s+-?[0-9.]+\s+-?[0-9.]+\s+(?:-?[0-9.]+\s+)?\(VIOLATED\)$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.$")

# OpenSTA gives about 1e30 where no path is constrained, and where no pin has
# a limit
LARGEST_SLACK_NS = 1000.0
LARGEST_LIMIT = 1e20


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


def worst_over_corners(reports, names, pick, what):
    """The worst of each figure over the corners, with the corner that gave it."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise ReportError(f"no {what} at " + ", ".join(missing))
    worst = {}
    for name in names:
        corner = pick(CORNERS, key=lambda corner: reports[corner][name])
        worst[name] = (reports[corner][name], corner)
    return worst


def worst_slacks(reports):
    """The least of each slack over the corners."""
    return worst_over_corners(reports, SLACKS, min, "timing")


def corner_checks(text, corner):
    """Counts of the constraint, electrical and antenna checks of one corner's checks report."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise ReportError(f"checks at {corner}: the report does not begin with 'corner {corner}'")
    if lines[-1] != "end":
        raise ReportError(f"checks at {corner}: the report has no end line")

    sections = {}
    body = None
    for line in lines[1:-1]:
        if line.startswith("section "):
            name, *arguments = line.split()[1:] or [""]
            if name not in SECTIONS:
                raise ReportError(f"checks at {corner}: unknown section '{line}'")
            if name in sections:
                raise ReportError(f"checks at {corner}: section {name} given twice")
            body = []
            sections[name] = (arguments, body)
        elif body is None:
            raise ReportError(f"checks at {corner}: unparsed line '{line}'")
        else:
            body.append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise ReportError(f"checks at {corner}: no section " + ", ".join(missing))

    where = f"checks at {corner}"
    counts = {"constraint_warnings": constraint_warnings(*sections["constraints"], where)}
    counts.update(setup_warnings(*sections["check_setup"], where))
    for name in LIMITS:
        counts[f"{name}_violations"] = limit_violations(name, *sections[name], where)
    counts["antenna_violations"] = antenna_violations(*sections["antenna"], where)
    return counts


def constraint_warnings(arguments, lines, where):
    """Warnings and errors raised while the constraints were read."""
    if arguments:
        raise ReportError(f"{where}: constraints section takes no count")
    count = 0
    for line in lines:
        match = MESSAGE.match(line)
        if not match:
            raise ReportError(f"{where}: unparsed line '{line}' among the constraint messages")
        if match.group(1) != "INFO":
            count += 1
    return count


def setup_warnings(arguments, lines, where):
    """check_setup's counts, each checked against the pins it lists."""
    if arguments:
        raise ReportError(f"{where}: check_setup section takes no count")
    counts = {name: 0 for name, _ in SETUP_WARNINGS}
    listed = {}
    name = None
    for line in lines:
        match = SETUP_WARNING.match(line)
        if match:
            name = next((name for name, kind in SETUP_WARNINGS if kind.fullmatch(match.group(2))), None)
            if name is None:
                raise ReportError(f"{where}: unknown check_setup warning '{line}'")
            if name in listed:
                raise ReportError(f"{where}: check_setup warning '{line}' given twice")
            counts[name] = int(match.group(1))
            listed[name] = 0
        elif line.startswith("  ") and name is not None:
            listed[name] += 1
        else:
            raise ReportError(f"{where}: unparsed line '{line}' in the check_setup output")

    # a loop is listed over several lines, so loops are not counted by line
    for name, count in listed.items():
        if name != "timing_loops" and count != counts[name]:
            raise ReportError(f"{where}: check_setup counts {counts[name]} for {name} and lists {count}")
    return counts


def limit_violations(name, arguments, lines, where):
    """Violators of a slew, capacitance or fanout limit.

    The worst slack in the heading must be negative exactly when violators are listed."""
    if len(arguments) != 2:
        raise ReportError(f"{where}: {name} section needs the worst slack and its limit")
    try:
        slack, limit = (float(value) for value in arguments)
    except ValueError as error:
        raise ReportError(f"{where}: {name} slack or limit '{' '.join(arguments)}' is not a number") from error
    if not math.isfinite(slack) or not math.isfinite(limit) or not 0 < limit < LARGEST_LIMIT:
        raise ReportError(f"{where}: {name} limit of {arguments[1]}, so no pin was checked")

    count = 0
    if lines:
        if lines[0] != LIMITS[name] or len(lines) < 4 or not LIMIT_HEADING.match(lines[1]) \
                or not LIMIT_RULE.match(lines[2]):
            raise ReportError(f"{where}: {name} listing has no heading")
        for line in lines[3:]:
            if not LIMIT_ROW.match(line):
                raise ReportError(f"{where}: unparsed line '{line}' in the {name} listing")
            count += 1
    if (count > 0) != (slack < 0):
        raise ReportError(f"{where}: {name} lists {count} violators with a worst slack of {arguments[0]}")
    return count


def antenna_violations(arguments, lines, where):
    """Nets in antenna violation, as counted by check_antennas and by its messages."""
    if len(arguments) != 1 or not arguments[0].isdigit():
        raise ReportError(f"{where}: antenna section needs a count of nets, not '{' '.join(arguments)}'")
    found = {}
    for line in lines:
        match = ANTENNA_COUNT.match(line)
        if not match or match.group(2) in found:
            raise ReportError(f"{where}: unparsed line '{line}' in the antenna check")
        found[match.group(2)] = int(match.group(1))
    if set(found) != {"net", "pin"}:
        raise ReportError(f"{where}: the antenna check gives no net and pin counts")
    nets = int(arguments[0])
    if found["net"] != nets or (found["pin"] > 0) != (nets > 0):
        raise ReportError(f"{where}: the antenna check returns {nets} nets and reports "
                          f"{found['net']} nets and {found['pin']} pins")
    return nets


def worst_checks(reports):
    """The largest of each check's count over the corners."""
    return worst_over_corners(reports, CHECKS, max, "checks")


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


def figures(worst, violations, checks):
    """The bench's figures, by name. Slack counts only when every clock, port and endpoint is constrained."""
    printed = {}
    if not any(checks[name][0] for name in CONSTRAINT_CHECKS):
        printed.update({name: f"{worst[name][0]:.4f}" for name in SLACKS})
    printed["route_violations"] = str(violations)
    printed.update({name: str(checks[name][0]) for name in CHECKS})
    return printed

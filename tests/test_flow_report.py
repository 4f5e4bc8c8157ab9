import pathlib

import pytest

from rajtik.flow_report import (CHECKS, SECTIONS, ReportError, cell_usage, corner_checks, corner_slacks, figures,
                                 read, route_violations, worst_checks, worst_slacks)

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def slacks(setup, hold):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold}


def test_corner_report_known_values():
    assert corner_slacks(read(CASES / "timing_slow.rpt"), "slow") == slacks(2.1738, 0.2021)
    assert corner_slacks(read(CASES / "timing_fast.rpt"), "fast") == slacks(3.4787, 0.0550)


def test_negative_slack_keeps_its_sign():
    text = "corner slow\nsetup_slack_ns -0.3120\nhold_slack_ns -0.0040\nend\n"
    assert corner_slacks(text, "slow") == slacks(-0.312, -0.004)


def test_worst_over_corners_in_both_orders():
    slow = corner_slacks(read(CASES / "timing_slow.rpt"), "slow")
    fast = corner_slacks(read(CASES / "timing_fast.rpt"), "fast")
    worst = worst_slacks({"slow": slow, "fast": fast})
    assert worst == {"setup_slack_ns": (2.1738, "slow"), "hold_slack_ns": (0.0550, "fast")}

    swapped = worst_slacks({"slow": fast, "fast": slow})
    assert swapped == {"setup_slack_ns": (2.1738, "fast"), "hold_slack_ns": (0.0550, "slow")}


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="fast"):
        worst_slacks({"slow": slacks(1.0, 0.1)})


def test_wrong_corner_fails():
    with pytest.raises(ReportError, match="corner fast"):
        corner_slacks(read(CASES / "timing_slow.rpt"), "fast")


def test_missing_report_fails():
    with pytest.raises(ReportError, match="not found"):
        read(CASES / "timing_typ.rpt")


def test_garbled_report_fails():
    with pytest.raises(ReportError, match="not a number"):
        corner_slacks(read(CASES / "timing_garbled.rpt"), "slow")
    with pytest.raises(ReportError, match="no path"):
        corner_slacks(read(CASES / "timing_unconstrained.rpt"), "fast")


def test_truncated_report_fails():
    text = read(CASES / "timing_slow.rpt")
    with pytest.raises(ReportError, match="end line"):
        corner_slacks(text.replace("end\n", ""), "slow")
    with pytest.raises(ReportError, match="hold_slack_ns"):
        corner_slacks("corner slow\nsetup_slack_ns 1.0\nend\n", "slow")
    with pytest.raises(ReportError, match="unparsed"):
        corner_slacks("corner slow\nsetup_slack_ns 1.0\nhold_slack_ns\nend\n", "slow")


def test_clean_route():
    assert route_violations(read(CASES / "route_clean.log"), "") == 0


def test_route_violations_counted():
    assert route_violations(read(CASES / "route_two.log"), read(CASES / "route_two_drc.rpt")) == 2


def test_route_disagreement_fails():
    with pytest.raises(ReportError, match="lists 2"):
        route_violations(read(CASES / "route_clean.log"), read(CASES / "route_two_drc.rpt"))


def test_route_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="unparsed"):
        route_violations(read(CASES / "route_two.log"), read(CASES / "route_garbled_drc.rpt"))


def test_cell_usage_known_values():
    usage = cell_usage(read(CASES / "final_report.log"))
    assert usage == {"cells": 5639, "area_um2": 74739.0, "utilization_pct": 46.0}


def test_cell_usage_without_table_fails():
    with pytest.raises(ReportError, match="cell type"):
        cell_usage("Design area 74739 um^2 46% utilization.\n")


def clean_checks():
    return {name: 0 for name in CHECKS}


def without_section(text, name):
    """The report with one section, heading and body, taken out."""
    kept = []
    skipping = False
    for line in text.splitlines():
        if line.startswith("section ") or line == "end":
            skipping = line.split()[:2] == ["section", name]
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def test_clean_checks():
    for corner in ("slow", "fast"):
        assert corner_checks(read(CASES / f"checks_{corner}.rpt"), corner) == clean_checks()


def test_violations_counted():
    counts = corner_checks(read(CASES / "checks_violations.rpt"), "slow")
    assert counts == dict(clean_checks(), constraint_warnings=1, no_input_delay_ports=1, unclocked_registers=1,
                          unconstrained_endpoints=2, max_slew_violations=2, max_capacitance_violations=2,
                          max_fanout_violations=1, antenna_violations=1)


def test_renamed_clock_port_is_caught():
    reports = {corner: corner_checks(read(CASES / f"checks_renamed_{corner}.rpt"), corner)
               for corner in ("slow", "fast")}
    assert reports["slow"] == reports["fast"] == dict(clean_checks(), constraint_warnings=2, no_input_delay_ports=1,
                                                      unclocked_registers=21, unconstrained_endpoints=30)
    worst = worst_checks(reports)

    slacks = worst_slacks({corner: corner_slacks(read(CASES / f"timing_renamed_{corner}.rpt"), corner)
                           for corner in ("slow", "fast")})
    printed = figures(slacks, 0, worst)
    assert "setup_slack_ns" not in printed and "hold_slack_ns" not in printed
    assert printed["unclocked_registers"] != "0"


def test_slack_given_when_constraints_whole():
    checks = {name: (0, "slow") for name in CHECKS}
    slacks = {"setup_slack_ns": (2.1738, "slow"), "hold_slack_ns": (0.055, "fast")}
    printed = figures(slacks, 0, dict(checks, max_slew_violations=(3, "slow")))
    assert printed["setup_slack_ns"] == "2.1738" and printed["max_slew_violations"] == "3"


@pytest.mark.parametrize("name", SECTIONS)
def test_missing_section_fails(name):
    text = without_section(read(CASES / "checks_slow.rpt"), name)
    with pytest.raises(ReportError, match=f"no section {name}"):
        corner_checks(text, "slow")


def test_truncated_checks_fail():
    text = read(CASES / "checks_slow.rpt")
    with pytest.raises(ReportError, match="end line"):
        corner_checks(text.replace("end\n", ""), "slow")
    with pytest.raises(ReportError, match="corner fast"):
        corner_checks(text, "fast")


@pytest.mark.parametrize("old, new, message", [
    ("section antenna 0", "section antenna O", "count of nets"),
    ("section antenna 0", "section antenna 2", "returns 2 nets"),
    ("Found 0 pin violations.", "Found O pin violations.", "unparsed"),
    ("[INFO ANT-0001] Found 0 pin violations.\n", "", "no net and pin"),
    ("section max_slew 1.496904969215393", "section max_slew 1.49690496921S393", "not a number"),
    ("section max_fanout 0.0 8.0", "section max_fanout 0.0", "worst slack and its limit"),
    ("section max_fanout 0.0 8.0", "section max_fanout 1e+30 1e+30", "no pin was checked"),
    ("section max_capacitance 0.20286498963832855", "section max_capacitance -0.01", "0 violators"),
    ("section check_setup\n", "section check_setup\nWarning: There are 2O unclocked register/latch pins.\n",
     "unparsed"),
    ("section check_setup\n", "section check_setup\nWarning: There are 2 unclocked register/latch pins.\n  a/CLK\n",
     "lists 1"),
    ("section check_setup\n", "section check_setup\nWarning: There is 1 stray pin.\n  a/CLK\n", "unknown"),
    ("section constraints\n", "section constraints\nError: port not found\n", "unparsed"),
    ("section check_setup\n", "section check_setup 0\n", "takes no count"),
    ("section antenna", "section antennas", "unknown section"),
    ("corner slow\n", "corner slow\nstray line\n", "unparsed"),
])
def test_garbled_checks_fail(old, new, message):
    text = read(CASES / "checks_slow.rpt")
    assert old in text
    with pytest.raises(ReportError, match=message):
        corner_checks(text.replace(old, new), "slow")


def test_garbled_violator_listing_fails():
    text = read(CASES / "checks_violations.rpt")
    with pytest.raises(ReportError, match="unparsed"):
        corner_checks(text.replace("-0.62 (VIOLATED)", "-0.62 (VIOLATE"), "slow")
    with pytest.raises(ReportError, match="no heading"):
        corner_checks(text.replace("Pin                                   Limit Fanout  Slack\n", ""), "slow")
    with pytest.raises(ReportError, match="given twice"):
        corner_checks(text.replace("section antenna 1", "section max_fanout -1.0 1.0\nsection antenna 1"), "slow")


def test_checks_need_both_corners():
    with pytest.raises(ReportError, match="fast"):
        worst_checks({"slow": clean_checks()})

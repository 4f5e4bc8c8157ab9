import pathlib

import pytest

from rajtik.flow_report import ReportError, cell_usage, corner_slacks, read, route_violations, worst_slacks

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

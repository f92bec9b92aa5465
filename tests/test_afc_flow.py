"""Tests of the afc_flow report readers."""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location(
    "afc_flow", Path(__file__).parent.parent / "benches" / "afc_flow.py")
afc_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(afc_flow)

ReportError = afc_flow.ReportError
WINDOW = afc_flow.CROSSINGS["window"]
COUNT = afc_flow.CROSSINGS["count"]


def case(name):
    return (CASES / name).read_text()


def test_worst_slacks_met():
    text = case("afc_flow_timing_met.txt")
    setup = afc_flow.worst_slack(afc_flow.section(text, "setup"), "max")
    hold = afc_flow.worst_slack(afc_flow.section(text, "hold"), "min")
    print(f"setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(1.6615, abs=1e-6)
    assert hold == pytest.approx(0.6278, abs=1e-6)


def test_negative_slack_reads_negative():
    text = case("afc_flow_timing_violated.txt")
    assert afc_flow.worst_slack(afc_flow.section(text, "setup"), "max") == pytest.approx(-0.215)
    assert afc_flow.worst_slack(afc_flow.section(text, "hold"), "min") == pytest.approx(-0.042)
    slack = afc_flow.crossing(afc_flow.section(text, "crossing window"), *WINDOW)
    assert slack == pytest.approx(-0.53)


def test_crossings_read_their_bound():
    text = case("afc_flow_timing_met.txt")
    window = afc_flow.crossing(afc_flow.section(text, "crossing window"), *WINDOW)
    count = afc_flow.crossing(afc_flow.section(text, "crossing count"), *COUNT)
    print(f"window slack {window} ns, count slack {count} ns")
    assert window == pytest.approx(4.57)
    assert count == pytest.approx(27.1169)


def test_crossing_with_wrong_bound_or_ends_fails():
    window = afc_flow.section(case("afc_flow_timing_met.txt"), "crossing window")
    start, end, clock, bound = WINDOW
    with pytest.raises(ReportError, match="bound"):
        afc_flow.crossing(window, start, end, clock, 2 * bound)
    with pytest.raises(ReportError, match="ends"):
        afc_flow.crossing(window, start, end, "clk_ref", bound)
    with pytest.raises(ReportError, match="starts"):
        afc_flow.crossing(window, "win_3$", end, clock, bound)


def test_crossing_timed_by_clock_edges_fails():
    text = case("afc_flow_timing_unbounded.txt")
    with pytest.raises(ReportError, match="max_delay"):
        afc_flow.crossing(afc_flow.section(text, "crossing window"), *WINDOW)


def test_cell_figures():
    cells, area, core, die = afc_flow.cell_figures(
        afc_flow.section(case("afc_flow_timing_met.txt"), "cells"))
    print(f"{cells} cells, {area} um2, core {core}, die {die}")
    assert cells == 893 - 528 - 75
    assert area == pytest.approx(3029)
    assert core == pytest.approx((77.74, 76.16))
    assert die == pytest.approx((82.36, 82.36))


def test_route_violations_take_the_last_count():
    log = case("afc_flow_route.log")
    assert afc_flow.route_violations(log) == 3
    assert afc_flow.antenna_violations(log) == 1
    assert afc_flow.drc_report_entries(case("afc_flow_route_drc.rpt")) == 3
    assert afc_flow.drc_report_entries("") == 0


def test_truncated_route_log_fails():
    log = case("afc_flow_route_truncated.log")
    with pytest.raises(ReportError):
        afc_flow.route_violations(log)
    with pytest.raises(ReportError):
        afc_flow.antenna_violations(log)


def test_garbled_timing_report_fails():
    text = case("afc_flow_timing_garbled.txt")
    with pytest.raises(ReportError, match="finite"):
        afc_flow.worst_slack(afc_flow.section(text, "setup"), "max")
    with pytest.raises(ReportError, match="not a number"):
        afc_flow.worst_slack(afc_flow.section(text, "hold"), "min")
    with pytest.raises(ReportError, match="row"):
        afc_flow.cell_figures(afc_flow.section(text, "cells"))


def test_missing_report_fails():
    text = case("afc_flow_timing_violated.txt")
    with pytest.raises(ReportError):
        afc_flow.section(text, "cells")
    with pytest.raises(ReportError):
        afc_flow.section(text, "crossing ack")
    with pytest.raises(ReportError):
        afc_flow.worst_slack("", "max")
    with pytest.raises(ReportError):
        afc_flow.cell_figures("")
    with pytest.raises(FileNotFoundError):
        case("afc_flow_timing_absent.txt")

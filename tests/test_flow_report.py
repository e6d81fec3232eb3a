# Flow report reading

from pathlib import Path

import pytest

from sickle.flow_report import FlowReportError, corner_slacks, drc_violations, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_route_report_counts_violations():
    count = route_violations(case("route_drc_two.rpt"))
    print(f"\nrouting violations: {count}")
    assert count == 2


def test_empty_route_report_is_clean():
    assert route_violations("") == 0


def test_truncated_route_report_fails():
    # Drop the last violation's box
    text = "\n".join(case("route_drc_two.rpt").splitlines()[:-1])
    with pytest.raises(FlowReportError):
        route_violations(text)


def test_garbled_route_report_fails():
    with pytest.raises(FlowReportError):
        route_violations("Segmentation fault (core dumped)\n")


def test_drc_report_counts_items():
    count = drc_violations(case("drc_two_items.lyrdb"))
    print(f"\nDRC violations: {count}")
    assert count == 2


def test_truncated_drc_report_fails():
    text = case("drc_two_items.lyrdb")
    with pytest.raises(FlowReportError):
        drc_violations(text[: len(text) // 2])


def test_missing_drc_report_fails():
    with pytest.raises(FlowReportError):
        drc_violations("")


def test_slacks_per_corner():
    slacks = corner_slacks(case("timing_both_corners.log"))
    print(f"\nslacks: {slacks}")
    assert slacks["slow"] == {"setup": 6.9808, "hold": 0.6101}
    assert slacks["fast"] == {"setup": 7.5289, "hold": 0.1857}


def test_worst_slack_in_both_orders():
    lines = case("timing_both_corners.log").splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]])
    for text in (case("timing_both_corners.log"), swapped):
        worst = worst_slacks(corner_slacks(text))
        assert worst == {"setup": 6.9808, "hold": 0.1857}


def test_negative_slack_is_the_worst():
    text = "corner slow setup_slack_ns -0.2500 hold_slack_ns 0.3000\ncorner fast setup_slack_ns 1.0000 hold_slack_ns -0.0400\n"
    assert worst_slacks(corner_slacks(text)) == {"setup": -0.25, "hold": -0.04}


def test_missing_corner_fails():
    text = "\n".join(line for line in case("timing_both_corners.log").splitlines() if "fast" not in line)
    with pytest.raises(FlowReportError):
        corner_slacks(text)


def test_unparsed_slack_fails():
    text = case("timing_both_corners.log").replace("0.1857", "nan")
    with pytest.raises(FlowReportError):
        corner_slacks(text)


def test_unconstrained_corner_fails():
    text = case("timing_both_corners.log").replace("7.5289", "1.0000e+30")
    with pytest.raises(FlowReportError):
        corner_slacks(text)

"""Readers of the flow bench: slack, route violations, design size, library lists and the equivalence verdict."""

from pathlib import Path

import pytest

from pufir import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slack_in_ps_from_seconds():
    slack = flow.parse_slack(case("flow_slack_slow.txt"))
    assert slack["setup"] == pytest.approx(123.45)
    assert slack["hold"] == pytest.approx(25.0)


def test_slack_keeps_setup_and_hold_apart_in_either_order():
    slack = flow.parse_slack(case("flow_slack_hold_first.txt"))
    assert slack["setup"] == pytest.approx(400.0)
    assert slack["hold"] == pytest.approx(-3.1)


@pytest.mark.parametrize("text", [
    case("flow_slack_garbled.txt"),
    case("flow_slack_unconstrained.txt"),
    "pufir_slack setup 1.2e-10\n",
    "pufir_slack setup 1.2e-10\npufir_slack setup 1.3e-10\npufir_slack hold 1e-11\n",
    "",
])
def test_slack_refuses_a_missing_garbled_or_unconstrained_report(text):
    with pytest.raises(ValueError):
        flow.parse_slack(text)


def test_route_violations_from_the_metrics():
    assert flow.route_violations(case("flow_route_metrics.json"), None) == 3
    assert flow.route_violations(case("flow_route_clean.json"), None) == 0


def test_route_violations_need_the_report_to_agree():
    report = case("flow_drc_three.rpt")
    assert flow.parse_drc_report(report) == 3
    assert flow.route_violations(case("flow_route_metrics.json"), report) == 3
    with pytest.raises(ValueError):
        flow.route_violations(case("flow_route_clean.json"), report)


@pytest.mark.parametrize("text", [case("flow_route_garbled.json"), "{}", '{"detailedroute__route__drc_errors": -1}', ""])
def test_route_violations_refuse_missing_or_garbled_metrics(text):
    with pytest.raises(ValueError):
        flow.route_violations(text, None)


def test_drc_report_refuses_a_foreign_text():
    with pytest.raises(ValueError):
        flow.parse_drc_report("Design has unrouted nets.\n")


def test_design_size():
    assert flow.parse_design_size(case("flow_final_metrics.json")) == (14713, pytest.approx(2172.53))
    with pytest.raises(ValueError):
        flow.parse_design_size('{"finish__design__instance__count": 14713}')


def test_library_lists_by_name_in_either_order():
    text = case("flow_libraries.txt")
    assert flow.parse_make_variable(text, "SLOW_LIB_FILES") == ["/kit/lib/cells_SS.lib.gz", "/kit/lib/seq_SS.lib"]
    assert flow.parse_make_variable(text, "FAST_LIB_FILES") == ["/kit/lib/cells_FF.lib.gz", "/kit/lib/seq_FF.lib"]
    swapped = "\n".join(reversed(text.splitlines()))
    assert flow.parse_make_variable(swapped, "SLOW_LIB_FILES") == ["/kit/lib/cells_SS.lib.gz", "/kit/lib/seq_SS.lib"]
    with pytest.raises(ValueError):
        flow.parse_make_variable("SLOW_LIB_FILES: \n", "SLOW_LIB_FILES")


def test_equivalence_verdict():
    assert flow.parse_equivalence(case("flow_dprove_equal.txt")) is True
    assert flow.parse_equivalence(case("flow_dprove_different.txt")) is False
    with pytest.raises(ValueError):
        flow.parse_equivalence("ABC command line: \"read miter.aig; dprove\".\nReached limit on the number of timeframes (20).\n")

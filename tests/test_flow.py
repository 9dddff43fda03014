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


def test_congestion_report_total_overflow():
    assert flow.parse_congestion_report(case("flow_grt_clean.log")) == 0
    assert flow.parse_congestion_report(case("flow_grt_overflow.log")) == 41


def test_congestion_report_last_one_counts_in_either_order():
    clean, overflow = case("flow_grt_clean.log"), case("flow_grt_overflow.log")
    assert flow.parse_congestion_report(clean + overflow) == 41
    assert flow.parse_congestion_report(overflow + clean) == 0


@pytest.mark.parametrize("text", [
    case("flow_grt_cut_short.log"),
    case("flow_grt_garbled.log"),
    case("flow_grt_clean.log").replace("Total Overflow", "Overflow"),
    "[INFO GRT-0018] Total wirelength: 78679 um\n",
    "",
])
def test_congestion_report_refuses_a_missing_garbled_or_cut_report(text):
    with pytest.raises(ValueError):
        flow.parse_congestion_report(text)


def test_synthesised_cells_of_the_top_module():
    assert flow.parse_synth_cells(case("flow_synth_stat.txt")) == 14697
    submodule = "=== lms_adapt ===\n\n     7400 9.1E+02 cells\n\n"
    assert flow.parse_synth_cells(submodule + case("flow_synth_stat.txt")) == 14697
    assert flow.parse_synth_cells("=== pufir_logic ===\n\n   Number of cells:              14697\n") == 14697


@pytest.mark.parametrize("text", [
    case("flow_synth_stat.txt").replace("=== pufir_logic ===", "=== gearbox ==="),
    case("flow_synth_stat.txt").replace("14697 1.86E+03 cells", "14697 1.86E+03"),
    "=== pufir_logic ===\n\n        0 0 cells\n",
    "",
])
def test_synthesised_cells_refuse_a_missing_or_garbled_report(text):
    with pytest.raises(ValueError):
        flow.parse_synth_cells(text)


def test_floorplan_density():
    assert flow.parse_floorplan_density(case("flow_floorplan_density.txt")) == pytest.approx(0.52)
    assert flow.parse_floorplan_density("pufir_floorplan_density 0.9800000190734863\n") == pytest.approx(0.98)


@pytest.mark.parametrize("text", [
    "[INFO GPL-0022] Initialize gpl and calculate uniform density.\n",
    "pufir_floorplan_density nan\n",
    "pufir_floorplan_density 0\n",
    "pufir_floorplan_density 0.52.1\n",
    "pufir_floorplan_density 0.52\npufir_floorplan_density 0.98\n",
    "",
])
def test_floorplan_density_refuses_a_missing_garbled_or_repeated_line(text):
    with pytest.raises(ValueError):
        flow.parse_floorplan_density(text)

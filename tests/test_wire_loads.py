import pytest

from pufir.spice import SpiceError
from pufir.wire_loads import (folder_of, margin, merged, parse_figures, read_values, row_table, table_rst,
                               with_params, worst)

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
tap_cin_fs_ff = 2.24995
cin_change_pct = 0.000929904
cin_change_pct = -1.5e-2
return_loss_db      =  1.486326e+01 at=  7.552024e+09
note = not a number
 delay_ps=31.5
"""


def test_parse_figures_reads_every_value_in_order():
    figures = parse_figures(LOG)
    assert figures["tap_cin_fs_ff"] == [2.24995]
    assert figures["cin_change_pct"] == [0.000929904, -0.015]
    assert figures["delay_ps"] == [31.5]
    assert figures["return_loss_db"] == [14.86326]
    assert "note" not in figures and "TEMP" not in figures


def test_with_params_sets_each_parameter():
    deck = "* run\n.param cscale=1.0\n.param cwire=1.5e-16\n.param vt_sigma=0.011\n"
    changed = with_params(deck, {"cwire": 0.3e-15})
    assert ".param cwire=3e-16" in changed
    assert ".param cwire=1.5e-16" not in changed
    assert ".param vt_sigma=0.011" in changed
    with pytest.raises(SpiceError):
        with_params("* run\n.param cscale=1.0\n", {"cwire": 0.3e-15})
    assert with_params(deck + deck, {"cwire": 0.3e-15}).count(".param cwire=3e-16") == 2
    both = with_params(deck, {"cwire": 0.3e-15, "cscale": 0.85})
    assert ".param cscale=0.85" in both and ".param cwire=3e-16" in both
    with pytest.raises(SpiceError):
        with_params(deck + ".param cwire=2e-16\n", {"cwire": 0.3e-15})


@pytest.mark.parametrize("values", [[3.0, 5.0], [5.0, 3.0]])
def test_worst_picks_the_side_of_the_limit(values):
    assert worst(values, {"name": "a", "min": 1}) == 3.0
    assert worst(values, {"name": "a", "max": 10}) == 5.0
    assert worst(values, {"name": "a", "min": 2.5, "max": 6}) == 3.0
    assert worst(values, {"name": "a", "min": 0, "max": 5.5}) == 5.0


def test_worst_and_margin_refuse_a_row_without_values_or_limit():
    with pytest.raises(ValueError):
        worst([], {"name": "a", "min": 1})
    with pytest.raises(ValueError):
        margin(1.0, {"name": "a"})


def test_margin_known_answers():
    assert margin(62.5, {"min": 50}) == pytest.approx((12.5, 0.25))
    assert margin(1.5, {"max": 2}) == pytest.approx((0.5, 0.25))
    assert margin(2.5, {"max": 2}) == pytest.approx((-0.5, -0.25))
    assert margin(0, {"max": 0}) == (0, None)
    # a window takes its nearer side, over half its width
    assert margin(51.0, {"min": 48, "max": 52}) == pytest.approx((1.0, 0.5))
    assert margin(49.0, {"min": 48, "max": 52}) == pytest.approx((1.0, 0.5))
    assert margin(30.25, {"min": 27.25, "max": 35.25}) == pytest.approx((3.0, 0.75))
    assert margin(53.0, {"min": 48, "max": 52}) == pytest.approx((-1.0, -0.5))


def test_folder_of_where():
    assert folder_of("tt") == "tt"
    assert folder_of("tt temp=0") == "tt_temp_0"
    assert folder_of("ss rscale=0.85") == "ss_rscale_0.85"


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsummer_pole,tt,18.2,GHz,schematic\nsummer_pole,ss,15.0,GHz,schematic\n")
    assert read_values(path) == {"summer_pole": [("tt", 18.2), ("ss", 15.0)]}


def test_row_table_takes_deck_reruns_and_flags_a_rerun_that_disagrees():
    rows = [{"name": "summer_pole", "figure": "summer.sum_pole_ghz", "min": 12},
            {"name": "stage_loss", "figure": "line.loss_db", "max": 2}]
    nominal = {"summer_pole": [("tt", 18.2), ("ss", 15.0)], "stage_loss": [("tt", 1.84), ("ss", 1.99)]}
    reruns = {("summer", "tt"): {"same": {"sum_pole_ghz": [18.2]}, "doubled": {"sum_pole_ghz": [17.0]}, "errors": []},
              ("summer", "ss"): {"same": {"sum_pole_ghz": [15.0]}, "doubled": {"sum_pole_ghz": [14.0]}, "errors": []},
              ("line", "tt"): {"same": {"loss_db": [1.84]}, "doubled": {"loss_db": [1.9]}, "errors": []},
              ("line", "ss"): {"same": {"loss_db": [1.5]}, "doubled": {"loss_db": [2.1]}, "errors": []}}
    table = {record["row"]: record for record in row_table(rows, nominal, {}, reruns)}
    pole = table["summer_pole"]
    assert (pole["nominal"], pole["nominal_where"], pole["doubled"], pole["doubled_where"]) == (15.0, "ss", 14.0, "ss")
    assert pole["doubled_fraction"] == pytest.approx(2 / 12)
    assert pole["note"] == ""
    loss = table["stage_loss"]
    assert loss["doubled"] == 2.1 and loss["doubled_margin"] == pytest.approx(-0.1)
    assert "unchanged rerun gave 1.5" in loss["note"]


def test_row_table_notes_a_deck_that_printed_nothing():
    rows = [{"name": "summer_pole", "figure": "summer.sum_pole_ghz", "min": 12}]
    reruns = {("summer", "tt"): {"same": {}, "doubled": {}, "errors": ["doubled: ngspice exit 1"]}}
    record = row_table(rows, {"summer_pole": [("tt", 18.2)]}, {}, reruns)[0]
    assert record["doubled"] is None
    assert "ngspice exit 1" in record["note"]


def test_table_rst_gives_margins_and_how_far_they_moved():
    rows = [{"name": "summer_pole", "figure": "summer.sum_pole_ghz", "min": 12},
            {"name": "des_pattern", "figure": "des.des_errors", "max": 0},
            {"name": "energy_stretch", "figure": "lane.energy", "max": 1.0, "stretch": True}]
    nominal = {"summer_pole": [("ss", 15.0)], "des_pattern": [("ss", 0.0)], "energy_stretch": [("ff", 0.366)]}
    doubled = {"summer_pole": [("ss", 14.4)], "des_pattern": [("ss", 2.0)]}
    units = {"summer_pole": "GHz", "des_pattern": "", "energy_stretch": "pJ/bit"}
    text = table_rst(row_table(rows, nominal, doubled, {}, units), "abc1234", "2026-12-20")
    assert "commit abc1234" in text and "2026-12-20" in text
    assert "     - 15 GHz at ss\n     - 25 %\n     - 14.4 GHz at ss\n     - 20 %\n     - -5.0 points" in text
    assert "     - 0 at ss\n     - 0\n     - 2 at ss\n     - -2\n     - -2" in text
    assert "   * - energy_stretch (stretch)" in text
    assert "     - not run" in text


def test_crossed_judge_reads_each_row_of_its_bench():
    from pufir.crossed_decks import judge
    rows = [{"name": "clock_duty", "figure": "clock.duty_pct", "min": 48, "max": 52},
            {"name": "des_pattern", "figure": "des.des_errors", "max": 0},
            {"name": "stretchy", "figure": "clock.power_uw", "max": 1, "stretch": True}]
    results = judge(rows, "clock", {"duty_pct": [51.0, 52.5]})
    assert [(row["name"], value, met) for row, value, met in results] == [("clock_duty", 52.5, False)]
    assert judge(rows, "clock", {"duty_pct": [49.0]})[0][2] is True
    assert judge(rows, "des", {})[0][1:] == (None, False)


def test_row_table_judges_a_row_at_its_own_corners_only():
    rows = [{"name": "tap_offset", "figure": "line_mismatch.tap_offset_max_mv", "max": 15, "corners": ["tt"]}]
    nominal = {"tap_offset": [("tt", 6.0), ("ff", 24.0)]}
    doubled = {"tap_offset": [("ff", 30.0), ("tt", 7.0)]}
    record = row_table(rows, nominal, doubled, {})[0]
    assert (record["nominal"], record["nominal_where"]) == (6.0, "tt")
    assert (record["doubled"], record["doubled_where"]) == (7.0, "tt")


def test_row_table_leaves_out_a_row_without_a_limit():
    rows = [{"name": "slicer_raw_sigma", "figure": "slicer.raw_sigma_mv", "stretch": True},
            {"name": "slicer_offset", "figure": "slicer.offset_mv", "max": 8}]
    values = {"slicer_raw_sigma": [("tt", 32.5)], "slicer_offset": [("tt", 1.25)]}
    table = row_table(rows, values, values, {})
    assert [record["row"] for record in table] == ["slicer_offset"]


def test_merged_takes_the_named_benches_rows_from_the_second_run():
    rows = [{"name": "prbs_errors", "figure": "lane.prbs_errors", "max": 0},
            {"name": "tap_delay", "figure": "delay.tap_delay_ps", "min": 27.25, "max": 35.25}]
    first = {"prbs_errors": [("tt", 0.0)], "tap_delay": [("tt", 31.5)]}
    again = {"prbs_errors": [("tt", 0.0), ("ff", 0.0)], "tap_delay": [("tt", 99.0)]}
    result = merged(first, again, ["lane"], rows)
    assert result["prbs_errors"] == [("tt", 0.0), ("ff", 0.0)]
    assert result["tap_delay"] == [("tt", 31.5)]


def test_agrees_within_half_a_percent_either_way():
    from pufir.wire_loads import agrees
    assert agrees(100.4, 100.0) and agrees(99.6, 100.0)
    assert not agrees(100.6, 100.0) and not agrees(99.4, 100.0)
    assert agrees(0.0, 0.0) and not agrees(0.01, 0.0)

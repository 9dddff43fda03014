import numpy as np
import pytest

from pufir import merged_check
from pufir.merged_check import composed_corner, differences, report, worst
from pufir.spice import SpiceError, write_header

TIME = np.arange(0, 600e-12, 0.5e-12)
INSTANT = 200e-12


def pulse(peak, centre, width=25e-12):
    return peak * np.exp(-((TIME - centre) / width) ** 2)


def responses():
    # five taps half a UI apart, tap 3's path inverted
    return np.array([pulse(peak, 170e-12 + 31e-12 * tap)
                     for tap, peak in enumerate((12e-3, 9e-3, 8e-3, -5e-3, 3e-3))])


def test_equal_responses_differ_by_nothing():
    rows = differences(TIME, responses(), responses(), INSTANT)
    assert all(row[name] == 0 for row in rows for name in merged_check.FIGURES)
    assert [row["peak_v"] for row in rows] == pytest.approx([12e-3, 9e-3, 8e-3, -5e-3, 3e-3])


def test_a_known_fraction():
    base = responses()
    rows = differences(TIME, base, base * 1.003, INSTANT)
    for tap, row in enumerate(rows):
        assert row["whole"] == pytest.approx(0.003)
        assert row["peak"] == pytest.approx(0.003)
        expected = 0.003 * abs(np.interp(INSTANT, TIME, base[tap]) / row["peak_v"])
        assert row["instant"] == pytest.approx(expected)
    assert rows[1]["instant"] > 2e-3
    assert report("ss", rows, INSTANT)[1]
    assert not report("ss", differences(TIME, base, base * 1.007, INSTANT), INSTANT)[1]


def test_a_factor_of_two_and_a_sign_flip():
    base = responses()
    doubled = differences(TIME, base, 2 * base, INSTANT)
    assert [row["whole"] for row in doubled] == pytest.approx([1.0] * 5)
    assert [row["peak"] for row in doubled] == pytest.approx([1.0] * 5)
    flipped = differences(TIME, base, -base, INSTANT)
    assert [row["whole"] for row in flipped] == pytest.approx([2.0] * 5)
    assert [row["peak"] for row in flipped] == pytest.approx([2.0] * 5)
    assert not report("tt", flipped, INSTANT)[1]


def test_a_late_edge_shows_in_the_whole_response_and_at_the_instant():
    base = responses()
    late = np.array([np.interp(TIME - 2e-12, TIME, row) for row in base])
    rows = differences(TIME, base, late, INSTANT)
    # a 2 ps shift of a 25 ps gaussian moves its flank by about 7 % of the peak, its peak by nothing
    assert 0.05 < rows[0]["whole"] < 0.1
    assert rows[0]["peak"] < 1e-3
    assert rows[1]["instant"] > 0.01


def test_a_difference_away_from_the_instant_is_seen_only_in_the_whole_response():
    base = responses()
    bumped = base.copy()
    bumped[2] += pulse(0.1e-3, 450e-12, 5e-12)
    rows = differences(TIME, base, bumped, INSTANT)
    assert rows[2]["whole"] == pytest.approx(0.1 / 8, rel=1e-3)
    assert rows[2]["instant"] < 1e-6
    assert rows[2]["peak"] == 0


def test_the_worst_tap_is_found_in_either_order():
    base = responses()
    for first, second in ((1.002, 1.008), (1.008, 1.002)):
        scaled = base.copy()
        scaled[0] *= first
        scaled[2] *= second
        rows = differences(TIME, base, scaled, INSTANT)
        tap, name, value = worst(rows)
        assert tap == (2 if second > first else 0)
        assert value == pytest.approx(0.008)
        lines, passed = report("ff", rows, INSTANT)
        assert not passed
        assert f"NOT within 0.5 %, worst 0.8000 % (whole of tap {tap})" in lines[-1]


def test_garbled_responses_fail():
    base = responses()
    with pytest.raises(ValueError):
        differences(TIME, base, base[:4], INSTANT)
    with pytest.raises(ValueError):
        differences(TIME[:-1], base, base, INSTANT)
    broken = base.copy()
    broken[1, 300] = np.nan
    with pytest.raises(ValueError):
        differences(TIME, base, broken, INSTANT)
    with pytest.raises(ValueError):
        differences(TIME, base, base, 700e-12)
    silent = base.copy()
    silent[4] = 0
    with pytest.raises(ValueError):
        differences(TIME, silent, base, INSTANT)
    with pytest.raises(ValueError):
        worst([])


NETLIST = "* The cells of bench model\n* bias\n.subckt bias a b\nR1 a b 1k\n.ends bias\n"


def test_composed_corner_reads_a_copy_of_the_inputs(tmp_path):
    inputs = tmp_path / "run"
    inputs.mkdir()
    write_header(inputs / "header.spice", "ss")
    (inputs / "cells.spice").write_text(NETLIST)
    corner = composed_corner("ss", inputs, tmp_path / "work")
    assert corner.vdd == pytest.approx(0.665) and corner["temp"] == 100
    assert corner.header == tmp_path / "work" / "header.spice"
    assert corner.netlist.read_text() == NETLIST
    assert isinstance(corner.delay_trim, int)


def test_missing_or_wrong_inputs_fail(tmp_path):
    inputs = tmp_path / "run"
    inputs.mkdir()
    (inputs / "cells.spice").write_text(NETLIST)
    with pytest.raises(SpiceError, match="no such file"):
        composed_corner("ss", inputs, tmp_path / "work")

    # another corner's header
    write_header(inputs / "header.spice", "ff")
    with pytest.raises(SpiceError, match="not the 0.665 of corner ss"):
        composed_corner("ss", inputs, tmp_path / "work")

    (inputs / "header.spice").write_text("* ss\n.temp 100\n")
    with pytest.raises(SpiceError, match="vdd"):
        composed_corner("ss", inputs, tmp_path / "work")

    write_header(inputs / "header.spice", "ss")
    (inputs / "cells.spice").write_text("* nothing\n")
    with pytest.raises(SpiceError, match="no subcircuit"):
        composed_corner("ss", inputs, tmp_path / "work")

    with pytest.raises(SystemExit):
        merged_check.main(["--corner", "xx", "--inputs", str(inputs)])
    with pytest.raises(SpiceError):
        merged_check.main(["--corner", "tt", "--inputs", str(tmp_path / "absent"), "--out", str(tmp_path / "o")])

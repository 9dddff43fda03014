"""Tests of the delay-stage measurement and the trim table reader."""

import numpy as np
import pytest

from pufir import delay, spice, trim_table


def edges(time, starts, width=8e-12, swing=0.05, first=-1):
    """Differential wave that toggles at each start with a tanh edge, beginning at first*swing."""
    value = np.full_like(time, first * swing)
    level = first
    for start in starts:
        value += -level * swing * (1 + np.tanh((time - start) / width))
        level = -level
    return value


TIME = np.arange(0, 1.8e-9, 0.5e-12)
STARTS = (0.4e-9, 0.9e-9, 1.4e-9)


# Known answers

def test_known_delay():
    source = edges(TIME, STARTS)
    sink = edges(TIME, [t + 31.25e-12 for t in STARTS], width=12e-12, swing=0.048)
    measured, gain = delay.stage_delay(TIME, source, sink, start=0.3e-9)
    assert measured == pytest.approx(31.25e-12, abs=0.05e-12)
    assert gain == pytest.approx(0.96, abs=0.01)


def test_twice_the_delay_reads_twice():
    source = edges(TIME, STARTS)
    short = edges(TIME, [t + 15e-12 for t in STARTS])
    long = edges(TIME, [t + 30e-12 for t in STARTS])
    assert delay.stage_delay(TIME, source, short, start=0.3e-9)[0] == pytest.approx(15e-12, abs=0.05e-12)
    assert delay.stage_delay(TIME, source, long, start=0.3e-9)[0] == pytest.approx(30e-12, abs=0.05e-12)


def test_offset_sink_uses_its_own_midpoint():
    source = edges(TIME, STARTS)
    sink = edges(TIME, [t + 20e-12 for t in STARTS]) + 0.01
    assert delay.stage_delay(TIME, source, sink, start=0.3e-9)[0] == pytest.approx(20e-12, abs=0.05e-12)


def test_rising_and_falling_edges_are_averaged():
    source = edges(TIME, STARTS)
    sink_starts = [STARTS[0] + 20e-12, STARTS[1] + 30e-12, STARTS[2] + 20e-12]
    sink = edges(TIME, sink_starts)
    assert delay.stage_delay(TIME, source, sink, start=0.3e-9)[0] == pytest.approx(70e-12 / 3, abs=0.05e-12)


# Wrong sign, swapped or missing edges

def test_inverted_sink_fails():
    source = edges(TIME, STARTS)
    sink = -edges(TIME, [t + 20e-12 for t in STARTS])
    with pytest.raises(ValueError, match="other way"):
        delay.stage_delay(TIME, source, sink, start=0.3e-9)


def test_swapped_source_and_sink_fail():
    source = edges(TIME, STARTS)
    sink = edges(TIME, [t + 20e-12 for t in STARTS])
    with pytest.raises(ValueError):
        delay.stage_delay(TIME, sink, source, start=0.3e-9)


def test_missing_sink_edge_fails():
    source = edges(TIME, STARTS)
    sink = edges(TIME, [t + 20e-12 for t in STARTS[:2]])
    with pytest.raises(ValueError):
        delay.stage_delay(TIME, source, sink, start=0.3e-9)


def test_flat_sink_fails():
    source = edges(TIME, STARTS)
    with pytest.raises(ValueError, match="never switches"):
        delay.stage_delay(TIME, source, np.zeros_like(TIME), start=0.3e-9)


# Garbled input

@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "empty"])
def test_garbled_input_fails(garble):
    source = edges(TIME, STARTS)
    sink = edges(TIME, [t + 20e-12 for t in STARTS])
    time = TIME.copy()
    if garble == "nan":
        sink[100] = np.nan
    elif garble == "short":
        sink = sink[:-5]
    elif garble == "backwards":
        time = time[::-1]
    else:
        time, source, sink = np.array([]), np.array([]), np.array([])
    with pytest.raises(ValueError):
        delay.stage_delay(time, source, sink, start=0.3e-9)


# Every stage on the whole line

def line_waves(delays):
    starts, line = list(STARTS), {0: edges(TIME, STARTS)}
    for node, late in enumerate(delays, 1):
        starts = [start + late for start in starts]
        line[node] = edges(TIME, starts, swing=0.05 * 0.95 ** node)
    return line


def test_each_stage_reads_its_own_delay_in_order():
    for delays in ([20e-12, 30e-12, 25e-12, 35e-12], [35e-12, 25e-12, 30e-12, 20e-12]):
        measured = delay.stage_delays(TIME, line_waves(delays))
        assert measured == pytest.approx(delays, abs=0.05e-12)


def test_line_with_swapped_or_missing_nodes_fails():
    line = line_waves([20e-12, 30e-12, 25e-12, 35e-12])
    swapped = dict(line)
    swapped[1], swapped[2] = line[2], line[1]
    with pytest.raises(ValueError):
        delay.stage_delays(TIME, swapped)
    del line[2]
    with pytest.raises(ValueError, match="gap"):
        delay.stage_delays(TIME, line)
    with pytest.raises(ValueError):
        delay.stage_delays(TIME, {0: line[0]})


def test_whole_line_deck_loads_every_node(tmp_path):
    params = {"vdd": 0.7, "tx_vppd": 0.8, "tx_edge": 20e-12}
    corner = spice.Corner("tt", tmp_path / "header.sp", tmp_path / "cells.sp", params)
    text = delay.deck(corner, 5, tmp_path, whole_line=True)
    assert text.count(" dly_stage\n") == 4 and text.count(" ffe_tap ") == 5
    assert "Xlast in3p in3n in4p in4n" in text and "ac dec" not in text
    assert all(f"v({probe})" in text for probe in delay.LINE_PROBES)
    bench = delay.deck(corner, 5, tmp_path)
    assert bench.count(" dly_stage\n") == 3 and bench.count(" ffe_tap ") == 4 and "ac dec" in bench


# Trim table

def write_table(path, rows):
    path.write_text("# test table\ncorner,code,delay_ps,gain,loss_8g_db,chosen\n" + "\n".join(rows) + "\n")


def test_table_gives_each_corner_its_code(tmp_path):
    table = tmp_path / "table.csv"
    write_table(table, ["tt,4,30.0,0.97,1.7,0", "tt,5,31.3,0.97,1.8,1", "ss,3,31.0,0.97,1.8,1"])
    assert delay.read_table(table) == {"tt": 5, "ss": 3}


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        delay.read_table(tmp_path / "none.csv")


def test_two_chosen_codes_fail(tmp_path):
    table = tmp_path / "table.csv"
    write_table(table, ["tt,4,30.0,0.97,1.7,1", "tt,5,31.3,0.97,1.8,1"])
    with pytest.raises(ValueError, match="two codes"):
        delay.read_table(table)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "table.csv"
    write_table(table, ["tt,four,30.0,0.97,1.7,1"])
    with pytest.raises(ValueError):
        delay.read_table(table)


def test_committed_table_covers_every_corner():
    chosen = delay.read_table()
    assert set(chosen) == {"tt", "ss", "ff"}
    assert all(trim_table.SPARE <= code <= 15 - trim_table.SPARE for code in chosen.values())


# Choosing a code

def sweep_from(delays):
    return {code: (value, 0.97, 1.8) for code, value in enumerate(delays)}


def test_nearest_code_is_chosen_in_both_orders():
    rising = [20.5 + 1.5 * code for code in range(16)]
    code, problems = trim_table.choose(sweep_from(rising))
    assert code == 7 and not problems
    falling = [43 - 1.5 * code for code in range(16)]
    code, problems = trim_table.choose(sweep_from(falling))
    assert code == 8
    assert any("monotonic" in problem for problem in problems)


def test_coarse_steps_and_edge_codes_are_reported():
    coarse = [10 + 3.0 * code for code in range(16)]
    code, problems = trim_table.choose(sweep_from(coarse))
    assert any("largest step" in problem for problem in problems)
    late = [20 + 0.8 * code for code in range(16)]
    code, problems = trim_table.choose(sweep_from(late))
    assert code == 14
    assert any("spare" in problem for problem in problems)

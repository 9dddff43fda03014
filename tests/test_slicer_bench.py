import numpy as np
import pytest

from pufir import slicer_bench as bench
from pufir.spice import SpiceError

NETLIST = """* cells
.subckt slicer inp inn thp thn ck outp outn trm6 trm5 trm4 trm3 trm2 trm1 trm0 vdd vss
+ dvt_tail=0 dvt_inp=0
+ dvt_inn=0
Ntail tail ck vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt_tail}
.ends slicer
.subckt thr_dac s b5 b4 b3 b2 b1 b0 thp thn vdd vss
Rup thp vdd 1k
.ends thr_dac
"""


# netlist and draws

def test_mismatch_names_in_order():
    assert bench.mismatch_names(NETLIST, "slicer") == ["dvt_tail", "dvt_inp", "dvt_inn"]


def test_mismatch_names_on_a_joined_subckt_line():
    joined = NETLIST.replace("vdd vss\n+ dvt_tail=0 dvt_inp=0\n+ dvt_inn=0", "vdd vss dvt_tail=0 dvt_inp=0 dvt_inn=0")
    assert "+ dvt" not in joined
    assert bench.mismatch_names(joined, "slicer") == ["dvt_tail", "dvt_inp", "dvt_inn"]


def test_mismatch_names_missing_cell_fails():
    with pytest.raises(SpiceError):
        bench.mismatch_names(NETLIST, "nokit_cell")


def test_mismatch_names_without_parameters_fails():
    with pytest.raises(SpiceError):
        bench.mismatch_names(NETLIST, "thr_dac")


def test_draw_is_fixed_by_seed_and_scaled_by_sigma():
    names = [f"dvt_{index}" for index in range(4000)]
    first = bench.draw(names, 7, 0.011)
    assert first == bench.draw(names, 7, 0.011)
    assert first != bench.draw(names, 8, 0.011)
    assert np.std(list(first.values())) == pytest.approx(0.011, rel=0.05)


# codes

def test_trim_code_cancels_offset():
    assert bench.trim_code(0.010, 0.002) == -5
    assert bench.trim_code(-0.010, 0.002) == 5
    assert bench.trim_code(0.010, 0.001) == -10


def test_trim_code_clamps_and_rejects_bad_step():
    assert bench.trim_code(0.5, 0.002) == -63
    assert bench.trim_code(-0.5, 0.002) == 63
    with pytest.raises(ValueError):
        bench.trim_code(0.01, 0.0)
    with pytest.raises(ValueError):
        bench.trim_code(0.01, -0.002)


def test_trim_levels_sign_and_bits():
    assert bench.trim_levels(-5, 0.7) == [0.7, 0, 0, 0, 0.7, 0, 0.7]
    assert bench.trim_levels(5, 0.7) == [0.0, 0, 0, 0, 0.7, 0, 0.7]
    assert bench.trim_levels(40, 0.7) == [0.0, 0.7, 0, 0.7, 0, 0, 0]
    with pytest.raises(ValueError):
        bench.trim_levels(64, 0.7)


def test_second_code_crosses_zero():
    # step (0.0015 - 0.010) / -5 = 1.7 mV, so 1.5 mV left over is one more count down
    assert bench.second_code(-5, 0.010, 0.0015, 0.002) == -6
    assert bench.second_code(-5, 0.010, -0.0015, 0.002) == -4
    assert bench.second_code(-5, 0.010, 0.0036, 0.002) == -8
    assert bench.second_code(0, 0.0004, 0.0004, 0.002) == -1
    assert bench.second_code(-63, 0.2, 0.01, 0.002) == -63


# bisection

@pytest.mark.parametrize("threshold", [0.0123, -0.0871])
def test_bisection_finds_the_trip(threshold):
    search = bench.Bisection(0.0, 0.2)
    for _ in range(12):
        search.update(search.middle > threshold)
    assert search.middle == pytest.approx(threshold, abs=0.4 / 2 ** 12)


def test_bisection_with_swapped_decision_goes_wrong_way():
    search = bench.Bisection(0.0, 0.2)
    for _ in range(12):
        search.update(search.middle < 0.05)
    assert search.middle != pytest.approx(0.05, abs=0.01)


# search runs

class FakeCorner:
    vdd = 0.7
    header = "header.spice"
    netlist = "cells.spice"


def test_search_deck_bisects_in_one_run():
    bracket = bench.Bisection(0.01, 0.02)
    text = bench.search_deck(FakeCorner(), (5, {"dvt_tail": 0.001}, {"dvt_i0n": 0.0}), bracket, 6)
    assert text.count("tran 2p") == 1 and text.count(".tran") == 0
    assert "let low = -0.01" in text and "let high = 0.03" in text
    assert "while step < 6" in text
    assert "alter vip_0 dc = $&vp" in text and "alter vin_0 dc = $&vn" in text
    assert "if decision > 0.35" in text
    assert "dvt_tail=0.001" in text
    assert text.rstrip().endswith(".end")


def test_read_bounds():
    assert bench.read_bounds("low = -1.0e-03\nhigh =  2.0e-03\n") == (-0.001, 0.002)


@pytest.mark.parametrize("log", ["low = 0.001\n", "low = 0.001\nhigh = failed\n", "low = 0.002\nhigh = 0.001\n", ""])
def test_read_bounds_missing_garbled_or_crossed_fails(log):
    with pytest.raises(SpiceError):
        bench.read_bounds(log)


# statistics

def test_summarize_known_answer_both_orders():
    raw = [0.001, -0.003, 0.002]
    residual = [0.0005, -0.002, 0.001]
    figures = bench.summarize(raw, residual)
    assert figures["offset"] == pytest.approx(0.002)
    assert figures["raw_worst"] == pytest.approx(0.003)
    assert figures["raw_sigma"] == pytest.approx(np.std(raw, ddof=1))
    flipped = bench.summarize(raw[::-1], residual[::-1])
    assert flipped == figures


def test_summarize_rejects_bad_input():
    with pytest.raises(ValueError):
        bench.summarize([0.001], [0.001])
    with pytest.raises(ValueError):
        bench.summarize([0.001, 0.002], [0.001])
    with pytest.raises(ValueError):
        bench.summarize([0.001, float("nan")], [0.001, 0.0])

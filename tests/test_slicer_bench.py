import numpy as np
import pytest

from pufir import slicer_bench as bench
from pufir.spice import SpiceError

NETLIST = """* cells
.subckt slicer inp inn thp thn ck outp outn trm6 trm5 trm4 trm3 trm2 trm1 trm0 vdd vss
Ntail tail ck vss vss nmos_lvt l=20n nfin=4
Ninp da inp tail vss nmos_slvt l=20n nfin=8
Xtrim trm6 trm5 trm4 trm3 trm2 trm1 trm0 tdp tdn vdd vss thr_dac
.ends slicer
.subckt thr_dac s b5 b4 b3 b2 b1 b0 thp thn vdd vss
Rup thp vdd 1k
Nsw thp s thn vss nmos_lvt l=20n nfin=2
.ends thr_dac
"""


# mismatched copies

def shifts(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_seed_cells_are_fixed_by_seed():
    cells = bench.seed_cells(NETLIST, 7, 0.011)
    assert (cells.slicer, cells.dac) == ("slicer_s7", "thr_dac_s7")
    assert cells == bench.seed_cells(NETLIST, 7, 0.011)
    assert cells.definitions != bench.seed_cells(NETLIST, 8, 0.011).definitions
    assert ".subckt slicer_s7 inp inn thp thn ck" in cells.definitions
    assert ".subckt thr_dac_s7 s b5" in cells.definitions


def test_seed_cells_draw_the_slicer_with_its_trim_dac_and_the_dac_apart():
    cells = bench.seed_cells(NETLIST, 7, 0.011)
    slicer, dac = cells.definitions.split(".ends slicer_s7")
    assert shifts(slicer) == pytest.approx(np.random.default_rng(7).normal(0.0, 0.011, 3), abs=1e-6)
    assert shifts(dac) == pytest.approx(np.random.default_rng(10_007).normal(0.0, 0.011, 1), abs=1e-6)
    assert "Nsw_xtrim tdp trm6 tdn vss" in slicer
    assert " thr_dac\n" not in slicer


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
    cells = bench.seed_cells(NETLIST, 3, 0.011)
    text = bench.search_deck(FakeCorner(), (5, cells), bracket, 6)
    assert text.count("tran 2p") == 1 and text.count(".tran") == 0
    assert "let low = -0.01" in text and "let high = 0.03" in text
    assert "while step < 6" in text
    assert "alter vip_0 dc = $&vp" in text and "alter vin_0 dc = $&vn" in text
    assert "if decision > 0.35" in text
    assert text.count(".subckt slicer_s3 ") == 1 and text.count(".subckt thr_dac_s3 ") == 1
    assert " vdd vss thr_dac_s3\n" in text and " vdd vss slicer_s3\n" in text
    assert text.rstrip().endswith(".end")


def test_nominal_deck_uses_the_cells_as_drawn():
    text = bench.deck(FakeCorner(), [(0.0, 63, bench.NOMINAL)])
    assert ".subckt" not in text and "delvtrand" not in text
    assert " vdd vss thr_dac\n" in text and " vdd vss slicer\n" in text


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

import re

import numpy as np
import pytest

from pufir import slicer_bench as bench
from pufir.spice import SpiceError, run

NETLIST = """* cells
.subckt slicer inp inn thp thn ck outp outn trm7 trm6 trm5 trm4 trm3 trm2 trm1 trm0 vdd vss
Ntail tail ck vss vss nmos_lvt l=20n nfin=4
Ninp da inp tail vss nmos_slvt l=20n nfin=8
Xtrim trm7 trm6 trm5 trm4 trm3 trm2 trm1 trm0 tdp tdn vdd vss slicer_trim_dac
.ends slicer
.subckt slicer_trim_dac s b6 b5 b4 b3 b2 b1 b0 tdp tdn vdd vss
Rup tdp vdd 1k
Nsw tdp s tdn vss nmos_lvt l=20n nfin=2
.ends slicer_trim_dac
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
    assert "Nsw_xtrim tdp trm7 tdn vss" in slicer
    assert " slicer_trim_dac\n" not in slicer and " thr_dac\n" not in slicer


# codes

def test_trim_code_cancels_offset():
    assert bench.trim_code(0.010, 0.002) == -5
    assert bench.trim_code(-0.010, 0.002) == 5
    assert bench.trim_code(0.010, 0.001) == -10


def test_trim_code_clamps_and_rejects_bad_step():
    assert bench.trim_code(0.5, 0.002) == -127
    assert bench.trim_code(-0.5, 0.002) == 127
    assert bench.trim_code(0.2, 0.002) == -100
    with pytest.raises(ValueError):
        bench.trim_code(0.01, 0.0)
    with pytest.raises(ValueError):
        bench.trim_code(0.01, -0.002)


def test_trim_levels_sign_and_bits():
    assert bench.trim_levels(-5, 0.7) == [0.7, 0, 0, 0, 0, 0.7, 0, 0.7]
    assert bench.trim_levels(5, 0.7) == [0.0, 0, 0, 0, 0, 0.7, 0, 0.7]
    assert bench.trim_levels(40, 0.7) == [0.0, 0, 0.7, 0, 0.7, 0, 0, 0]
    assert bench.trim_levels(63, 0.7) == [0.0, 0] + [0.7] * 6
    assert bench.trim_levels(-64, 0.7) == [0.7, 0.7] + [0] * 6
    assert bench.trim_levels(127, 0.7) == [0.0] + [0.7] * 7
    with pytest.raises(ValueError):
        bench.trim_levels(128, 0.7)
    with pytest.raises(ValueError):
        bench.trim_levels(-128, 0.7)


def test_next_code_moves_by_the_residual():
    assert bench.next_code(-5, 0.0015, 0.002) == -6
    assert bench.next_code(-5, -0.0015, 0.002) == -4
    assert bench.next_code(-5, 0.0036, 0.002) == -7
    assert bench.next_code(-5, 0.0036, 0.0012) == -8
    assert bench.next_code(0, 0.0004, 0.002) == -1
    assert bench.next_code(-127, 0.01, 0.002) == -127
    assert bench.next_code(-63, 0.01, 0.002) == -68
    assert bench.next_code(7, 0.0, 0.002) == 7
    with pytest.raises(ValueError):
        bench.next_code(7, 0.001, 0.0)


def inside(value):
    return bench.Trip(value, True)


def test_own_step_from_the_two_latest_figures():
    tried = [(-5, inside(0.0030)), (-7, inside(-0.0012))]
    assert bench.own_step(tried, 0.002) == pytest.approx(0.0021)
    assert bench.own_step(tried[::-1], 0.002) == pytest.approx(0.0021)
    assert bench.own_step(tried[:1], 0.002) == 0.002
    assert bench.own_step([(-5, inside(0.003)), (-7, bench.Trip(0.02, False))], 0.002) == 0.002
    assert bench.own_step([(-5, inside(0.003)), (-7, inside(0.004))], 0.002) == 0.002


def test_best_ignores_tries_at_the_edge():
    tried = [(3, bench.Trip(0.0001, False)), (5, inside(-0.0009)), (6, inside(0.0011))]
    assert bench.best(tried) == (5, inside(-0.0009))
    assert bench.best(tried[::-1]) == (5, inside(-0.0009))
    assert bench.best(tried[:1]) is None


# bisection

@pytest.mark.parametrize("threshold", [0.0123, -0.0871])
def test_bisection_finds_the_trip(threshold):
    search = bench.Bisection(0.0, 0.2, 12)
    for _ in range(search.steps):
        search.update(search.middle > threshold)
    assert search.middle == pytest.approx(threshold, abs=search.cell / 2)
    assert search.result() == (search.middle, True)


def test_bisection_with_swapped_decision_goes_wrong_way():
    search = bench.Bisection(0.0, 0.2, 12)
    for _ in range(search.steps):
        search.update(search.middle < 0.05)
    assert search.middle != pytest.approx(0.05, abs=0.01)
    assert not search.result().inside


def test_trim_window_and_resolution():
    search = bench.Bisection(0.0, bench.TRIM_WINDOW, bench.TRIM_STEPS)
    assert search.edges[1] >= 3 * 0.008 and search.edges[0] <= -3 * 0.008
    assert search.cell <= 0.25e-3


@pytest.mark.parametrize("threshold", [0.03, -0.03, 0.0239])
def test_bisection_at_the_window_edge_has_no_figure(threshold):
    search = bench.Bisection(0.0, 0.024, 8)
    for _ in range(search.steps):
        search.update(search.middle > threshold)
    assert not search.result().inside
    assert abs(search.result().value) > 0.023


def test_settle_refuses_a_bracket_that_is_not_one_cell():
    search = bench.Bisection(0.0, 0.024, 8)
    with pytest.raises(SpiceError):
        search.settle(0.0, 0.0015)
    with pytest.raises(SpiceError):
        search.settle(0.03, 0.03 + search.cell)
    search.settle(0.001, 0.001 + search.cell)
    assert search.result() == (pytest.approx(0.001 + search.cell / 2), True)


# search runs

class FakeCorner:
    vdd = 0.7
    header = "header.spice"
    netlist = "cells.spice"


NODESETS = {"outp_0": 0.346, "outn_0": 0.343, "xs_0.tail": 0.551}


def test_search_deck_bisects_in_one_run():
    bracket = bench.Bisection(0.01, 0.02, 6)
    cells = bench.seed_cells(NETLIST, 3, 0.011)
    text = bench.search_deck(FakeCorner(), 0.485, (5, cells), bracket, NODESETS)
    assert text.count("tran 2p") == 1 and text.count(".tran") == 0
    assert "let low = -0.01" in text and "let high = 0.03" in text
    assert "while step < 6" in text
    assert "let vp = 0.485 + middle/2" in text and "let vn = 0.485 - middle/2" in text
    assert "alter vip_0 dc = $&vp" in text and "alter vin_0 dc = $&vn" in text
    assert "Vip_0 ip_0 0 dc 0.49" in text and "Vin_0 in_0 0 dc 0.48" in text
    assert "if decision > 0.35" in text
    assert text.count(".subckt slicer_s3 ") == 1 and text.count(".subckt thr_dac_s3 ") == 1
    assert " vdd vss thr_dac_s3\n" in text and " vdd vss slicer_s3\n" in text
    assert text.rstrip().endswith(".end")


def test_nominal_deck_uses_the_cells_as_drawn():
    text = bench.deck(FakeCorner(), 0.5, [(0.0, 63, bench.NOMINAL)])
    assert ".subckt" not in text and "delvtrand" not in text
    assert " vdd vss thr_dac\n" in text and " vdd vss slicer\n" in text


def test_operating_point_ties_the_outputs_and_the_search_starts_from_it():
    bracket = bench.Bisection(0.0, 0.024, 8)
    text = bench.op_deck(FakeCorner(), 0.5, (0, bench.NOMINAL), 0.0)
    assert "\nRtie_0 outp_0 outn_0 1\n" in text and ".nodeset" not in text
    assert "\nop\n" in text and "\nprint all\n" in text and "tran" not in text
    text = bench.search_deck(FakeCorner(), 0.5, (0, bench.NOMINAL), bracket, NODESETS)
    assert text.count(".nodeset") == 1 and "Rtie" not in text
    assert ".nodeset v(outp_0)=0.346 v(outn_0)=0.343 v(xs_0.tail)=0.551\n" in text


def test_search_deck_reads_each_decision_where_the_latch_settles():
    text = bench.search_deck(FakeCorner(), 0.5, (0, bench.NOMINAL), bench.Bisection(0.0, 0.024, 8), NODESETS)
    assert "Bsettle_0 settle_0 0 v=max(min(v(xs_0.xb)-v(xs_0.xa), v(outp_0)-v(outn_0)), " \
           "min(v(xs_0.xa)-v(xs_0.xb), v(outn_0)-v(outp_0)))" in text
    assert "stop when v(settle_0) > 0.63" in text and "if settled > 0.63" in text
    assert "tran 2p 1.3e-10" in text and "let decision = v(outp_0)[last]" in text


OP_NODES = """nodes begin
c0_0 = 1.7685411217e-10
ip_0 = 5.1785199960e-01
n.xs_0.ndna#di = 1.3274249618e-13
outn_0 = 3.4336303739e-01
outp_0 = 3.4618822425e-01
t3_0 = 7.0000000000e-01
vdd#branch = -3.4331e-05
xs_0.tail = 5.5135936646e-01
nodes end
"""

SETTLING = "late = 2\nopen = 1\nlatest = 8.4e-11\nstart = 0.0028\n"


def fake_run(trip):
    """Stands in for ngspice: the operating point prints its nodes, and on a search deck outp is high
    wherever the input is above trip."""
    def run(text, workdir, name, **options):
        if "while step" not in text:
            return OP_NODES
        bracket = bench.Bisection(0.0, 1.0, int(re.search(r"while step < (\d+)", text).group(1)))
        bracket.low = float(re.search(r"let low = (\S+)", text).group(1))
        bracket.high = float(re.search(r"let high = (\S+)", text).group(1))
        for _ in range(bracket.steps):
            bracket.update(bracket.middle > trip)
        return f"decision = 0.7\nlow = {bracket.low:.10g}\nhigh = {bracket.high:.10g}\n" + SETTLING
    return run


@pytest.mark.parametrize("trip", [0.00337, -0.0071, 0.0199])
def test_search_returns_a_known_offset_within_one_step(monkeypatch, tmp_path, trip):
    monkeypatch.setattr(bench, "run", fake_run(trip))
    bracket = bench.Bisection(0.0, bench.TRIM_WINDOW, bench.TRIM_STEPS)
    found, reads = bench.search(FakeCorner(), tmp_path, "trim1", 0.5, (0, bench.NOMINAL), bracket)
    assert found.inside
    assert found.value == pytest.approx(trip, abs=bracket.cell)
    assert reads == (8, 2, 1, 8.4e-11, 0.0028)


@pytest.mark.parametrize("trip", [0.0251, -0.04])
def test_search_outside_the_window_has_no_figure(monkeypatch, tmp_path, trip):
    monkeypatch.setattr(bench, "run", fake_run(trip))
    bracket = bench.Bisection(0.0, bench.TRIM_WINDOW, bench.TRIM_STEPS)
    found, _ = bench.search(FakeCorner(), tmp_path, "trim1", 0.5, (0, bench.NOMINAL), bracket)
    assert not found.inside


def test_search_with_steps_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run", lambda text, workdir, name, **options:
                        "low = 0.0\nhigh = 0.003\n" + SETTLING if "while step" in text else OP_NODES)
    bracket = bench.Bisection(0.0, bench.TRIM_WINDOW, bench.TRIM_STEPS)
    with pytest.raises(SpiceError):
        bench.search(FakeCorner(), tmp_path, "trim1", 0.5, (0, bench.NOMINAL), bracket)


def test_read_bounds():
    assert bench.read_bounds("low = -1.0e-03\nhigh =  2.0e-03\n") == (-0.001, 0.002)


@pytest.mark.parametrize("log", ["low = 0.001\n", "low = 0.001\nhigh = failed\n", "low = 0.002\nhigh = 0.001\n", ""])
def test_read_bounds_missing_garbled_or_crossed_fails(log):
    with pytest.raises(SpiceError):
        bench.read_bounds(log)


# operating point and settling

def test_read_nodesets_keeps_the_free_nodes():
    nodesets = bench.read_nodesets(OP_NODES, 0.7)
    assert nodesets == {"c0_0": pytest.approx(1.7685411217e-10), "outn_0": pytest.approx(0.34336303739),
                        "outp_0": pytest.approx(0.34618822425), "xs_0.tail": pytest.approx(0.55135936646)}


@pytest.mark.parametrize("log", [OP_NODES.replace("nodes end\n", ""), OP_NODES.replace("nodes begin\n", ""),
                                 OP_NODES.replace("5.5135936646e-01", "nan"),
                                 OP_NODES.replace("5.5135936646e-01", "0.55.1"),
                                 OP_NODES.replace("xs_0.tail = ", "xs_0.tail "),
                                 OP_NODES.replace("outp_0 = 3.4618822425e-01\n", ""), ""])
def test_read_nodesets_missing_or_garbled_fails(log):
    with pytest.raises(SpiceError):
        bench.read_nodesets(log, 0.7)


@pytest.mark.parametrize("outp, outn", [("6.9995e-01", "2.8e-05"), ("2.8e-05", "6.9995e-01")])
def test_read_nodesets_refuses_a_held_decision(outp, outn):
    log = OP_NODES.replace("3.4618822425e-01", outp).replace("3.4336303739e-01", outn)
    with pytest.raises(SpiceError):
        bench.read_nodesets(log, 0.7)


STOPS = "1 : condition met: stop  when v(settle_0) > 0.63\ntran simulation interrupted\n"


def test_read_reads_known_values():
    log = STOPS * 3 + "low = 0.001\nhigh = 0.0012\n" + SETTLING
    assert bench.read_reads(log, 4, 0.7) == (4, 2, 1, pytest.approx(8.4e-11), pytest.approx(0.0028))


@pytest.mark.parametrize("log", [
    STOPS * 2 + "tran simulation interrupted\n" + SETTLING,
    STOPS * 5 + SETTLING,
    STOPS + SETTLING.replace("late = 2", "late = 5"),
    STOPS + SETTLING.replace("late = 2", "late = 1.5"),
    STOPS + SETTLING.replace("open = 1", "open = 3"),
    STOPS + SETTLING.replace("open = 1\n", ""),
    STOPS + SETTLING.replace("latest = 8.4e-11", "latest = 1.4e-10"),
    STOPS + SETTLING.replace("start = 0.0028", "start = 0.35"),
    STOPS + SETTLING.replace("start = 0.0028", "start = x"),
    STOPS + SETTLING.replace("latest = 8.4e-11\n", ""),
    ""])
def test_read_reads_bad_stops_missing_or_garbled_fails(log):
    with pytest.raises(SpiceError):
        bench.read_reads(log, 4, 0.7)


STAND_IN = """* stand-in latch for the search control
.param vdd=0.7
.subckt latch ip in outp outn
* xb-xa and outp-outn grow as tanh(gain*(input-trip)*(t-30p)), so a 1 mV input settles 20 ps after 30 ps,
* and xa and xb reset at 80 ps while the outputs hold
Bs s 0 v={tanh(7.3612e13*(v(ip)-v(in)-3.37e-3)*max(time-30e-12, 0))}
Bxa xa 0 v={0.35*(1-v(s)*u(80e-12-time))}
Bxb xb 0 v={0.35*(1+v(s)*u(80e-12-time))}
Bop outp 0 v={0.35*(1+v(s))}
Bon outn 0 v={0.35*(1-v(s))}
Rs s 0 1k
Ra xa 0 1k
Rb xb 0 1k
Rp outp 0 1k
Rn outn 0 1k
.ends latch
Vip_0 ip_0 0 dc 0.5
Vin_0 in_0 0 dc 0.5
Xs_0 ip_0 in_0 outp_0 outn_0 latch
"""


def test_search_control_on_a_stand_in_latch(tmp_path):
    # Steps land 3.37, 8.63, 2.63, 0.37, 1.13, 0.38, 0.005 and 0.18 mV from the trip point. The latest
    # to settle before the reset is 1.13 mV at 30 + 20/1.13 ps, the steps at 0.37 and 0.38 mV settle
    # only after the reset, and the two last are still open at 130 ps.
    bracket = bench.Bisection(0.0, 0.024, 8)
    log = run(STAND_IN + "\n".join(bench.search_control(0.5, bracket, 0.7)) + "\n", tmp_path, "stand_in",
              allowed=bench.INTERRUPTED)
    bracket.settle(*bench.read_bounds(log))
    assert bracket.result() == (pytest.approx(3.28125e-3), True)
    reads = bench.read_reads(log, 8, 0.7)
    assert (reads.late, reads.open) == (4, 2)
    assert 47.7e-12 <= reads.latest <= 49.7e-12
    assert reads.start < 1e-6


def test_a_stop_fails_a_run_that_does_not_allow_it(tmp_path):
    bracket = bench.Bisection(0.0, 0.024, 2)
    with pytest.raises(SpiceError):
        run(STAND_IN + "\n".join(bench.search_control(0.5, bracket, 0.7)) + "\n", tmp_path, "stand_in")


# summer operating point

def test_summer_deck_uses_the_slice_cells():
    text = bench.summer_deck(FakeCorner(), 5)
    assert text.count(" ffe_tap ") == 5 and text.count(" wdac\n") == 5 and text.count(" dly_stage\n") == 4
    assert text.count(" slicer\n") == 4 and text.count(" thr_dac\n") == 2
    assert "Xload sump sumn pb_sum 0 0 0 0 0 0 0 vdd 0 ffe_load" in text
    assert "Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias" in text
    assert "Xterm padp padn in0p in0n vtt vdd 0 rx_term" in text
    assert "Xw3 0 0 0 0 0 0 w3p w3n vdd 0 wdac" in text
    assert "Vdt2 dt2 0 {1*vdd}" in text and "Vdt1 dt1 0 {0*vdd}" in text
    assert not re.search(r"^[EGV]\w* (sump|sumn|in\dp|in\dn) ", text, re.M)
    assert "\nop\n" in text and 'echo "input_cm = $&common"' in text


OP_LOG = """Circuit: * summer operating point, the slicers' input common mode
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
input_cm = 0.485284
Note: Simulation executed from .control section
"""


def test_read_common_mode_known_output():
    assert bench.read_common_mode(OP_LOG, 0.665) == pytest.approx(0.485284)


@pytest.mark.parametrize("log", [OP_LOG.replace("input_cm = 0.485284\n", ""), OP_LOG.replace("0.485284", "nan"),
                                 OP_LOG.replace("0.485284", "0.48.5"), OP_LOG.replace("0.485284", "1.2"),
                                 OP_LOG.replace("0.485284", "-0.1"), ""])
def test_read_common_mode_missing_garbled_or_off_supply_fails(log):
    with pytest.raises(SpiceError):
        bench.read_common_mode(log, 0.665)


# trim

def stand_in_measure(raw, steps, log):
    """Trimmed trip points of seeds with a known raw offset and trim step, bisected in the trim window."""
    def measure(name, requests):
        trips = []
        for index, code, window, count in requests:
            log.append((name, index, code, window))
            trip = raw[index] + code * steps[index]
            search = bench.Bisection(0.0, window, count)
            for _ in range(search.steps):
                search.update(search.middle > trip)
            trips.append(search.result())
        return trips
    return measure


def test_trim_reaches_the_best_code_within_one_cell():
    raw = [0.0312, -0.0547, 0.0049, -0.0011, 0.0903]
    steps = [0.0021, 0.0019, 0.00205, 0.0020, 0.0023]
    nominal = 0.0020
    log = []
    tried = bench.trim_seeds(stand_in_measure(raw, steps, log),
                             [bench.Trip(value + 0.002, True) for value in raw], nominal)
    cell = 2 * bench.TRIM_WINDOW / 2 ** bench.TRIM_STEPS
    for index in range(len(raw)):
        ideal = min(abs(raw[index] + code * steps[index]) for code in range(-127, 128))
        code, trip = bench.best(tried[index])
        assert abs(trip.value) == pytest.approx(ideal, abs=cell)
        assert len(tried[index]) <= 3
        assert all(window == bench.RETRY_WINDOW for name, seed, _, window in log if seed == index and name != "trim1")
    assert len({(index, code) for _, index, code, _ in log}) == len(log)
    assert all(window == bench.TRIM_WINDOW for name, _, _, window in log if name == "trim1")


ENDS = (inside(0.254), inside(-0.254), inside(0.0))


def test_trim_beyond_its_range_fails_the_row():
    raw = [0.270, 0.010]
    steps = [0.0020, 0.0020]
    tried = bench.trim_seeds(stand_in_measure(raw, steps, []), [bench.Trip(value, True) for value in raw], 0.002)
    figures = bench.summarize([bench.Trip(value, True) for value in raw],
                              [bench.best(tried[index])[1] if bench.best(tried[index]) else None
                               for index in range(2)], ENDS)
    assert tried[0][0][0] == -127 and len(tried[0]) == 1
    assert figures["offset"] > 0.008
    assert figures["offset"] == pytest.approx(0.270 - 127 * 0.002, abs=0.0002)


def test_trim_walks_past_the_old_end_stop():
    # 100 codes out, beyond the 63 that a 6-bit magnitude reached
    raw = [0.2013]
    tried = bench.trim_seeds(stand_in_measure(raw, [0.0020], []), [inside(0.2013)], 0.002)
    code, trip = bench.best(tried[0])
    assert code == -101 and abs(trip.value) < 0.001


def test_trim_leaves_seeds_without_a_raw_figure_untried():
    log = []
    raw = [bench.Trip(0.155, False), bench.Trip(0.004, True)]
    tried = bench.trim_seeds(stand_in_measure([0.2, 0.004], [0.002, 0.002], log), raw, 0.002)
    assert 0 not in tried and all(index == 1 for _, index, _, _ in log)


def test_trim_seed_at_the_edge_moves_back_into_the_window():
    # The predicted code misses by 30 mV, as a trim pair with the wrong gain would, so the first try
    # ends at the window's edge and the next is moved from the edge.
    raw = [0.060]
    log = []
    tried = bench.trim_seeds(stand_in_measure(raw, [0.0010], log), [bench.Trip(0.060, True)], 0.002)
    assert not tried[0][0][1].inside
    assert bench.best(tried[0]) is not None
    assert log[1][3] == bench.TRIM_WINDOW


def test_retry_past_its_window_leaves_the_first_figure():
    # a trim pair four times as strong as nominal, so the moved code overshoots by 30 mV
    log = []
    tried = bench.trim_seeds(stand_in_measure([0.0035], [0.008], log), [bench.Trip(0.0035, True)], 0.002)
    assert [entry[3] for entry in log] == [bench.TRIM_WINDOW, bench.RETRY_WINDOW]
    assert not tried[0][1][1].inside
    assert bench.best(tried[0])[1].value == pytest.approx(0.0035 - 2 * 0.008, abs=0.0002)


# statistics

def test_summarize_known_answer_both_orders():
    raw = [inside(0.001), inside(-0.003), inside(0.002)]
    trimmed = [inside(0.0005), inside(-0.002), inside(0.001)]
    figures = bench.summarize(raw, trimmed, ENDS)
    sigma = np.std([0.001, -0.003, 0.002], ddof=1)
    assert figures["offset"] == pytest.approx(0.002)
    assert figures["seeds"] == 3
    assert figures["raw_worst"] == pytest.approx(0.003)
    assert figures["raw_sigma"] == pytest.approx(sigma)
    assert figures["reach"] == pytest.approx(0.254)
    assert figures["reach_ratio"] == pytest.approx(0.254 / sigma)
    flipped = bench.summarize(raw[::-1], trimmed[::-1], ENDS)
    assert flipped == figures


def test_summarize_seed_without_figure_is_not_counted_and_fails_the_limit():
    raw = [inside(0.001), inside(-0.003), inside(0.002)]
    for trimmed in ([inside(0.0005), None, inside(0.001)], [inside(0.0005), bench.Trip(0.0239, False), inside(0.001)]):
        figures = bench.summarize(raw, trimmed, ENDS)
        assert figures["seeds"] == 2
        assert figures["offset"] >= bench.TRIM_WINDOW
        assert figures["offset"] > 0.008


# raw sigma and the trim's reach

def test_raw_sigma_counts_every_seed():
    values = [0.040, -0.020, 0.010, -0.030]
    sigma, worst = bench.raw_figures([inside(value) for value in values])
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert sigma == pytest.approx(0.0316228, abs=1e-6)
    assert worst == pytest.approx(0.040)


@pytest.mark.parametrize("edge", [0.3175, -0.3175])
def test_raw_seed_at_the_window_edge_fails(edge):
    # as the bisection leaves a trip point beyond the window
    search = bench.Bisection(0.0, bench.RAW_WINDOW, bench.RAW_STEPS)
    for _ in range(search.steps):
        search.update(search.middle > 2 * edge)
    assert not search.result().inside
    raw = [inside(0.001), search.result(), inside(0.002), inside(-0.004)]
    with pytest.raises(ValueError):
        bench.raw_figures(raw)
    with pytest.raises(ValueError):
        bench.summarize(raw, [inside(0.0005), None, inside(0.001), inside(0.0002)], ENDS)


def test_raw_window_reaches_past_the_trim_at_ss():
    assert bench.RAW_WINDOW >= 0.25
    assert 2 * bench.RAW_WINDOW / 2 ** bench.RAW_STEPS <= 0.005
    assert bench.NOMINAL_WINDOW > 127 * 0.0023


def test_reach_known_answer_and_the_smaller_of_two_in_both_orders():
    assert bench.trim_reach(inside(0.2154), inside(-0.2150), inside(0.0002)) == pytest.approx(0.2152)
    assert bench.trim_reach(inside(0.2200), inside(-0.2000), inside(0.0)) == pytest.approx(0.2000)
    assert bench.trim_reach(inside(0.2000), inside(-0.2200), inside(0.0)) == pytest.approx(0.2000)


def test_reach_ratio_known_answer_and_a_factor_of_two():
    raw = [inside(value) for value in (0.040, -0.040, 0.040, -0.040)]
    sigma = np.std([0.040, -0.040, 0.040, -0.040], ddof=1)
    figures = bench.summarize(raw, [inside(0.001)] * 4, (inside(0.230), inside(-0.230), inside(0.0)))
    assert figures["reach_ratio"] == pytest.approx(0.230 / sigma)
    assert figures["reach_ratio"] == pytest.approx(4.98, abs=0.01)
    halved = bench.summarize(raw, [inside(0.001)] * 4, (inside(0.115), inside(-0.115), inside(0.0)))
    assert halved["reach_ratio"] == pytest.approx(figures["reach_ratio"] / 2)
    doubled = bench.summarize([inside(2 * trip.value) for trip in raw], [inside(0.001)] * 4,
                              (inside(0.230), inside(-0.230), inside(0.0)))
    assert doubled["reach_ratio"] == pytest.approx(figures["reach_ratio"] / 2)


def test_reach_with_a_swapped_sign_is_negative():
    reach = bench.trim_reach(inside(-0.215), inside(0.215), inside(0.0))
    assert reach == pytest.approx(-0.215)
    raw = [inside(0.001), inside(-0.003), inside(0.002)]
    figures = bench.summarize(raw, raw, (inside(-0.215), inside(0.215), inside(0.0)))
    assert figures["reach_ratio"] < 0


@pytest.mark.parametrize("ends", [
    (bench.Trip(0.4, False), inside(-0.215), inside(0.0)),
    (inside(0.215), bench.Trip(-0.4, False), inside(0.0)),
    (inside(0.215), inside(-0.215), None),
    (inside(float("nan")), inside(-0.215), inside(0.0)),
    (inside(0.215), inside(-0.215), inside(float("inf")))])
def test_reach_missing_at_the_edge_or_garbled_fails(ends):
    with pytest.raises(ValueError):
        bench.trim_reach(*ends)
    with pytest.raises(ValueError):
        bench.summarize([inside(0.001), inside(0.002)], [inside(0.0), inside(0.0)], ends)


def test_reach_of_the_printed_bench_output():
    log = "offset_mv = 1.030\ntrim_reach_mv = 215.400\ntrim_reach_ratio = 6.795\n"
    assert bench.printed(log, "trim_reach_ratio") == pytest.approx(6.795)
    with pytest.raises(SpiceError):
        bench.printed(log.replace("6.795", "6.7.95"), "trim_reach_ratio")
    with pytest.raises(SpiceError):
        bench.printed(log.replace("trim_reach_ratio", "trim_ratio"), "trim_reach_ratio")


def test_summarize_rejects_bad_input():
    with pytest.raises(ValueError):
        bench.summarize([inside(0.001)], [inside(0.001)], ENDS)
    with pytest.raises(ValueError):
        bench.summarize([inside(0.001), inside(0.002)], [inside(0.001)], ENDS)
    with pytest.raises(ValueError):
        bench.summarize([inside(0.001), inside(float("nan"))], [inside(0.001), inside(0.0)], ENDS)
    with pytest.raises(ValueError):
        bench.summarize([inside(0.001), bench.Trip(0.2, False)], [inside(0.001), None], ENDS)
    with pytest.raises(ValueError):
        bench.summarize([], [], ENDS)

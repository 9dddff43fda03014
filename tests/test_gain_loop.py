import numpy as np
import pytest
from scipy.optimize import brentq

from pufir import spice
from pufir.gain_loop import (RAIL_V, initial_solution, judge, margins, nodesets, open_loop, rail, read_loops,
                             start_up, step_response)

FREQUENCY = np.logspace(3, 11, 161)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def second_order_step(time, damping, natural, start):
    """Unit step response of a second-order low pass, zero before start."""
    t = np.clip(time - start, 0, None)
    root = np.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * t)
    response = 1 - decay * (np.cos(natural * root * t) + damping / root * np.sin(natural * root * t))
    return np.where(time < start, 0.0, response)


# Margins: known answers

def test_one_pole_loop_has_90_degrees():
    loop = two_pole(1e4, 1e3, 1e15)
    gain, crossover, margin = margins(FREQUENCY, loop)
    assert gain == pytest.approx(1e4 / np.sqrt(2), rel=1e-3)
    assert crossover == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_second_pole_at_crossover_leaves_45_degrees():
    # crossover of A*p1/f at the second pole is where |T| = 1/sqrt(2), so put the pole a bit above
    first, second = 1e3, 1e8
    gain = second / first * np.sqrt(2) ** 0.5
    loop = two_pole(gain, first, second)
    _, crossover, margin = margins(FREQUENCY, loop)
    expected = 180 - 90 - np.degrees(np.arctan(crossover / second))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 40 < margin < 60


@pytest.mark.parametrize("gain", [5e4, 1e5, 2e5])
def test_two_pole_loop_against_its_exact_crossover(gain):
    first, second = 1e3, 1e8

    def log_magnitude(frequency):
        return np.log(abs(two_pole(gain, first, second, np.array([frequency]))[0]))

    crossover = brentq(log_magnitude, 1e4, 1e10)
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    _, found, found_margin = margins(FREQUENCY, two_pole(gain, first, second))
    assert found == pytest.approx(crossover, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.3)


def test_two_pole_margins_at_known_gains():
    # 52 deg at 1e5 and 38.7 deg at twice the gain, so a factor of 2 moves the figure past 10 deg
    _, _, low = margins(FREQUENCY, two_pole(1e5, 1e3, 1e8))
    _, _, high = margins(FREQUENCY, two_pole(2e5, 1e3, 1e8))
    assert low == pytest.approx(51.8, abs=0.5)
    assert high == pytest.approx(38.7, abs=0.5)


def test_twice_the_gain_doubles_the_crossover():
    _, low, _ = margins(FREQUENCY, two_pole(1e4, 1e3, 1e15))
    _, high, _ = margins(FREQUENCY, two_pole(2e4, 1e3, 1e15))
    assert high / low == pytest.approx(2.0, rel=0.01)


def test_delay_eats_the_margin():
    delay = 50e-12
    loop = two_pole(1e6, 1e3, 1e15) * np.exp(-2j * np.pi * FREQUENCY * delay)
    _, crossover, margin = margins(FREQUENCY, loop)
    assert crossover == pytest.approx(1e9, rel=0.02)
    assert margin == pytest.approx(90 - 360 * 1e9 * delay, abs=1.0)


def three_crossings(first_phase, second_phase):
    """|T| falls through one near 40 kHz, rises again and falls near 46 MHz, with a flat phase at each."""
    x = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(x, [3, 5, 7, 9, 11], [2, -0.5, 0.5, -1, -2])
    phase = np.interp(x, [3, 4, 5.5, 7.5, 8.5, 11], [-10, first_phase, first_phase, second_phase, second_phase,
                                                       second_phase])
    return magnitude * np.exp(1j * np.radians(phase))


def test_worst_of_two_crossings_is_given_in_either_order():
    _, crossover, margin = margins(FREQUENCY, three_crossings(-150, -60))
    assert margin == pytest.approx(30, abs=0.5)
    assert crossover == pytest.approx(10 ** 4.6, rel=0.02)
    _, crossover, margin = margins(FREQUENCY, three_crossings(-60, -150))
    assert margin == pytest.approx(30, abs=0.5)
    assert crossover == pytest.approx(10 ** (7 + 2 / 3), rel=0.02)


def test_loop_without_a_crossover():
    gain, crossover, margin = margins(FREQUENCY, two_pole(0.5, 1e6, 1e15))
    assert gain == pytest.approx(0.5, rel=0.01)
    assert crossover is None and margin is None


# Margins: bad input

def test_positive_feedback_is_refused():
    with pytest.raises(ValueError, match="not negative"):
        margins(FREQUENCY, -two_pole(1e4, 1e3, 1e15))


@pytest.mark.parametrize("bad", ["nan", "short", "order", "zero"])
def test_garbled_sweeps_are_refused(bad):
    frequency = FREQUENCY.copy()
    loop = two_pole(1e4, 1e3, 1e15)
    if bad == "nan":
        loop[10] = np.nan
    elif bad == "short":
        frequency, loop = frequency[:2], loop[:2]
    elif bad == "order":
        frequency = frequency[::-1]
    else:
        loop[5] = 0
    with pytest.raises(ValueError):
        margins(frequency, loop)


# Step response

TIME = np.arange(0, 60e-9, 20e-12)


def test_step_overshoot_and_settling_of_a_known_second_order_loop():
    damping, natural = 0.5, 2 * np.pi * 100e6
    value = 0.4 - 1e-3 * second_order_step(TIME, damping, natural, 1e-9)
    _, overshoot, settle = step_response(TIME, value, 1e-9)
    assert overshoot == pytest.approx(np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2)), abs=0.005)
    # envelope into 2 %: exp(-damping*wn*t)/sqrt(1-damping^2) = 0.02
    bound = np.log(1 / (0.02 * np.sqrt(1 - damping ** 2))) / (damping * natural)
    assert 0.5 * bound < settle <= bound


def test_falling_step_reads_negative_with_the_same_overshoot():
    rising = step_response(TIME, 0.4 + 1e-3 * second_order_step(TIME, 0.5, 2 * np.pi * 100e6, 1e-9), 1e-9)
    falling = step_response(TIME, 0.4 - 1e-3 * second_order_step(TIME, 0.5, 2 * np.pi * 100e6, 1e-9), 1e-9)
    assert rising[0] == pytest.approx(1e-3, rel=1e-3)
    assert falling[0] == pytest.approx(-1e-3, rel=1e-3)
    assert falling[1] == pytest.approx(rising[1], abs=1e-6)
    assert falling[2] == pytest.approx(rising[2], rel=1e-6)


def test_slower_loop_settles_later():
    fast = step_response(TIME, second_order_step(TIME, 0.7, 2 * np.pi * 200e6, 1e-9), 1e-9)[2]
    slow = step_response(TIME, second_order_step(TIME, 0.7, 2 * np.pi * 100e6, 1e-9), 1e-9)[2]
    assert slow == pytest.approx(2 * fast, rel=0.1)


def test_ring_that_does_not_decay_never_settles():
    value = 1e-3 * (TIME > 1e-9) + 2e-4 * np.sin(2 * np.pi * 2.2e9 * TIME) * (TIME > 1e-9)
    _, overshoot, settle = step_response(TIME, value, 1e-9)
    assert settle == float("inf")
    assert overshoot > 0.15


def test_flat_and_garbled_steps_are_refused():
    with pytest.raises(ValueError):
        step_response(TIME, np.full_like(TIME, 0.4), 1e-9)
    value = second_order_step(TIME, 0.7, 2 * np.pi * 100e6, 1e-9)
    value[100] = np.nan
    with pytest.raises(ValueError):
        step_response(TIME, value, 1e-9)
    with pytest.raises(ValueError):
        step_response(TIME, value[:5], 1e-9)


# Start from an empty capacitor

START = np.arange(0, 3e-6, 0.5e-9)


def test_start_up_of_a_first_order_approach():
    tau = 100e-9
    final, settle = start_up(START, 0.38 * (1 - np.exp(-START / tau)))
    assert final == pytest.approx(0.38, abs=1e-4)
    assert settle == pytest.approx(tau * np.log(0.38 / 1e-3), rel=0.01)


def test_start_up_twice_as_slow_takes_twice_as_long():
    fast = start_up(START, 0.38 * (1 - np.exp(-START / 100e-9)))[1]
    slow = start_up(START, 0.38 * (1 - np.exp(-START / 200e-9)))[1]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_start_up_that_never_settles_and_garbled_records():
    ringing = 0.38 + 0.01 * np.sin(2 * np.pi * 2.2e9 * START)
    assert start_up(START, ringing)[1] == float("inf")
    broken = 0.38 * (1 - np.exp(-START / 100e-9))
    broken[10] = np.inf
    with pytest.raises(ValueError):
        start_up(START, broken)
    with pytest.raises(ValueError):
        start_up(START[::-1], broken)


# Opening the loop

STAGE = """.subckt dly_stage_mm1 inp inn vdd vss
Naux_xc1 xc1_tail vctl vss vss nmos_rvt l=20n nfin=18
Nerro vctl pre4x errtail vss nmos_lvt l=20n nfin=8
Nerrmo vctl errm vdd vdd pmos_lvt l=20n nfin=8
Cctl vctl vss 1e-12
Rzero vctl vz 1e3
.ends dly_stage_mm1"""


def test_open_loop_moves_all_but_the_gates():
    text = open_loop(STAGE)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if not line.startswith(".")}
    assert lines["Naux_xc1"][2] == "vctl"
    assert lines["Nerro"][1] == "vctl_drive"
    assert lines["Nerrmo"][1] == "vctl_drive"
    assert lines["Cctl"][1] == "vctl_drive"
    assert lines["Rzero"][1] == "vctl_drive"
    assert lines["Vloop"][1:3] == ["vctl", "vctl_drive"]
    assert text.splitlines()[-1].startswith(".ends")


def test_open_loop_refuses_a_stage_without_the_control():
    with pytest.raises(ValueError):
        open_loop(STAGE.replace("vctl", "vbias"))
    with pytest.raises(ValueError):
        open_loop(STAGE + "\nEbad vctl 0 a b 1")


# Closed-loop solution as a start

LOG = """Using KLU as Direct Linear Solver
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                      0.735
xs1.vctl                              0.374722
xs1.errx                              0.646071
vdd#branch                         -0.00618751

 Reference value :  0.00000e+00
"""


def test_initial_solution_reads_nodes_and_drops_branches():
    voltages = initial_solution(LOG)
    assert voltages == {"vdd": 0.735, "xs1.vctl": 0.374722, "xs1.errx": 0.646071}


def test_nodesets_give_both_sides_of_the_opened_control():
    lines = nodesets({"vdd": 0.735, "xs1.vctl": 0.374722})
    assert ".nodeset v(xs1.vctl)=0.374722" in lines
    assert ".nodeset v(xs1.vctl_drive)=0.374722" in lines
    assert len(lines) == 3


@pytest.mark.parametrize("log", [
    "no table here",
    "Initial Transient Solution\n----\n\nNode Voltage\n---- ----\n\n",
    LOG.replace("0.646071", "nan"),
    LOG.replace("0.646071", "0.64x"),
])
def test_missing_or_garbled_solutions_are_refused(log):
    with pytest.raises(ValueError):
        initial_solution(log)


# Rails of the output amplifier

def solution(control, tail, supply=0.7, stage=3):
    return {"vdd": supply, f"xs{stage}.vctl": control, f"xs{stage}.errtail": tail}


def test_in_control_is_no_rail():
    assert rail(solution(0.377, 0.282), 3) is None


def test_floor_and_supply():
    assert rail(solution(0.118, 0.113), 3) == "floor"
    assert rail(solution(0.69, 0.3), 3) == "supply"


@pytest.mark.parametrize("headroom, railed", [(RAIL_V * 0.5, True), (RAIL_V * 1.2, False), (0.03, False),
                                              (0.012, True)])
def test_rail_threshold_at_both_ends(headroom, railed):
    assert (rail(solution(0.3 + headroom, 0.3), 3) == "floor") == railed
    assert (rail(solution(0.7 - headroom, 0.3), 3) == "supply") == railed


def test_rail_reads_its_own_stage():
    both = {"vdd": 0.7, "xs1.vctl": 0.118, "xs1.errtail": 0.113, "xs2.vctl": 0.377, "xs2.errtail": 0.282}
    assert rail(both, 1) == "floor"
    assert rail(both, 2) is None


@pytest.mark.parametrize("broken", ["vdd", "xs3.vctl", "xs3.errtail"])
def test_rail_without_its_nodes_fails(broken):
    missing = solution(0.377, 0.282)
    del missing[broken]
    with pytest.raises(ValueError):
        rail(missing, 3)
    garbled = solution(0.377, 0.282)
    garbled[broken] = float("nan")
    with pytest.raises(ValueError):
        rail(garbled, 3)


# Worst of the loops

def test_worst_margin_includes_a_railed_loop_that_crosses_over():
    loops = [(58e6, 87.7, None), (3.2e6, 40.0, "floor"), (120e6, 84.9, None)]
    assert judge(loops) == (40.0, 1)
    assert judge(loops[::-1]) == (40.0, 1)


def test_railed_loop_without_crossover_is_counted():
    loops = [(58e6, 87.7, None), (None, None, "floor"), (None, None, "supply"), (180e6, 82.3, None)]
    assert judge(loops) == (82.3, 2)
    assert judge(loops[::-1]) == (82.3, 2)


def test_loop_in_range_without_crossover_leaves_no_figure():
    assert judge([(58e6, 87.7, None), (None, None, None)]) == (None, 0)
    assert judge([(None, None, "floor"), (None, None, "floor")]) == (None, 2)


def test_garbled_loops_fail():
    with pytest.raises(ValueError):
        judge([])
    with pytest.raises(ValueError):
        judge([(58e6, float("nan"), None)])
    with pytest.raises(ValueError):
        judge([(58e6, None, None)])


# Reading the sweeps

def write_sweeps(folder, seed, loops):
    for stage, loop in enumerate(loops, start=1):
        columns = np.column_stack([FREQUENCY, loop.real, FREQUENCY, loop.imag])
        np.savetxt(folder / f"loop_{seed}_{stage}.txt", columns)


def test_read_loops_in_stage_order(tmp_path):
    gains = [1e4, 2e4, 4e4, 8e4]
    write_sweeps(tmp_path, 2, [two_pole(gain, 1e3, 1e15) for gain in gains])
    state = {"vdd": 0.7}
    for stage, tail in zip(range(1, 5), (0.30, 0.25, 0.25, 0.25)):
        state[f"xs{stage}.vctl"] = 0.3 + 0.01 * stage
        state[f"xs{stage}.errtail"] = tail
    rows = read_loops(tmp_path, 2, state)
    assert [row[:2] for row in rows] == [(2, 1), (2, 2), (2, 3), (2, 4)]
    assert [row[2] for row in rows] == pytest.approx([0.31, 0.32, 0.33, 0.34])
    assert [row[4] for row in rows] == pytest.approx([1e7, 2e7, 4e7, 8e7], rel=0.01)
    assert [row[6] for row in rows] == ["floor", None, None, None]


def test_read_loops_refuses_a_garbled_or_missing_sweep(tmp_path):
    state = {"vdd": 0.7, **{f"xs{stage}.vctl": 0.38 for stage in range(1, 5)},
             **{f"xs{stage}.errtail": 0.28 for stage in range(1, 5)}}
    write_sweeps(tmp_path, 1, [two_pole(1e4, 1e3, 1e15)] * 3)
    with pytest.raises(OSError):
        read_loops(tmp_path, 1, state)
    np.savetxt(tmp_path / "loop_1_4.txt", np.column_stack([FREQUENCY, FREQUENCY, FREQUENCY]))
    with pytest.raises(spice.SpiceError):
        read_loops(tmp_path, 1, state)

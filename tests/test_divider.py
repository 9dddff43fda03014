import numpy as np
import pytest

from pufir.divider import (CYCLES, FIRST_CYCLES, PERIOD, initial_conditions, settle_cycles, settle_with_rerun,
                           start_states)
from pufir.waveform import crossings

VDD = 0.7


def square(time, start, half_period):
    """ck2g low until start, then toggling every half_period."""
    phase = np.floor((time - start) / half_period)
    return np.where(time < start, 0.0, np.where(phase % 2 == 0, VDD, 0.0))


def test_clean_divide_by_four_settles_at_its_first_edge():
    time = np.arange(0, 24 * PERIOD, 0.5e-12)
    wave = square(time, 3 * PERIOD, 2 * PERIOD)
    assert settle_cycles(time, wave, VDD) == pytest.approx(3, abs=0.01)


def test_divide_by_two_never_settles():
    time = np.arange(0, 24 * PERIOD, 0.5e-12)
    assert settle_cycles(time, square(time, PERIOD, PERIOD), VDD) is None


def test_divide_by_eight_never_settles():
    time = np.arange(0, 24 * PERIOD, 0.5e-12)
    assert settle_cycles(time, square(time, PERIOD, 4 * PERIOD), VDD) is None


def test_glitch_moves_settling_past_it():
    time = np.arange(0, 24 * PERIOD, 0.5e-12)
    wave = square(time, 2 * PERIOD, 2 * PERIOD)
    wave[(time > 6.2 * PERIOD) & (time < 6.4 * PERIOD)] = VDD - wave[(time > 6.2 * PERIOD) & (time < 6.4 * PERIOD)]
    cycles = settle_cycles(time, wave, VDD)
    assert cycles == pytest.approx(8, abs=0.01)


def test_stuck_clock_fails():
    time = np.arange(0, 24 * PERIOD, 0.5e-12)
    assert settle_cycles(time, np.full_like(time, VDD), VDD) is None


def test_late_start_without_two_periods_fails():
    time = np.arange(0, 24 * PERIOD, 0.5e-12)
    assert settle_cycles(time, square(time, 18 * PERIOD, 2 * PERIOD), VDD) is None


def test_settling_at_four_cycles_is_seen_within_the_run():
    time = np.arange(0, CYCLES * PERIOD, 0.5e-12)
    assert settle_cycles(time, square(time, 4 * PERIOD, 2 * PERIOD), VDD) == pytest.approx(4, abs=0.01)
    assert settle_cycles(time, square(time, 5 * PERIOD, 2 * PERIOD), VDD) is None


def test_first_run_shows_the_worst_start_seen():
    time = np.arange(0, FIRST_CYCLES * PERIOD, 0.5e-12)
    assert settle_cycles(time, square(time, 2.3 * PERIOD, 2 * PERIOD), VDD) == pytest.approx(2.3, abs=0.01)
    assert settle_cycles(time, square(time, 3.2 * PERIOD, 2 * PERIOD), VDD) is None


def fake_divider(start, half_period=2 * PERIOD):
    """A simulate() whose ck2g starts toggling at start, recording the lengths it was asked for."""
    asked = []

    def simulate(cycles):
        asked.append(cycles)
        time = np.arange(0, cycles * PERIOD, 0.5e-12)
        return time, square(time, start, half_period)

    return simulate, asked


def test_early_settling_runs_once():
    simulate, asked = fake_divider(2 * PERIOD)
    assert settle_with_rerun(simulate, VDD) == pytest.approx(2, abs=0.01)
    assert asked == [FIRST_CYCLES]


def test_later_settling_is_found_in_the_long_run():
    simulate, asked = fake_divider(4 * PERIOD)
    assert settle_with_rerun(simulate, VDD) == pytest.approx(4, abs=0.01)
    assert asked == [FIRST_CYCLES, CYCLES]


def test_divider_that_never_settles_reads_none_after_both_runs():
    simulate, asked = fake_divider(PERIOD, half_period=PERIOD)
    assert settle_with_rerun(simulate, VDD) is None
    assert asked == [FIRST_CYCLES, CYCLES]


def test_level_is_half_supply():
    time = np.arange(0, 24 * PERIOD, 0.5e-12)
    wave = 0.25 * square(time, 3 * PERIOD, 2 * PERIOD)
    assert settle_cycles(time, wave, VDD) is None


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, np.array([0.0, 1.0, 0.0]), 0.25, rising=None) == pytest.approx([0.25, 1.75])


@pytest.mark.parametrize("bad", [np.array([]), np.array([0.0, np.nan, 0.7])])
def test_garbled_input_raises(bad):
    with pytest.raises(ValueError):
        settle_cycles(np.arange(len(bad)) * 1e-12, bad, VDD)


def test_every_state_once_and_consistent_partners():
    states = list(start_states())
    assert len(states) == 17
    assert len({tuple(sorted(s.items())) for s in states}) == 17
    text = initial_conditions({"dv1_m": 1.0, "dv1_s": 0.0, "dv2_m": 0.0, "dv2_s": 1.0})
    assert "v(xdut.xdv1.m)={1.0*vdd}" in text and "v(xdut.xdv1.mb)={0.0*vdd}" in text
    assert "v(xdut.dv1)={1.0*vdd}" in text and "v(xdut.dv2)={0.0*vdd}" in text

import numpy as np
import pytest

from pufir.waveform import crossings, sample_logic, signed_crossings


def test_crossings_of_a_ramp_find_the_level_in_each_direction():
    time = np.linspace(0, 4e-9, 401)
    value = np.where(time < 2e-9, time / 2e-9, 2 - time / 2e-9)
    assert crossings(time, value, 0.25, rising=True) == pytest.approx([0.5e-9], abs=1e-13)
    assert crossings(time, value, 0.25, rising=False) == pytest.approx([3.5e-9], abs=1e-13)


def test_crossings_of_a_sine_are_one_period_apart():
    time = np.linspace(0, 1e-9, 2001)
    value = np.sin(2 * np.pi * 8e9 * time)
    rising = crossings(time, value, 0.0, rising=True)
    assert np.diff(rising) == pytest.approx(125e-12, abs=1e-14)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 2, 1], [0, 1, 2]),
])
def test_crossings_refuse_garbled_waveforms(time, value):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5)


def test_sample_logic_reads_levels_and_refuses_mid_rail():
    time = np.array([0, 1, 2, 3.0])
    value = np.array([0, 0.7, 0.7, 0.0])
    assert list(sample_logic(time, value, [0.0, 1.5, 3.0], 0.7)) == [0, 1, 0]
    with pytest.raises(ValueError):
        sample_logic(time, value, [0.5], 0.7)


def test_either_way_and_signed_crossings_keep_time_order():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.5, rising=None) == pytest.approx([0.5, 1.5, 2.5])
    assert signed_crossings(time, value, 0.5) == [(0.5, 1), (1.5, -1), (2.5, 1)]
    assert signed_crossings(time, -value, -0.5) == [(0.5, -1), (1.5, 1), (2.5, -1)]

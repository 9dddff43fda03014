import numpy as np
import pytest

from pufir.des_timing import nibble_delays, read_waves

VDD = 0.7
STEP = 0.5e-12


def clock(time, half_period=250e-12):
    return np.where(np.floor(time / half_period) % 2 == 0, VDD, 0.0)


def output(time, changes):
    """A logic wave that toggles at each of the given times."""
    level = np.zeros_like(time)
    for when in changes:
        level = np.where(time >= when, VDD - level, level)
    return level


def test_known_delays_after_falling_edges():
    time = np.arange(0, 3e-9, STEP)
    # ck2g falls at 250, 750, 1250 ... ps
    outputs = {"qa0": output(time, [1.25e-9 + 40e-12, 1.75e-9 + 40e-12]),
               "rb3": output(time, [1.25e-9 + 70e-12])}
    delays = nibble_delays(time, clock(time), outputs, VDD, start=1.2e-9)
    assert delays.min() == pytest.approx(40e-12, abs=1e-12)
    assert delays.max() == pytest.approx(70e-12, abs=1e-12)


def test_delay_from_the_rising_edge_is_not_taken():
    time = np.arange(0, 3e-9, STEP)
    # a change 40 ps after a rising edge (1.5 ns) lies 290 ps after the falling edge before it
    outputs = {"qa0": output(time, [1.5e-9 + 40e-12])}
    with pytest.raises(ValueError):
        nibble_delays(time, clock(time), outputs, VDD, start=1.2e-9)


def test_order_of_outputs_does_not_matter():
    time = np.arange(0, 3e-9, STEP)
    late = output(time, [1.25e-9 + 70e-12])
    early = output(time, [1.75e-9 + 35e-12])
    one = nibble_delays(time, clock(time), {"a": late, "b": early}, VDD, start=1.2e-9)
    two = nibble_delays(time, clock(time), {"a": early, "b": late}, VDD, start=1.2e-9)
    assert one.min() == two.min() == pytest.approx(35e-12, abs=1e-12)
    assert one.max() == two.max() == pytest.approx(70e-12, abs=1e-12)


def test_stuck_clock_and_quiet_outputs_fail():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(ValueError):
        nibble_delays(time, np.full_like(time, VDD), {"qa0": output(time, [1.3e-9])}, VDD, start=1.2e-9)
    with pytest.raises(ValueError):
        nibble_delays(time, clock(time), {"qa0": np.zeros_like(time)}, VDD, start=1.2e-9)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "des_waves.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 nan 1e-12 0.3\n")
    with pytest.raises(ValueError):
        read_waves(path, ["ck2g", "qa0"])
    with pytest.raises(ValueError):
        read_waves(path, ["ck2g", "qa0", "qa1"])
    with pytest.raises(OSError):
        read_waves(tmp_path / "missing.txt")

import numpy as np
import pytest

from pufir import deck, prbs
from pufir.tap_sizes import instance_fins, rounded, sized_eye

STEP = 1e-12
BITS = prbs.prbs7(prbs.PERIOD)


def rectangle(height=1.0, start=0.0):
    """A pulse of one UI, `height` for each tail fin, from `start`."""
    time = np.arange(0, 8 * deck.UI, STEP)
    return time, np.where((time >= start) & (time < start + deck.UI), height, 0.0)


# Symbols are +-1, so an isolated pulse of height h opens an eye of 2h.
def test_fins_go_where_the_weight_reaches_furthest():
    time, pulse = rectangle()
    pulses = np.array([pulse, pulse, 0 * pulse])
    # tap 0 can reach 0.9 a fin and the cursor 0.5, so tap 0 takes all it may
    found = sized_eye(time, pulses, deck.UI / 2, BITS, total=100, cursor_weight=0.5, least=10, most=60, room=0.9)
    assert found["tails"] == pytest.approx([60, 30, 10], abs=1e-6)
    assert found["height"] == pytest.approx(2 * (0.9 * 60 + 0.5 * 30), rel=1e-6)
    assert found["weights"][0] == pytest.approx(0.9)
    # with the cursor reaching further, it takes the fins instead
    found = sized_eye(time, pulses, deck.UI / 2, BITS, total=100, cursor_weight=0.95, least=10, most=60, room=0.9)
    assert found["tails"] == pytest.approx([30, 60, 10], abs=1e-6)
    assert found["height"] == pytest.approx(2 * (0.9 * 30 + 0.95 * 60), rel=1e-6)


def test_an_inverted_tap_takes_a_negative_weight():
    time, pulse = rectangle()
    pulses = np.array([-pulse, pulse, 0 * pulse])
    found = sized_eye(time, pulses, deck.UI / 2, BITS, total=100, cursor_weight=0.5, least=10, most=60, room=0.9)
    assert found["weights"][0] == pytest.approx(-0.9)
    assert found["height"] == pytest.approx(2 * (0.9 * 60 + 0.5 * 30), rel=1e-6)


def test_bad_inputs_fail():
    time, pulse = rectangle()
    pulses = np.array([pulse, pulse, pulse])
    with pytest.raises(ValueError):
        sized_eye(time, pulses, deck.UI / 2, BITS, total=500, cursor_weight=0.5, least=10, most=60)
    with pytest.raises(ValueError):
        sized_eye(time, pulses * np.nan, deck.UI / 2, BITS, total=100, cursor_weight=0.5)
    with pytest.raises(ValueError):
        rounded([10.0, 20.0], 31)


def test_rounding_keeps_the_total():
    assert list(rounded([190.0, 36.6, 149.4, 8.0, 8.0], 392)) == [192, 36, 148, 8, 8]
    assert list(rounded([8.0, 190.0, 149.4, 36.6, 8.0], 392)) == [8, 192, 148, 36, 8]
    assert instance_fins(152) == (152, 41, 68)

"""The PRBS7 checker's counts in Icarus, and the testbench's code decoding."""

import numpy as np
import pytest

from pufir import deck, prbs
from pufir.logic_sim import decode_pins, pack
from pufir.train import simulate


def pins(codes):
    """code_pins as the testbench concatenates them, from pufir.deck.Codes.pins."""
    levels = codes.pins()
    order = ([f"dt{bit}" for bit in range(3, -1, -1)]
             + [name for tap in range(deck.TAPS) for name in [f"w{tap}s"] + [f"w{tap}b{bit}" for bit in range(4, -1, -1)]]
             + ["st6"] + [f"st{bit}" for bit in range(5, -1, -1)]
             + ["ths"] + [f"thb{bit}" for bit in range(5, -1, -1)]
             + [f"{name}t{bit}" for name in deck.SLICERS for bit in range(6, -1, -1)])
    value = 0
    for name in order:
        value = (value << 1) | levels[name]
    return value


def test_decode_matches_the_slice_pins():
    codes = deck.Codes(delay_trim=5, weights=[-3, 21, 0, -31, 7], summer_trim=-12, threshold=-9,
                       slicer_trims={"sd0": 4, "se0": -63, "sd1": 0, "se1": 17})
    assert decode_pins(pins(codes)) == codes


def test_pack_puts_the_oldest_bit_first():
    assert pack([1, 0, 0, 0]) == 1
    assert pack([0, 0, 1, 1]) == 12


def test_recurrence_of_the_reference():
    bits = prbs.prbs7(300)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


@pytest.mark.parametrize("flip_at", [400, 431])
def test_one_flipped_bit_counts_once(flip_at):
    result = simulate("checker_job", dict(kind="flip", words=16, flip_at=flip_at), "flip")
    assert result["errors"] == 1
    assert result["words"] >= 10


def test_clean_stream_counts_nothing_and_zeros_count():
    assert simulate("checker_job", dict(kind="prbs", words=12), "prbs")["errors"] == 0
    zeros = simulate("checker_job", dict(kind="zeros", words=12), "zeros")
    assert zeros["errors"] >= zeros["words"]

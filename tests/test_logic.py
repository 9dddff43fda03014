"""The PRBS7 checker's counts and the LMS votes in Icarus, and the testbench's code decoding."""

import numpy as np
import pytest

from pufir import deck, prbs
from pufir.logic_sim import decode_pins, pack
from pufir.train import simulate


def pins(codes):
    """code_pins as the testbench concatenates them, from pufir.deck.Codes.pins. The logic's slicer
    trims carry the slice's sign and the low six of its seven magnitude bits."""
    levels = codes.pins()
    order = ([f"dt{bit}" for bit in range(3, -1, -1)]
             + [name for tap in range(deck.TAPS) for name in [f"w{tap}s"] + [f"w{tap}b{bit}" for bit in range(4, -1, -1)]]
             + ["st6"] + [f"st{bit}" for bit in range(5, -1, -1)]
             + ["ths"] + [f"thb{bit}" for bit in range(5, -1, -1)]
             + [pin for name in deck.SLICERS
                for pin in [f"{name}t7"] + [f"{name}t{bit}" for bit in range(5, -1, -1)]])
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


def word_bits(value):
    return np.array([(value >> bit) & 1 for bit in range(32)])


def reference_votes(data, error, previous_data, previous_error, slot, sampled):
    """lms_adapt's votes on one word: the level's on all 32 bits, and each tap's on eight bits from
    8 * slot - 2 (the first two from the word before) against its regressor (k - sampled) half UIs
    earlier."""
    ones = word_bits(data) == 1
    level = int(np.sum(ones & (word_bits(error) == 1)) - np.sum(ones & (word_bits(error) == 0)))
    decisions = np.concatenate([word_bits(previous_data)[28:], word_bits(data)])
    errors = np.concatenate([word_bits(previous_error)[28:], word_bits(error)])
    voting = 4 + 8 * slot - 2 + np.arange(8)
    eligible = decisions[voting] == 1
    taps = []
    for tap in range(deck.TAPS):
        half = tap - sampled
        late, early = half // 2, -((-half) // 2)
        regressor, neighbour = decisions[voting - late], decisions[voting - early]
        counted = eligible & (regressor == neighbour)
        taps.append(int(np.sum(counted & (errors[voting] == regressor))
                        - np.sum(counted & (errors[voting] != regressor))))
    return level, taps


def covered_positions(slots, first_word):
    """PRBS7 positions of the voting bits of consecutive words that start at stream bit 32 * first_word."""
    return {(32 * (first_word + index) + 8 * slot - 2 + bit) % prbs.PERIOD
            for index, slot in enumerate(slots) for bit in range(8)}


@pytest.fixture(scope="module")
def votes():
    return simulate("votes_job", dict(sampled=list(range(deck.TAPS)), words=48), "votes")


def test_votes_match_the_reference(votes):
    compared = 0
    for before, record in zip(votes, votes[1:]):
        if record["cycle"] != before["cycle"] + 1:
            continue
        level, taps = reference_votes(record["data"], record["error"], before["data"], before["error"],
                                      record["slot"], record["sampled"])
        assert (record["level"], record["taps"]) == (level, taps), record
        compared += 1
    assert compared >= 5 * 40


def test_any_twenty_words_vote_on_every_prbs7_position(votes):
    slots = [record["slot"] for record in votes if record["sampled"] == 0]
    assert len(slots) >= 40
    for start in range(len(slots) - 20):
        assert len(covered_positions(slots[start:start + 20], start)) == prbs.PERIOD
    # a plain count of four leaves most positions out
    plain = [index % 4 for index in range(20)]
    assert len(covered_positions(plain, 0)) < 60

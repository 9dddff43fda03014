"""The PRBS7 checker's counts and the LMS votes in Icarus, and the testbench's code decoding."""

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


def word_bits(value):
    return np.array([(value >> bit) & 1 for bit in range(32)])


def served_taps(cursor, sampled):
    return [tap for tap in range(deck.TAPS) if tap not in (cursor, sampled)]


def reference_tap_vote(older, voted, newer, tap, sampled):
    """lms_adapt's vote for a tap on the word `voted` (data, error), with its regressor (tap - sampled)
    half UIs earlier, from the two last data bits of `older` and the two first of `newer`."""
    decisions = np.concatenate([word_bits(older[0])[30:], word_bits(voted[0]), word_bits(newer[0])[:2]])
    errors = word_bits(voted[1])
    voting = 2 + np.arange(32)
    half = tap - sampled
    late, early = half // 2, -((-half) // 2)
    regressor, neighbour = decisions[voting - late], decisions[voting - early]
    counted = (decisions[voting] == 1) & (regressor == neighbour)
    return int(np.sum(counted & (errors == regressor)) - np.sum(counted & (errors != regressor)))


def reference_level_vote(data, error):
    ones = word_bits(data) == 1
    return int(np.sum(ones & (word_bits(error) == 1)) - np.sum(ones & (word_bits(error) == 0)))


@pytest.fixture(scope="module")
def votes():
    pairs = [(1, 1), (1, 0), (0, 2), (3, 3), (4, 1)]
    return simulate("votes_job", dict(taps=pairs, words=40), "votes")


def runs(votes):
    """Consecutive records of each (cursor, sampled) pair."""
    groups = {}
    for record in votes:
        groups.setdefault((record["cursor"], record["sampled"]), []).append(record)
    return groups


def test_votes_match_the_reference(votes):
    compared = 0
    for (cursor, sampled), records in runs(votes).items():
        for older, voted, newer in zip(records, records[1:], records[2:]):
            if newer["cycle"] != older["cycle"] + 2:
                continue
            assert newer["level"] == reference_level_vote(newer["data"], newer["error"]), newer
            if newer["serving"]:
                expected = reference_tap_vote((older["data"], older["error"]), (voted["data"], voted["error"]),
                                              (newer["data"], newer["error"]), newer["tap"], sampled)
                assert newer["vote"] == expected, newer
                compared += 1
    assert compared >= 100


@pytest.mark.parametrize("taps, cycle", [((1, 1), 5), ((3, 3), 5), ((1, 0), 3), ((0, 2), 3), ((4, 1), 3)])
def test_turns_serve_each_adaptive_tap_once_a_cycle(votes, taps, cycle):
    records = runs(votes)[taps][4:]
    served = [record["tap"] if record["serving"] else None for record in records]
    expected = served_taps(*taps) + ([None] if cycle == 5 else [])
    assert len(expected) == cycle
    first = served.index(expected[0])
    assert served[first:first + 3 * cycle] == expected * 3


def covered_positions(services):
    """PRBS7 positions of a tap's 32 voting bits when it is served on these word indices."""
    return {(32 * word + bit) % prbs.PERIOD for word in services for bit in range(32)}


def test_a_served_tap_tiles_the_pattern():
    # one tap in a five-word cycle sees every position within seven turns, where a four-word cycle
    # slides its window one bit a turn
    five = [5 * turn for turn in range(7)]
    assert len(covered_positions(five)) == prbs.PERIOD
    four = [4 * turn for turn in range(15)]
    assert len(covered_positions(four)) < prbs.PERIOD
    three = [3 * turn for turn in range(7)]
    assert len(covered_positions(three)) == prbs.PERIOD

"""The PRBS7 checker's counts and the LMS votes in Icarus, and the testbench's code decoding."""

import numpy as np
import pytest

from pufir import deck, prbs
from pufir.logic_sim import decode_pins, pack, status_name
from pufir.train import simulate


def sign_magnitude(value, magnitude_bits):
    return ((value >= 0) << magnitude_bits) | abs(value)


def pins(codes):
    """code_pins as the testbench concatenates them, each field sign and magnitude (sign high for a
    positive value), the slicer trims with seven magnitude bits."""
    fields = ([(codes.delay_trim, 4)] + [(sign_magnitude(weight, 5), 6) for weight in codes.weights]
              + [(sign_magnitude(codes.summer_trim, 6), 7), (sign_magnitude(codes.threshold, 6), 7)]
              + [(sign_magnitude(codes.slicer_trims[name], 7), 8) for name in deck.SLICERS])
    value = 0
    for field, width in fields:
        value = (value << width) | field
    return value


def test_decode_matches_the_slice_pins():
    codes = deck.Codes(delay_trim=5, weights=[-3, 21, 0, -31, 7], summer_trim=-12, threshold=-9,
                       slicer_trims={"sd0": 127, "se0": -63, "sd1": 0, "se1": -127})
    assert decode_pins(pins(codes)) == codes


def test_status_names_the_end_stop_apart_from_a_time_out():
    failed_slicers = (1 << 10) | (2 << 4)
    assert status_name(failed_slicers) == "failed:cal_slicers"
    assert status_name(failed_slicers | (1 << 11)) == "failed:cal_slicers:end_stop"
    assert status_name(1 << 9) == "done"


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


VOTE_FIRST, VOTE_BITS = 12, 8


def reference_tap_vote(data, error, tap, sampled):
    """lms_adapt's vote for a tap on bits 12 to 19 of a word (data, error), with its regressor
    (tap - sampled) half UIs earlier."""
    decisions, errors = word_bits(data), word_bits(error)
    voting = VOTE_FIRST + np.arange(VOTE_BITS)
    half = tap - sampled
    late, early = half // 2, -((-half) // 2)
    regressor, neighbour = decisions[voting - late], decisions[voting - early]
    counted = (decisions[voting] == 1) & (regressor == neighbour)
    return int(np.sum(counted & (errors[voting] == regressor)) - np.sum(counted & (errors[voting] != regressor)))


def reference_level_hits(data, error):
    ones = word_bits(data) == 1
    return int(np.sum(ones & (word_bits(error) == 1)))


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
        # the register write reaches the engine a word after the bench's write
        for record in records[2:]:
            assert record["hits"] == reference_level_hits(record["data"], record["error"]), record
            if record["serving"]:
                expected = reference_tap_vote(record["data"], record["error"], record["tap"], sampled)
                assert record["vote"] == expected, record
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
    """PRBS7 positions of a tap's voting bits when it is served on these word indices."""
    return {(32 * word + VOTE_FIRST + bit) % prbs.PERIOD for word in services for bit in range(VOTE_BITS)}


@pytest.mark.parametrize("cycle, services", [(3, 37), (5, 23)])
def test_a_served_tap_covers_the_pattern(cycle, services):
    # one tap in a three- or five-word cycle sees every position within 37 or 23 turns
    assert len(covered_positions([cycle * turn for turn in range(services)])) == prbs.PERIOD
    assert len(covered_positions([cycle * turn for turn in range(services - 1)])) < prbs.PERIOD


def test_a_four_word_cycle_slides_slowly():
    # 128 bits are 1 mod 127, so a four-word cycle needs 120 turns, and consecutive windows overlap
    assert len(covered_positions([4 * turn for turn in range(119)])) < prbs.PERIOD
    assert len(covered_positions([0]) & covered_positions([4])) == VOTE_BITS - 1


def search_positions(first_word, words):
    """PRBS7 positions that the search counts over a window, dropping the last bit of every fourth word."""
    counts = np.zeros(prbs.PERIOD, dtype=int)
    for index in range(words):
        bits = 31 if index % 4 == 3 else 32
        for bit in range(bits):
            counts[(32 * (first_word + index) + bit) % prbs.PERIOD] += 1
    return counts


@pytest.mark.parametrize("first_word", [0, 5, 126])
def test_search_window_counts_every_position_equally(first_word):
    assert np.all(search_positions(first_word, 32) == 8)
    assert np.all(search_positions(first_word, 4) == 1)


def test_whole_words_would_not_count_equally():
    counts = np.zeros(prbs.PERIOD, dtype=int)
    for index in range(32):
        for bit in range(32):
            counts[(32 * index + bit) % prbs.PERIOD] += 1
    assert counts.max() - counts.min() == 1
def test_bus_writes_reach_the_pins_and_hold_their_range():
    written = deck.Codes(delay_trim=21, weights=[-40, 31, -31, 7, 100], summer_trim=-70, threshold=64,
                         slicer_trims={"sd0": 127, "se0": -128, "sd1": -1, "se1": 100})
    result = simulate("codes_job", dict(codes=written), "codes")
    held = deck.Codes(delay_trim=5, weights=[-31, 31, -31, 7, 31], summer_trim=-63, threshold=63,
                      slicer_trims={"sd0": 127, "se0": -127, "sd1": -1, "se1": 100})
    assert result["pins"] == held
    assert result["bus"] == held

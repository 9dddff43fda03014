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


def test_bus_writes_reach_the_pins_and_hold_their_range():
    written = deck.Codes(delay_trim=21, weights=[-40, 31, -31, 7, 100], summer_trim=-70, threshold=64,
                         slicer_trims={"sd0": 127, "se0": -128, "sd1": -1, "se1": 100})
    result = simulate("codes_job", dict(codes=written), "codes")
    held = deck.Codes(delay_trim=5, weights=[-31, 31, -31, 7, 31], summer_trim=-63, threshold=63,
                      slicer_trims={"sd0": 127, "se0": -127, "sd1": -1, "se1": 100})
    assert result["pins"] == held
    assert result["bus"] == held

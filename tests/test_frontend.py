"""Front-end decisions against a hand-worked case with no ISI, and its input checks."""

import numpy as np
import pytest

from pufir import deck
from pufir.frontend import FrontEnd

PATTERN = np.array([1, 0, 1, 1, 0, 0, 1, 0])
INSTANT = 200e-12


def front_end(**options):
    # tap 1 alone, 10 mV flat for 20 ps around the instant, so each bit's level is +-10 mV * gain
    time = np.arange(0, 1e-9, 1e-12)
    pulses = np.zeros((deck.TAPS, len(time)))
    pulses[1, np.abs(time - INSTANT) <= 10e-12] = 0.010
    gains = {code: code / 31 for code in range(-31, 32)}
    values = dict(ui=deck.UI, instant=INSTANT, time=time, pulses=pulses, gains=gains, threshold_step=2.5e-3,
                  slicer_trim_step=2e-3, summer_trim_step=1e-3, noise=0.0)
    values.update(options)
    return FrontEnd(**values)


def codes(**options):
    values = dict(weights=[0, 31, 0, 0, 0])
    values.update(options)
    return deck.Codes(**values)


def test_data_follow_the_bits_and_error_marks_the_level():
    data, error = front_end().decide(codes(threshold=2), PATTERN, 0, 16)
    assert list(data) == list(PATTERN) * 2
    # 10 mV against a threshold of 5 mV: ones only
    assert list(error) == list(PATTERN) * 2
    _, error = front_end().decide(codes(threshold=5), PATTERN, 0, 8)
    assert not error.any()


def test_weight_sign_and_half_weight():
    data, _ = front_end().decide(codes(weights=[0, -31, 0, 0, 0]), PATTERN, 0, 8)
    assert list(data) == list(1 - PATTERN)
    level = front_end().summer(codes(weights=[0, 15, 0, 0, 0]), PATTERN)
    assert level[0] == pytest.approx(0.010 * 15 / 31)


def test_positive_trim_favours_ones_on_its_own_half():
    # sd0 at +6 codes lowers the trip point of the even bits to -12 mV
    trims = {name: 0 for name in deck.SLICERS}
    trims["sd0"] = 6
    data, _ = front_end().decide(codes(slicer_trims=trims), PATTERN, 0, 8)
    assert list(data[0::2]) == [1, 1, 1, 1]
    assert list(data[1::2]) == list(PATTERN[1::2])


def test_offsets_and_summer_trim_move_the_level():
    end = front_end(tap_offsets=(0.0, 0.002, 0.0, 0.0, 0.0), summer_offset=0.001)
    level = end.summer(codes(summer_trim=-3), PATTERN)
    assert level[0] == pytest.approx(0.010 + 0.002 + 0.001 - 0.003)
    # a tap offset scales with its weight
    assert end.summer(codes(weights=[0, 0, 0, 0, 0], summer_trim=0), PATTERN)[0] == pytest.approx(0.001)


def test_trim_reaches_127_steps_and_no_further():
    # sd0 at +200 mV is trimmed to -54 mV by the full +127, so the +-10 mV bits all read one
    offsets = {name: 0.0 for name in deck.SLICERS}
    offsets["sd0"] = 0.200
    trims = {name: 0 for name in deck.SLICERS}
    trims["sd0"] = 127
    data, _ = front_end(slicer_offsets=offsets).decide(codes(slicer_trims=trims), PATTERN, 0, 8)
    assert list(data[0::2]) == [1, 1, 1, 1]
    trims["sd0"] = -127
    data, _ = front_end().decide(codes(slicer_trims=trims), PATTERN, 0, 8)
    assert list(data[0::2]) == [0, 0, 0, 0]
    for code in (128, -128):
        trims["sd0"] = code
        with pytest.raises(ValueError):
            front_end().decide(codes(slicer_trims=trims), PATTERN, 0, 8)


def test_slicer_offset_is_the_trip_point():
    offsets = {name: 0.0 for name in deck.SLICERS}
    offsets["sd1"] = 0.015
    data, _ = front_end(slicer_offsets=offsets).decide(codes(), PATTERN, 0, 8)
    assert list(data[1::2]) == [0, 0, 0, 0]
    assert list(data[0::2]) == list(PATTERN[0::2])


def test_data_thresholds_take_the_offsets_off_the_trips():
    # sd0 trips at +1 mV and sd1 at -8 - 2 mV, the summer sits 3 + 2 - 1 mV up
    offsets = {name: 0.0 for name in deck.SLICERS}
    offsets["sd0"], offsets["sd1"] = 0.001, -0.008
    trims = {name: 0 for name in deck.SLICERS}
    trims["sd1"] = 1
    end = front_end(tap_offsets=(0.0, 0.003, 0.0, 0.0, 0.0), summer_offset=0.002, slicer_offsets=offsets)
    trained = codes(summer_trim=-1, slicer_trims=trims)
    thresholds = end.data_thresholds(trained)
    assert thresholds == pytest.approx([-0.003, -0.014])

    # the odd zeros at -10 mV now read as ones, in the model's own decisions too
    data, _ = end.decide(trained, PATTERN, 0, 8)
    level = np.where(PATTERN == 1, 0.010, -0.010)
    assert list(data) == list((level > thresholds[np.arange(8) % 2]).astype(int))
    assert list(data[1::2]) == [1, 1, 1, 1]


def test_eye_of_a_flat_pulse():
    assert front_end().eye_height([0, 31, 0, 0, 0], PATTERN) == pytest.approx(0.020)
    assert front_end().sampled_tap() == 1


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        front_end(pulses=np.zeros((4, 1000)))
    with pytest.raises(ValueError):
        front_end(gains={0: 0.0})
    with pytest.raises(ValueError):
        front_end(slicer_trim_step=0.0)
    garbled = tmp_path / "frontend_xx.txt"
    garbled.write_text("{}\n")
    with pytest.raises(ValueError):
        FrontEnd.from_case(garbled)
    with pytest.raises(FileNotFoundError):
        FrontEnd.from_case(tmp_path / "missing.txt")


def test_stand_in_from_the_channel_opens_an_eye():
    end = FrontEnd.stand_in()
    reference = end.reference()
    assert reference["height"] > 0
    assert end.eye_height(end.best_codes()) > 0.9 * reference["height"]
    # without equalisation the 14 dB channel closes the eye
    assert end.eye_height([0, 21, 0, 0, 0]) < 0

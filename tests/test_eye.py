import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from pufir import eye, prbs

UI = prbs.UI
STEP = 0.25e-12
START = 200e-12


def _pulse(amplitude, edge=20e-12, post=0.0, pre=0.0, span=2e-9):
    time = np.arange(0, span, STEP)
    points = np.array(prbs.pulse_pwl(1.0, edge=edge, start=START))
    shape = lambda shift: np.interp(time - shift, points[:, 0], points[:, 1], left=0, right=0)
    return time, amplitude * (shape(0) + post * shape(UI) + pre * shape(-UI))


def test_clean_pulse_full_eye():
    time, pulse = _pulse(0.05)
    result = eye.inner_eye(time, pulse)
    assert result["height"] == pytest.approx(0.1, rel=1e-6)
    assert result["width"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("post, pre", [(0.3, 0.0), (0.0, 0.3), (0.3, 0.1), (0.1, 0.3)])
def test_isi_closes_height(post, pre):
    time, pulse = _pulse(0.05, post=post, pre=pre)
    result = eye.inner_eye(time, pulse)
    assert result["height"] == pytest.approx(0.1 * (1 - post - pre), rel=1e-6)


def test_postcursor_width():
    # the opening starts c*edge/2 after the crossing and runs to the next one
    edge, post = 20e-12, 0.3
    time, pulse = _pulse(0.05, edge=edge, post=post)
    result = eye.inner_eye(time, pulse, points=128)
    assert result["width"] == pytest.approx(1 - post * edge / 2 / UI, abs=0.01)


def test_height_at_given_instant():
    time, pulse = _pulse(0.05, edge=20e-12)
    assert eye.inner_eye(time, pulse, at=START + 5e-12)["height"] == pytest.approx(0.05, rel=1e-3)
    assert eye.inner_eye(time, pulse, at=START + UI / 2)["height"] == pytest.approx(0.1, rel=1e-6)


def test_bad_pulse_raises():
    time, pulse = _pulse(0.05)
    with pytest.raises(ValueError):
        eye.inner_eye(time, pulse[:-1])
    broken = pulse.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        eye.inner_eye(time, broken)
    with pytest.raises(ValueError):
        eye.inner_eye(time, pulse, bits=np.ones(127, dtype=int))
    with pytest.raises(ValueError):
        eye.inner_eye([], [])


def test_q_factor():
    assert eye.q_factor(1e-12) == pytest.approx(7.034, abs=0.002)


def test_noise_only_margin():
    time, pulse = _pulse(0.02)
    result = eye.statistical_eye(time, pulse, noise=1e-3, jitter=0.02, at=START + UI / 2)
    assert result["margin"] == pytest.approx(0.02 - 7.034e-3, abs=2e-5)
    assert result["opening"] == pytest.approx(2 * result["margin"])
    doubled = eye.statistical_eye(time, pulse, noise=2e-3, jitter=0.02, at=START + UI / 2)
    assert doubled["margin"] == pytest.approx(0.02 - 2 * 7.034e-3, abs=2e-5)


def test_jitter_on_edge():
    # on the edge the 32 ones that follow a zero sit at 2*A*tau/edge with slope 2*A/edge
    amplitude, edge, offset, jitter = 0.1, 20e-12, 5e-12, 0.005
    time, pulse = _pulse(amplitude, edge=edge)
    result = eye.statistical_eye(time, pulse, noise=1e-3, jitter=jitter, at=START + offset)
    level = 2 * amplitude * offset / edge
    sigma = np.hypot(1e-3, 2 * amplitude / edge * jitter * UI)
    expected = level + ndtri(1e-12 * 64 / 32) * sigma
    assert result["margin"] == pytest.approx(expected, abs=3e-4)
    assert result["margin"] < eye.statistical_eye(time, pulse, noise=1e-3, jitter=0, at=START + offset)["margin"]


def test_margin_scan_peaks_inside_the_pulse_and_is_symmetric():
    # a clean pulse holds its full level over the flat top, the edges at +-(UI - edge)/2 of the centre
    amplitude, edge = 0.02, 20e-12
    time, pulse = _pulse(amplitude, edge=edge)
    centre = START + UI / 2
    offsets, margins = eye.margin_scan(time, pulse, centre, noise=1e-3, jitter=0.0, span=0.5, points=8)
    assert offsets[0] == pytest.approx(-0.5) and offsets[-1] == pytest.approx(0.5) and len(offsets) == 17
    assert margins[8] == pytest.approx(amplitude - 7.034e-3, abs=2e-5)
    assert margins == pytest.approx(margins[::-1], abs=1e-5)
    # half a UI off the centre is the crossing, where the eye is shut
    assert margins[0] < 0 and margins[-1] < 0
    assert margins[8] == pytest.approx(eye.statistical_eye(time, pulse, noise=1e-3, jitter=0.0, at=centre)["margin"])


def test_margin_scan_moves_with_the_pulse():
    time, pulse = _pulse(0.02)
    late = np.concatenate([np.zeros(40), pulse[:-40]])          # 10 ps later
    _, early_margins = eye.margin_scan(time, pulse, START + UI / 2, noise=1e-3, points=16)
    _, late_margins = eye.margin_scan(time, late, START + UI / 2, noise=1e-3, points=16)
    # a later pulse keeps its margin longer on the right of the same instant
    assert late_margins[-4] > early_margins[-4]
    assert late_margins[3] < early_margins[3]


def test_margin_scan_rejects_bad_settings():
    time, pulse = _pulse(0.02)
    with pytest.raises(ValueError):
        eye.margin_scan(time, pulse, START + UI / 2, span=0)
    with pytest.raises(ValueError):
        eye.margin_scan(time, pulse[:-1], START + UI / 2)


def test_statistical_rejects_bad_settings():
    time, pulse = _pulse(0.02)
    with pytest.raises(ValueError):
        eye.statistical_eye(time, pulse, noise=0)
    with pytest.raises(ValueError):
        eye.statistical_eye(time, pulse, ber=0)


def _half_ui_taps(time, pulse):
    shift = int(round(UI / 2 / (time[1] - time[0])))
    return np.stack([np.concatenate([np.zeros(k * shift), pulse[:len(pulse) - k * shift]]) for k in range(5)],
                    axis=1)


def _main_and_late(post):
    time, main = _pulse(0.05, post=post)
    _, late = _pulse(0.05)
    shift = int(round(UI / STEP))
    late = np.concatenate([np.zeros(shift), late[:-shift]])
    return time, np.stack([main, late], axis=1)


@pytest.mark.parametrize("post, weight, height", [(0.3, -0.2, 2 * 2 / 3 * 0.05),
                                                  (-0.3, 0.2, 2 * 2 / 3 * 0.05),
                                                  (2.0, -1.0, 2 * (2 / 3 - (2 / 3 * 2 - 1)) * 0.05)])
def test_best_eye_cancels_postcursor(post, weight, height):
    time, responses = _main_and_late(post)
    result = eye.best_eye(time, responses, START + UI / 2, cursor_tap=0)
    assert result["weights"][0] == pytest.approx(2 / 3)
    assert result["weights"][1] == pytest.approx(weight, abs=1e-6)
    assert result["height"] == pytest.approx(height, rel=1e-6)
    assert result["level"] == pytest.approx(0, abs=1e-9)


def test_best_eye_opens_channel_eye():
    from pufir import channel
    time, pulse = channel.pulse_response(0.2, step=0.5e-12, span=6e-9)
    responses = _half_ui_taps(time, pulse)
    peak = time[np.argmax(responses[:, 1])]
    plain = eye.inner_eye(time, responses[:, 1] * 2 / 3, at=peak)
    best = eye.best_eye(time, responses, peak)
    assert best["height"] > plain["height"] + 0.01
    assert np.all(np.abs(best["weights"]) <= 1 + 1e-9)
    tallest = eye.tallest_instant(time, responses)
    assert tallest["height"] >= best["height"] - 1e-9
    assert abs(tallest["instant"] - peak) <= UI
    check = eye.inner_eye(time, responses @ tallest["weights"], at=tallest["instant"])
    assert check["height"] == pytest.approx(tallest["height"], rel=1e-3)


def test_best_eye_bad_input_raises():
    time, responses = _main_and_late(0.3)
    with pytest.raises(ValueError):
        eye.best_eye(time, responses[:-1], START)
    with pytest.raises(ValueError):
        eye.best_eye(time, responses, START, cursor_tap=4)
    broken = responses.copy()
    broken[50, 1] = np.inf
    with pytest.raises(ValueError):
        eye.tallest_instant(time, broken, cursor_tap=0)


# Error ratio and the bit-by-bit run

CENTRE = START + UI / 2


def test_bit_by_bit_clean_pulse_decides_every_bit():
    time, pulse = _pulse(0.02)
    sent, decided = eye.bit_by_bit(time, pulse, CENTRE, count=5000, noise=0, jitter=0)
    assert len(sent) == 5000 and np.array_equal(sent, decided)
    # the stream runs on through PRBS7
    assert np.array_equal(sent[127:254], sent[:127]) and sent.sum() > 2400
    result = eye.long_run(time, pulse, CENTRE, count=5000, noise=0, jitter=0)
    assert result["errors"] == 0 and result["bits"] == 5000


def test_bit_by_bit_inverted_cursor_misses_every_bit():
    time, pulse = _pulse(0.02)
    result = eye.long_run(time, -pulse, CENTRE, count=5000, noise=0, jitter=0)
    assert result["errors"] == 5000


def test_bit_by_bit_postcursor_comes_from_the_bit_before():
    # a postcursor above the cursor makes every decision the bit before it
    time, pulse = _pulse(0.02, post=1.2)
    sent, decided = eye.bit_by_bit(time, pulse, CENTRE, count=2000, noise=0, jitter=0)
    assert np.array_equal(decided[1:], sent[:-1]) and not np.array_equal(decided, sent)
    time, pulse = _pulse(0.02, pre=1.2)
    sent, decided = eye.bit_by_bit(time, pulse, CENTRE, count=2000, noise=0, jitter=0)
    assert np.array_equal(decided[:-1], sent[1:])


def test_noise_alone_known_ratio():
    # 10 mV against 5 mV rms errs on Phi(-2) of the bits, and a factor of two in the noise gives Phi(-1)
    time, pulse = _pulse(0.01)
    expected = ndtr(-2)
    assert eye.error_ratio(time, pulse, CENTRE, noise=5e-3, jitter=0) == pytest.approx(expected, rel=1e-6)
    result = eye.long_run(time, pulse, CENTRE, count=200_000, noise=5e-3, jitter=0)
    assert result["ratio"] == pytest.approx(expected, rel=0.05)


def test_threshold_moves_the_ones_errors():
    # a threshold 5 mV up costs the ones Phi(-1) and the zeros Phi(-3)
    time, pulse = _pulse(0.01)
    expected = (64 * ndtr(-1) + 63 * ndtr(-3)) / 127
    assert eye.error_ratio(time, pulse, CENTRE, noise=5e-3, jitter=0, threshold=5e-3) \
        == pytest.approx(expected, rel=1e-6)
    sent, decided = eye.bit_by_bit(time, pulse, CENTRE, count=200_000, noise=5e-3, jitter=0, threshold=5e-3)
    ones = sent == 1
    assert np.mean(decided[ones] == 0) == pytest.approx(ndtr(-1), rel=0.05)
    assert np.mean(decided[~ones] == 1) == pytest.approx(ndtr(-3), rel=0.15)


def test_threshold_pair_by_half():
    # the even bits against +5 mV and the odd ones against -5 mV, in both orders
    time, pulse = _pulse(0.01)
    single = [eye.error_ratio(time, pulse, CENTRE, noise=5e-3, jitter=0, threshold=trip) for trip in (5e-3, -5e-3)]
    for pair in [(5e-3, -5e-3), (-5e-3, 5e-3)]:
        assert eye.error_ratio(time, pulse, CENTRE, noise=5e-3, jitter=0, threshold=pair) \
            == pytest.approx(np.mean(single), rel=1e-9)
    sent, decided = eye.bit_by_bit(time, pulse, CENTRE, count=100_000, noise=5e-3, jitter=0,
                                   threshold=(5e-3, -5e-3))
    even = np.arange(len(sent)) % 2 == 0
    wrong = decided != sent
    # Phi(-1) where the threshold leans toward the bit's own level, Phi(-3) where it leans away
    assert np.mean(wrong[even & (sent == 1)]) == pytest.approx(ndtr(-1), rel=0.05)
    assert np.mean(wrong[~even & (sent == 0)]) == pytest.approx(ndtr(-1), rel=0.05)
    assert np.mean(wrong[~even & (sent == 1)]) < 0.003 and np.mean(wrong[even & (sent == 0)]) < 0.003


def test_jitter_alone_known_ratio():
    # 5 ps into the edge, a transition errs when the instant comes 5 ps early, Phi(-2) at 2.5 ps rms
    amplitude, edge, offset = 0.1, 20e-12, 5e-12
    jitter = 2.5e-12 / UI
    time, pulse = _pulse(amplitude, edge=edge)
    expected = 64 / 127 * ndtr(-2)
    assert eye.error_ratio(time, pulse, START + offset, noise=1e-6, jitter=jitter) == pytest.approx(expected, rel=1e-3)
    result = eye.long_run(time, pulse, START + offset, count=200_000, noise=0, jitter=jitter)
    assert result["ratio"] == pytest.approx(expected, rel=0.07)
    doubled = eye.long_run(time, pulse, START + offset, count=200_000, noise=0, jitter=2 * jitter)
    assert doubled["ratio"] > 2 * result["ratio"]


def _counted_and_estimated(time, pulse, at, noise, count=200_000):
    counted = eye.long_run(time, pulse, at, count=count, noise=noise)
    estimated = eye.error_ratio(time, pulse, at, noise=noise)
    return counted, estimated


@pytest.mark.parametrize("offset, noise", [(0.0, 12e-3), (-0.3, 8e-3), (0.3, 8e-3)])
def test_counted_ratio_agrees_with_the_estimate(offset, noise):
    # ISI either side and slow edges, so that the jitter counts off the centre, with the noise raised
    # until errors come in 2e5 bits
    time, pulse = _pulse(0.05, edge=40e-12, post=0.3, pre=0.1)
    counted, estimated = _counted_and_estimated(time, pulse, CENTRE + offset * UI, noise)
    assert counted["errors"] > 50
    assert estimated / 3 < counted["ratio"] < estimated * 3


def test_counted_ratio_agrees_on_a_trained_response():
    from pufir.frontend import FrontEnd
    front = FrontEnd.from_case("tt")
    response = front.pulse(front.best_codes())
    # noise at 0.18 of the case's own eye, so errors come in 2e5 bits whatever the case's eye
    height = eye.inner_eye(front.time, response, at=front.instant)["height"]
    counted, estimated = _counted_and_estimated(front.time, response, front.instant, 0.18 * height)
    assert counted["errors"] > 50
    assert estimated / 3 < counted["ratio"] < estimated * 3


def test_fixed_seed_repeats():
    time, pulse = _pulse(0.05, post=0.3)
    first = eye.long_run(time, pulse, CENTRE, count=50_000, noise=12e-3)
    again = eye.long_run(time, pulse, CENTRE, count=50_000, noise=12e-3)
    other = eye.long_run(time, pulse, CENTRE, count=50_000, noise=12e-3, seed=2)
    assert first["errors"] > 10 and first == again
    assert other["errors"] != first["errors"]


def test_rate_bound():
    assert eye.rate_bound(0, 1_000_000) == pytest.approx(2.996e-6, rel=1e-3)
    # 95 % upper limit of a Poisson mean after 10 counts is 16.96
    assert eye.rate_bound(10, 1000) == pytest.approx(16.96e-3, rel=1e-3)
    assert eye.rate_bound(10, 1000) > eye.rate_bound(3, 1000) > eye.rate_bound(0, 1000)
    for errors, bits in [(-1, 100), (101, 100), (0, 0), (1.5, 100)]:
        with pytest.raises(ValueError):
            eye.rate_bound(errors, bits)


def test_bit_by_bit_bad_input_raises():
    time, pulse = _pulse(0.02)
    broken = pulse.copy()
    broken[400] = np.nan
    for bad_time, bad_pulse in [(time, broken), (time, pulse[:-1]), ([], [])]:
        with pytest.raises(ValueError):
            eye.long_run(bad_time, bad_pulse, CENTRE, count=100)
        with pytest.raises(ValueError):
            eye.error_ratio(bad_time, bad_pulse, CENTRE)
    for options in [dict(count=0), dict(noise=-1e-3), dict(jitter=-0.01), dict(threshold=(0, 0, 0)),
                    dict(threshold=np.nan)]:
        with pytest.raises(ValueError):
            eye.long_run(time, pulse, CENTRE, **{"count": 100, **options})
    with pytest.raises(ValueError):
        eye.long_run(time, pulse, np.nan, count=100)
    with pytest.raises(ValueError):
        eye.error_ratio(time, pulse, CENTRE, noise=0)


def test_bathtub_clean_pulse():
    # Phi(-A/sigma) over the flat top, +-21 ps, and a quarter of the bits wrong at the crossing
    amplitude, noise = 0.01, 2.5e-3
    time, pulse = _pulse(amplitude)
    offsets, ratios = eye.bathtub(time, pulse, CENTRE, noise=noise, jitter=0.02, points=8)
    assert len(offsets) == 17 and offsets[0] == pytest.approx(-0.5)
    assert ratios[4:13] == pytest.approx(np.full(9, ndtr(-amplitude / noise)), rel=1e-3)
    assert ratios == pytest.approx(ratios[::-1], rel=1e-6)
    assert ratios[0] == pytest.approx(0.5 * 64 / 127, rel=0.02)
    assert np.all(np.diff(ratios[:9]) <= 1e-12) and ratios[2] > 10 * ratios[8]
    later = np.concatenate([np.zeros(40), pulse[:-40]])            # 10 ps later
    _, late_ratios = eye.bathtub(time, later, CENTRE, noise=noise, points=8)
    assert late_ratios[2] > ratios[2] and late_ratios[14] < ratios[14]
    with pytest.raises(ValueError):
        eye.bathtub(time, pulse, CENTRE, span=0)

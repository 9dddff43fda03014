import numpy as np
import pytest
from scipy.special import ndtri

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


def test_statistical_rejects_bad_settings():
    time, pulse = _pulse(0.02)
    with pytest.raises(ValueError):
        eye.statistical_eye(time, pulse, noise=0)
    with pytest.raises(ValueError):
        eye.statistical_eye(time, pulse, ber=0)


def _exact_samples(cursor_tap, weights, level, rows=12, cursor=3, seed=1):
    generator = np.random.default_rng(seed)
    samples = generator.normal(size=(rows, len(weights)))
    target = np.zeros(rows)
    target[cursor] = level
    others = [tap for tap in range(len(weights)) if tap != cursor_tap]
    rest = samples[:, others] @ np.asarray(weights)[others]
    samples[:, cursor_tap] = (target - rest) / weights[cursor_tap]
    return samples, cursor


@pytest.mark.parametrize("cursor_tap", [1, 2])
def test_weights_exact_solution(cursor_tap):
    weights = np.array([0.4, -0.7, 0.2, -0.1, 0.9])
    weights[cursor_tap] = 2 / 3
    samples, cursor = _exact_samples(cursor_tap, weights, 0.3)
    found, level = eye.tap_weights(samples, cursor, cursor_tap=cursor_tap)
    assert np.allclose(found, weights, atol=1e-6)
    assert level == pytest.approx(0.3, rel=1e-6)
    fixed, _ = eye.tap_weights(samples, cursor, cursor_tap=cursor_tap, level=0.3)
    assert np.allclose(fixed, weights, atol=1e-6)


def test_weights_stay_within_full_scale():
    weights = np.array([0.4, 2 / 3, -1.6, 0.2, 0.1])
    samples, cursor = _exact_samples(1, weights, 0.3)
    found, _ = eye.tap_weights(samples, cursor)
    assert found[1] == pytest.approx(2 / 3)
    assert np.all(np.abs(found) <= 1 + 1e-9)
    assert found[2] == pytest.approx(-1.0)


def test_weights_bad_input_raises():
    with pytest.raises(ValueError):
        eye.tap_weights(np.ones(5), 0)
    with pytest.raises(ValueError):
        eye.tap_weights(np.full((6, 5), np.nan), 2)
    with pytest.raises(ValueError):
        eye.tap_weights(np.ones((6, 5)), 9)


def _half_ui_taps(time, pulse):
    shift = int(round(UI / 2 / (time[1] - time[0])))
    return np.stack([np.concatenate([np.zeros(k * shift), pulse[:len(pulse) - k * shift]]) for k in range(5)],
                    axis=1)


def test_best_instant_cancels_isi():
    time, pulse = _pulse(0.05, post=0.5, pre=0.15)
    responses = _half_ui_taps(time, pulse)
    plain = eye.inner_eye(time, responses[:, 1] * 2 / 3)
    result = eye.best_instant(time, responses)
    assert result["weights"][1] == pytest.approx(2 / 3)
    assert plain["height"] == pytest.approx(2 * 2 / 3 * 0.05 * (1 - 0.5 - 0.15), rel=1e-3)
    assert result["height"] > 0.6 * 2 * result["level"]


def test_best_instant_widens_channel_eye():
    from pufir import channel
    time, pulse = channel.pulse_response(0.2, step=0.5e-12, span=6e-9)
    responses = _half_ui_taps(time, pulse)
    plain = eye.inner_eye(time, responses[:, 1])
    result = eye.best_instant(time, responses)
    assert plain["width"] < 0.5
    assert result["width"] > plain["width"] + 0.3
    assert result["height"] > 0
    assert np.all(np.abs(result["weights"]) <= 1 + 1e-9)
    assert abs(result["instant"] - time[np.argmax(responses[:, 1])]) < UI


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


def test_best_eye_beats_least_squares_on_channel():
    from pufir import channel
    time, pulse = channel.pulse_response(0.2, step=0.5e-12, span=6e-9)
    responses = _half_ui_taps(time, pulse)
    least = eye.best_instant(time, responses)
    best = eye.best_eye(time, responses, least["instant"])
    assert best["height"] >= least["height"] - 1e-9
    assert np.all(np.abs(best["weights"]) <= 1 + 1e-9)
    tallest = eye.tallest_instant(time, responses)
    assert tallest["height"] >= best["height"] - 1e-9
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

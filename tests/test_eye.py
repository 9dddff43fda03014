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

"""Eyes from pulse responses: inner eye, statistical estimate, tap weights and sampling instant."""

import numpy as np
from scipy.optimize import brentq, linprog
from scipy.special import gammaincinv, log_ndtr, logsumexp

from pufir.prbs import PERIOD, UI, prbs7

NOISE = 1e-3            # V rms, referred to the node of the pulse response
JITTER = 0.02           # UI rms, random
BER = 1e-12
CURSOR_TAP = 1
CURSOR_WEIGHT = 2 / 3   # of full scale
LONG_BITS = 1_000_000
LONG_SEED = 1
CONFIDENCE = 0.95


def _check_pulse(time, pulse):
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or time.shape != pulse.shape or len(time) < 4:
        raise ValueError("time and pulse must be 1-D arrays of one length (at least 4)")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse))):
        raise ValueError("time or pulse holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, pulse


def _symbols(bits):
    bits = prbs7(PERIOD) if bits is None else np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D array of 0 and 1")
    if bits.min() == bits.max():
        raise ValueError("bit pattern has no ones or no zeros")
    return bits.astype(int), np.where(bits == 1, 1.0, -1.0)


def _cursor_samples(time, pulse, instants, ui):
    """p(s + j*ui) for every instant s and every whole j that stays inside the record (zero outside)."""
    before = int(np.ceil((instants.max() - time[0]) / ui)) + 1
    after = int(np.ceil((time[-1] - instants.min()) / ui)) + 1
    offsets = np.arange(-before, after + 1)
    where = instants[:, None] + offsets[None, :] * ui
    samples = np.interp(where, time, pulse, left=0.0, right=0.0)
    return offsets, samples


def pattern_levels(time, pulse, instants, bits=None, ui=UI):
    """Levels y_n(s) = sum_j b_(n-j) p(s + j*ui) of the cyclic pattern at each instant s.

    Returns (bits, levels) with levels shaped (instants, bits). Bit n is the one decided at s."""
    time, pulse = _check_pulse(time, pulse)
    bits, symbols = _symbols(bits)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    offsets, samples = _cursor_samples(time, pulse, instants, ui)
    count = len(bits)
    history = symbols[(np.arange(count)[:, None] - offsets[None, :]) % count]
    return bits, samples @ history.T


def _opening(bits, levels):
    return levels[:, bits == 1].min(axis=1) - levels[:, bits == 0].max(axis=1)


def _width(instants, height, best):
    """Width (s) of the open region around index `best`, with the zero crossings interpolated."""
    if height[best] <= 0:
        return 0.0
    left = best
    while left > 0 and height[left - 1] > 0:
        left -= 1
    right = best
    while right < len(height) - 1 and height[right + 1] > 0:
        right += 1
    start = instants[left]
    if left > 0:
        start -= (instants[left] - instants[left - 1]) * height[left] / (height[left] - height[left - 1])
    stop = instants[right]
    if right < len(height) - 1:
        stop += (instants[right + 1] - instants[right]) * height[right] / (height[right] - height[right + 1])
    return stop - start


def scan_instants(time, pulse, ui=UI, center=None, points=64):
    """Instants over two UI around `center` (default the pulse peak), `points` to a UI."""
    time, pulse = _check_pulse(time, pulse)
    center = time[np.argmax(pulse)] if center is None else center
    return center + np.arange(-points, points + 1) * ui / points


def inner_eye(time, pulse, bits=None, ui=UI, at=None, center=None, points=64):
    """Noise-free inner eye of the cyclic pattern (PRBS7 by default).

    Height is the lowest one less the highest zero, at `at` or else at the best instant. Width is
    the open span around that instant, in UI. Returns dict(height, width, instant)."""
    instants = scan_instants(time, pulse, ui, center if at is None else at, points)
    bits, levels = pattern_levels(time, pulse, instants, bits, ui)
    height = _opening(bits, levels)
    best = points if at is not None else int(np.argmax(height))
    return dict(height=float(height[best]), width=_width(instants, height, best) / ui,
                instant=float(instants[best]))


# Statistical eye

def q_factor(ber=BER):
    return brentq(lambda q: log_ndtr(-q) - np.log(ber), 0.0, 40.0)


def _spread_levels(time, pulse, instants, bits, ui, noise, jitter, delta):
    """Pattern levels and their spread: sigma^2 = noise^2 + (jitter * ui * dy/ds)^2, the slope over delta.

    Returns (bits, levels, sigma), the last two shaped (instants, bits)."""
    bits, levels = pattern_levels(time, pulse, instants, bits, ui)
    _, early = pattern_levels(time, pulse, instants - delta / 2, bits, ui)
    _, late = pattern_levels(time, pulse, instants + delta / 2, bits, ui)
    slope = (late - early) / delta
    return bits, levels, np.sqrt(noise ** 2 + (jitter * ui * slope) ** 2)


def _contours(levels, sigma, ones, ber):
    """Lowest level the ones reach and highest level the zeros reach at probability `ber`."""
    target = np.log(ber)

    def ones_below(threshold):
        values = log_ndtr((threshold - levels[ones]) / sigma[ones])
        return np.logaddexp.reduce(values) - np.log(ones.sum()) - target

    def zeros_above(threshold):
        values = log_ndtr((levels[~ones] - threshold) / sigma[~ones])
        return np.logaddexp.reduce(values) - np.log((~ones).sum()) - target

    span = 50 * sigma.max() + np.abs(levels).max()
    return brentq(ones_below, -span, span, xtol=1e-7), brentq(zeros_above, -span, span, xtol=1e-7)


def statistical_eye(time, pulse, bits=None, ui=UI, noise=NOISE, jitter=JITTER, ber=BER, at=None,
                    center=None, points=64):
    """Estimated eye at a bit error ratio of `ber`, for Gaussian noise `noise` (V rms at the pulse
    response's node) and random jitter `jitter` (UI rms), each pattern level taken as Gaussian.

    Jitter enters through the local slope of each pattern level. `opening` is the vertical span
    between the two contours, and `margin` is half of it, the slicer offset that the estimate
    tolerates at its best threshold. Returns dict(margin, opening, threshold, instant)."""
    if noise <= 0 or jitter < 0 or not 0 < ber < 0.5:
        raise ValueError("noise must be positive, jitter not negative and ber within (0, 0.5)")
    instants = scan_instants(time, pulse, ui, center if at is None else at, points)
    bits, levels, sigma = _spread_levels(time, pulse, instants, bits, ui, noise, jitter, ui / points)
    ones = bits == 1
    rough = _opening(bits, levels)
    if at is not None:
        chosen = [points]
    else:
        chosen = np.nonzero(rough > 0)[0] if np.any(rough > 0) else [int(np.argmax(rough))]
    best = None
    for index in chosen:
        low_one, high_zero = _contours(levels[index], sigma[index], ones, ber)
        opening = low_one - high_zero
        if best is None or opening > best["opening"]:
            best = dict(opening=opening, margin=opening / 2, threshold=(low_one + high_zero) / 2,
                        instant=float(instants[index]))
    return best


def margin_scan(time, pulse, at, bits=None, ui=UI, span=0.5, points=32, **options):
    """Estimated margin (V) against the sampling instant, over `span` UI either side of `at`.

    Returns (offsets in UI, margins). A margin below zero means the eye is shut at that instant."""
    if not span > 0 or points < 1:
        raise ValueError("span must be positive and points at least one")
    offsets = np.arange(-points, points + 1) * span / points
    margins = [statistical_eye(time, pulse, bits=bits, ui=ui, at=at + offset * ui, **options)["margin"]
               for offset in offsets]
    return offsets, np.array(margins)


def statistical_margin(time, pulse, **options):
    """Estimated margin (V) at BER 1e-12 with 1 mV rms noise and 0.02 UI rms jitter by default."""
    return statistical_eye(time, pulse, **options)["margin"]


# Error ratio

def _thresholds(threshold):
    thresholds = np.atleast_1d(np.asarray(threshold, dtype=float))
    if thresholds.ndim != 1 or len(thresholds) not in (1, 2) or not np.all(np.isfinite(thresholds)):
        raise ValueError("threshold must be one finite value, or two for the even and odd bits")
    return thresholds


def _error_ratios(time, pulse, instants, bits, ui, noise, jitter, threshold):
    if noise <= 0 or jitter < 0:
        raise ValueError("noise must be positive and jitter not negative")
    thresholds = _thresholds(threshold)
    time, pulse = _check_pulse(time, pulse)
    # the slope over the statistical eye's own scan step
    bits, levels, sigma = _spread_levels(time, pulse, instants, bits, ui, noise, jitter, ui / 64)
    signs = np.where(bits == 1, 1.0, -1.0)
    ratios = []
    for trip in thresholds:
        chances = log_ndtr(-signs * (levels - trip) / sigma)
        ratios.append(np.exp(logsumexp(chances, axis=1) - np.log(len(bits))))
    return np.mean(ratios, axis=0)


def error_ratio(time, pulse, at, bits=None, ui=UI, noise=NOISE, jitter=JITTER, threshold=0.0):
    """Estimated bit error ratio at instant `at`, each pattern level Gaussian as in statistical_eye.

    A one errs with probability Phi((threshold - y) / sigma) and a zero with Phi((y - threshold) / sigma),
    and the ratio is the mean over the cyclic pattern. `threshold` is in volts, or a pair for the
    even and odd bits, which an odd pattern such as PRBS7 meets equally, so the pair's ratios are
    averaged."""
    instants = np.array([at], dtype=float)
    return float(_error_ratios(time, pulse, instants, bits, ui, noise, jitter, threshold)[0])


def bathtub(time, pulse, at, bits=None, ui=UI, span=0.5, points=32, noise=NOISE, jitter=JITTER, threshold=0.0):
    """Estimated error ratio against the sampling instant, over `span` UI either side of `at`.

    Returns (offsets in UI, ratios)."""
    if not span > 0 or points < 1:
        raise ValueError("span must be positive and points at least one")
    offsets = np.arange(-points, points + 1) * span / points
    return offsets, _error_ratios(time, pulse, at + offsets * ui, bits, ui, noise, jitter, threshold)


# Bit by bit

def bit_by_bit(time, pulse, at, count=LONG_BITS, ui=UI, noise=NOISE, jitter=JITTER, threshold=0.0,
               seed=LONG_SEED):
    """PRBS7 decided one bit at a time on the pulse response, with seeded Gaussian noise and jitter.

    Bit n is sampled at s_n = at + t_n, with t_n of `jitter` UI rms, and is decided a one where
    y_n = sum_j a_(n-j) p(s_n + j*ui) + v_n lies above the threshold, with a = +-1 and v_n of
    `noise` V rms. `threshold` is in volts, or a pair for the even and odd bits. Every decided bit
    has a full record of bits before and after it. Returns (sent, decided) as arrays of 0 and 1."""
    time, pulse = _check_pulse(time, pulse)
    if int(count) != count or count < 1:
        raise ValueError("count must be a whole number of bits, at least one")
    if noise < 0 or jitter < 0 or not np.isfinite(at):
        raise ValueError("noise and jitter must not be negative, and the instant must be finite")
    thresholds = _thresholds(threshold)
    count = int(count)

    # cursors j that reach the record, later bits at negative j
    later = int(np.ceil((at - time[0]) / ui)) + 1
    earlier = int(np.ceil((time[-1] - at) / ui)) + 1
    stream = prbs7(count + later + earlier)
    symbols = np.where(stream == 1, 1.0, -1.0)

    random = np.random.default_rng(seed)
    sampled = at + jitter * ui * random.standard_normal(count)
    level = noise * random.standard_normal(count)
    for cursor in range(-later, earlier + 1):
        start = earlier - cursor
        level += symbols[start:start + count] * np.interp(sampled + cursor * ui, time, pulse, left=0.0, right=0.0)

    trips = thresholds[np.arange(count) % len(thresholds)]
    return stream[earlier:earlier + count], (level > trips).astype(np.int8)


def rate_bound(errors, bits, confidence=CONFIDENCE):
    """Upper bound on the error ratio at `confidence` after `errors` in `bits` (Poisson), 3.0/bits for none."""
    if int(errors) != errors or not 0 <= errors <= bits or bits < 1 or not 0 < confidence < 1:
        raise ValueError("errors must be whole, from 0 to bits, and confidence within (0, 1)")
    return float(gammaincinv(errors + 1, confidence) / bits)


def long_run(time, pulse, at, count=LONG_BITS, **options):
    """Errors counted by bit_by_bit. Returns dict(errors, bits, ratio, bound)."""
    sent, decided = bit_by_bit(time, pulse, at, count, **options)
    errors = int(np.count_nonzero(sent != decided))
    return dict(errors=errors, bits=len(sent), ratio=errors / len(sent), bound=rate_bound(errors, len(sent)))


# Reference eye

def _check_responses(time, responses):
    time = np.asarray(time, dtype=float)
    responses = np.asarray(responses, dtype=float)
    if responses.ndim != 2 or responses.shape[0] != len(time):
        raise ValueError("responses must be (time, taps)")
    if not np.all(np.isfinite(responses)):
        raise ValueError("responses hold NaN or inf")
    return time, responses


def best_eye(time, responses, instant, bits=None, ui=UI, cursor_tap=CURSOR_TAP, cursor_weight=CURSOR_WEIGHT,
             full_scale=1.0):
    """Tallest inner eye that the weights allow at one instant, by linear program.

    `responses` is (time, taps), each column a tap's pulse response at full scale. The cursor tap is
    held at cursor_weight * full_scale and every other weight stays within +-full_scale. We maximise
    a - b with every one at or above a and every zero at or below b, so the decision level
    (a + b) / 2 is free. Returns dict(height, weights, level)."""
    time, responses = _check_responses(time, responses)
    taps = responses.shape[1]
    if not 0 <= cursor_tap < taps or abs(cursor_weight) > 1:
        raise ValueError("cursor tap out of range or cursor weight beyond full scale")
    levels = []
    for tap in range(taps):
        pattern, level = pattern_levels(time, responses[:, tap], [instant], bits, ui)
        levels.append(level[0])
    levels = np.array(levels)
    ones = pattern == 1
    others = [tap for tap in range(taps) if tap != cursor_tap]
    fixed = cursor_weight * full_scale * levels[cursor_tap]
    # variables: the other weights, then a and b
    count = len(others)
    upper_ones = np.hstack([-levels[others][:, ones].T, np.ones((ones.sum(), 1)), np.zeros((ones.sum(), 1))])
    upper_zeros = np.hstack([levels[others][:, ~ones].T, np.zeros(((~ones).sum(), 1)), -np.ones(((~ones).sum(), 1))])
    result = linprog(c=np.r_[np.zeros(count), -1.0, 1.0],
                     A_ub=np.vstack([upper_ones, upper_zeros]),
                     b_ub=np.r_[fixed[ones], -fixed[~ones]],
                     bounds=[(-full_scale, full_scale)] * count + [(None, None)] * 2,
                     method="highs")
    if result.status != 0:
        raise RuntimeError(f"reference eye: {result.message}")
    weights = np.empty(taps)
    weights[cursor_tap] = cursor_weight * full_scale
    weights[others] = result.x[:count]
    high, low = result.x[count], result.x[count + 1]
    return dict(height=float(high - low), weights=weights, level=float((high + low) / 2))


def tallest_instant(time, responses, bits=None, ui=UI, cursor_tap=CURSOR_TAP, cursor_weight=CURSOR_WEIGHT,
                    full_scale=1.0, points=32):
    """Instant t_m within a UI of the cursor tap's peak where the reference eye is tallest.

    Returns best_eye's dict with the instant added."""
    time, responses = _check_responses(time, responses)
    peak = time[np.argmax(responses[:, cursor_tap])]
    best = None
    for instant in peak + np.arange(-points, points + 1) * ui / points:
        eye = best_eye(time, responses, instant, bits, ui, cursor_tap, cursor_weight, full_scale)
        if best is None or eye["height"] > best["height"]:
            best = dict(eye, instant=float(instant))
    return best

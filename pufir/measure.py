"""Measurements on simulated waveforms: eyes, bit compare, energy, channel loss and delay."""

from pathlib import Path

import numpy as np

from pufir.prbs import UI


def _array(values, name, length=None, minimum=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < minimum:
        raise ValueError(f"{name} must be a 1-D array of at least {minimum} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or inf")
    if length is not None and len(values) != length:
        raise ValueError(f"{name} has {len(values)} values, expected {length}")
    return values


def _bits(values, name, minimum=1):
    values = np.asarray(values)
    if values.ndim != 1 or len(values) < minimum:
        raise ValueError(f"{name} must be a 1-D array of at least {minimum} bits")
    if values.dtype.kind == "f" and not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return values.astype(int)


def _time(time):
    time = _array(time, "time")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time


# Eye from a waveform

def _fold(time, voltage, origin, ui, points):
    count = int(np.floor((time[-1] - origin) / ui))
    if count < 2:
        raise ValueError("waveform shorter than two UI after the start")
    grid = origin + (np.arange(count)[:, None] + np.arange(points)[None, :] / points) * ui
    return np.interp(grid, time, voltage)


def _split(folded, bits, latency):
    """Inner opening at each phase, UI m of the fold carrying sent bit m - latency."""
    index = np.arange(folded.shape[0]) - latency
    valid = (index >= 0) & (index < len(bits))
    if valid.sum() < 4:
        return None
    labels = bits[index[valid]]
    rows = folded[valid]
    if labels.min() == labels.max():
        return None
    return rows[labels == 1].min(axis=0) - rows[labels == 0].max(axis=0)


def _open_span(extended, index, points):
    """Length (UI) of the positive run of `extended` through `index`, edges interpolated."""
    if extended[index] <= 0:
        return 0.0
    left = index
    while left > 0 and extended[left - 1] > 0:
        left -= 1
    right = index
    while right < len(extended) - 1 and extended[right + 1] > 0:
        right += 1
    span = right - left
    if left > 0:
        span += extended[left] / (extended[left] - extended[left - 1])
    if right < len(extended) - 1:
        span += extended[right] / (extended[right] - extended[right + 1])
    return span / points


def waveform_eye(time, voltage, bits, start, ui=UI, max_latency=64, at=None, points=64):
    """Inner eye of a differential waveform carrying the sent `bits`.

    The waveform from `start` on is folded at the UI, and UI m of the fold is given sent bit
    m - latency, at the latency (0 to max_latency) that opens the eye most. Height is the lowest
    one less the highest zero at the instant `at` (seconds, taken modulo the UI), or else at the
    best instant. Width (UI) is the open run through that instant, which may cross the fold.
    Returns dict(height, width, instant, latency) with instant modulo the UI."""
    time = _time(time)
    voltage = _array(voltage, "voltage", len(time))
    bits = _bits(bits, "bits", 8)
    if bits.min() == bits.max():
        raise ValueError("sent bits have no ones or no zeros")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the waveform")
    # an instant that is given is placed on phase 0 of the fold, so it is not rounded to the grid
    shift = 0.0 if at is None else (at - start) % ui
    folded = _fold(time, voltage, start + shift, ui, points)
    closed = np.full(points, -np.inf)
    openings = [_split(folded, bits, latency) for latency in range(-1, max_latency + 2)]
    openings = [closed if opening is None else opening for opening in openings]

    # opening of latency L at phase + ui is that of latency L + 1 at phase
    if at is None:
        scores = [opening.max() for opening in openings[1:-1]]
        phase = None
    else:
        phase = 0
        scores = [opening[phase] for opening in openings[1:-1]]
    if not np.isfinite(max(scores)):
        raise ValueError("no latency leaves enough bits to compare")
    latency = int(np.argmax(scores))
    opening = openings[latency + 1]
    phase = int(np.argmax(opening)) if phase is None else phase
    extended = np.concatenate([openings[latency], opening, openings[latency + 2]])
    return dict(height=float(opening[phase]), width=_open_span(extended, points + phase, points),
                instant=float((start + shift + phase * ui / points) % ui), latency=latency)


# Bit compare

def compare_bits(sent, received, max_latency, min_bits=32, skip=0, settle=0):
    """Compares received bits with those sent, at the one latency (0 to max_latency) that fits.

    received[i] is taken as sent[i - latency]. The first `skip` received bits and the first `settle`
    sent bits are left out. The stream is never inverted. A stuck output and fewer than `min_bits`
    compared bits raise. Returns (errors, bits_compared, latency)."""
    sent = _bits(sent, "sent bits")
    received = _bits(received, "received bits")
    if max_latency < 0 or skip < 0 or settle < 0:
        raise ValueError("max_latency, skip and settle must not be negative")
    if received[skip:].size and received[skip:].min() == received[skip:].max():
        raise ValueError(f"received bits are stuck at {received[skip]}")
    best = None
    for latency in range(max_latency + 1):
        first = max(skip, latency + settle)
        last = min(len(received), len(sent) + latency)
        compared = last - first
        if compared < min_bits:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first - latency:last - latency]))
        if best is None or errors / compared < best[0] / best[1]:
            best = (errors, compared, latency)
    if best is None:
        raise ValueError(f"fewer than {min_bits} bits to compare at every latency")
    return best


# Energy

def energy_pj_per_bit(time, current, vdd, bit_rate, t_start, t_stop):
    """Energy per bit (pJ) drawn from a supply between t_start and t_stop.

    `current` is the supply source's branch current as ngspice reports it (i(Vdd)), which is
    negative while the source delivers power, so the power drawn is -vdd * current. A window
    whose net power flows into the source raises, because it means a sign or probe mistake."""
    time = _time(time)
    current = _array(current, "current", len(time))
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if not np.all(np.isfinite(vdd)) or np.any(vdd <= 0):
        raise ValueError("vdd must be positive")
    if bit_rate <= 0:
        raise ValueError("bit rate must be positive")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError("window lies outside the waveform")
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate([[t_start], time[inside], [t_stop]])
    power = -np.interp(grid, time, vdd) * np.interp(grid, time, current)
    energy = float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2)
    if energy <= 0:
        raise ValueError("supply absorbs power over the window; check the sign of the current")
    return energy / (bit_rate * (t_stop - t_start)) * 1e12


# Channel

def loss_db(frequency, frequencies, s21):
    """Insertion loss (dB, positive) at `frequency`, interpolated in dB from an S21 sweep."""
    frequencies = _time(frequencies)
    s21 = np.asarray(s21)
    if s21.shape != frequencies.shape or not np.all(np.isfinite(s21)):
        raise ValueError("s21 must be finite and match the frequencies")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError("frequency lies outside the sweep")
    magnitude = np.abs(s21)
    if np.any(magnitude <= 0):
        raise ValueError("s21 has zeros")
    return float(-np.interp(frequency, frequencies, 20 * np.log10(magnitude)))


def step_loss_db(time, source, output, frequency, gain=1.0, step=0.25e-12):
    """Loss (dB, positive) at `frequency` from the response to a step, as the ratio of the output's
    and the source's derivative spectra. `gain` is output/source at 0 dB (0.5 for an open-circuit
    source driving a matched 50 ohm line and load)."""
    time = _time(time)
    source = _array(source, "source", len(time))
    output = _array(output, "output", len(time))
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 64:
        raise ValueError("waveform too short for the step")
    if frequency <= 1 / (time[-1] - time[0]) or frequency >= 0.5 / step:
        raise ValueError("frequency outside what the record resolves")
    rate_in = np.diff(np.interp(grid, time, source))
    rate_out = np.diff(np.interp(grid, time, output))
    if abs(rate_in.sum()) < 1e-12:
        raise ValueError("source holds no step")
    count = 1 << int(np.ceil(np.log2(len(rate_in)) + 1))
    window = np.fft.rfftfreq(count, step)
    ratio = np.fft.rfft(rate_out, count) / np.fft.rfft(rate_in, count) / gain
    return float(-20 * np.log10(np.abs(np.interp(frequency, window, ratio.real) +
                                       1j * np.interp(frequency, window, ratio.imag))))


def crossing(time, voltage, fraction=0.5, initial=None, final=None):
    """First time `voltage` passes `fraction` of the way from its initial to its final value."""
    time = _time(time)
    voltage = _array(voltage, "voltage", len(time))
    initial = voltage[0] if initial is None else initial
    final = voltage[-1] if final is None else final
    if final == initial:
        raise ValueError("waveform holds no step")
    level = initial + fraction * (final - initial)
    passed = np.nonzero((voltage - level) * np.sign(final - initial) >= 0)[0]
    if len(passed) == 0 or passed[0] == 0:
        raise ValueError("waveform never crosses the level")
    index = passed[0]
    t0, t1, v0, v1 = time[index - 1], time[index], voltage[index - 1], voltage[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def step_delay(time, source, output):
    """Delay from the source's 50 % point to the output's, each taken against its own final value."""
    return crossing(time, output) - crossing(time, source)


def read_columns(path, columns):
    """An ngspice wrdata file as {name: array}. A missing or empty file raises."""
    from pufir.spice import read_wrdata
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise FileNotFoundError(f"{path}: missing or empty")
    return read_wrdata(path, columns)

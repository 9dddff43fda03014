from pathlib import Path

import numpy as np
import pytest

from pufir import measure, prbs
from pufir.spice import SpiceError

UI = prbs.UI
CASES = Path(__file__).parent / "cases"


def _waveform(bits, amplitude=0.05, post=0.0, delay=0.0, edge=20e-12, step=0.5e-12):
    points = np.array(prbs.nrz_pwl(bits, amplitude, edge=edge, start=UI))
    time = np.arange(0, (len(bits) + 4) * UI, step)
    shape = lambda shift: np.interp(time - shift, points[:, 0], points[:, 1])
    return time, shape(delay) + post * shape(delay + UI)


def test_eye_clean_known_height():
    bits = prbs.prbs7(159)
    time, voltage = _waveform(bits, delay=3 * UI + 10e-12)
    result = measure.waveform_eye(time, voltage, bits, start=2 * UI)
    assert result["height"] == pytest.approx(0.1, rel=1e-3)
    assert result["width"] > 0.95


def test_eye_postcursor_height_and_width():
    bits = prbs.prbs7(159)
    time, voltage = _waveform(bits, post=0.3, delay=2 * UI + 7e-12)
    result = measure.waveform_eye(time, voltage, bits, start=2 * UI, points=128)
    # the inner levels are A - 0.3*A and its negative
    assert result["height"] == pytest.approx(0.1 * (1 - 0.3), rel=2e-3)
    assert result["width"] == pytest.approx(1 - 0.3 * 20e-12 / 2 / UI, abs=0.02)


def test_eye_at_given_instant():
    bits = prbs.prbs7(159)
    delay = 2 * UI + 7e-12
    time, voltage = _waveform(bits, delay=delay)
    crossing = (UI + delay) % UI
    centre = measure.waveform_eye(time, voltage, bits, start=2 * UI, at=crossing + UI / 2)
    edge = measure.waveform_eye(time, voltage, bits, start=2 * UI, at=crossing + 5e-12)
    assert centre["height"] == pytest.approx(0.1, rel=1e-3)
    assert edge["height"] == pytest.approx(0.05, rel=0.02)
    assert centre["latency"] == edge["latency"]


def test_eye_inverted_never_opens():
    bits = prbs.prbs7(159)
    time, voltage = _waveform(bits, delay=UI)
    result = measure.waveform_eye(time, -voltage, bits, start=2 * UI)
    assert result["height"] < 0


def test_eye_bad_input_raises():
    bits = prbs.prbs7(159)
    time, voltage = _waveform(bits)
    with pytest.raises(ValueError):
        measure.waveform_eye(time, voltage[:-3], bits, start=2 * UI)
    broken = voltage.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError):
        measure.waveform_eye(time, broken, bits, start=2 * UI)
    with pytest.raises(ValueError):
        measure.waveform_eye(time, voltage, np.zeros(159, dtype=int), start=2 * UI)
    with pytest.raises(ValueError):
        measure.waveform_eye([], [], bits, start=0)


@pytest.mark.parametrize("latency", [2, 7])
def test_compare_finds_latency_and_errors(latency):
    sent = prbs.prbs7(127)
    received = np.concatenate([np.zeros(latency, dtype=int), sent])
    received[[latency + 10, latency + 50, latency + 90]] ^= 1
    assert measure.compare_bits(sent, received, max_latency=10) == (3, 127, latency)


def test_compare_never_inverts():
    sent = prbs.prbs7(127)
    errors, compared, _ = measure.compare_bits(sent, 1 - sent, max_latency=10)
    assert errors > compared / 4


def test_compare_skip_and_counts():
    sent = prbs.prbs7(159)
    received = np.concatenate([[1, 1, 1], sent])
    errors, compared, latency = measure.compare_bits(sent, received, max_latency=5, skip=35)
    assert (errors, compared, latency) == (0, 127, 3)


def test_compare_leaves_out_settling_bits():
    # errors in the first 32 sent bits are not counted, those after them are
    sent = prbs.prbs7(159)
    received = np.concatenate([np.zeros(5, dtype=int), sent, [0, 1, 1]])
    received[5 + 20] ^= 1
    received[5 + 40] ^= 1
    assert measure.compare_bits(sent, received, max_latency=9, min_bits=127, settle=32) == (1, 127, 5)
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received[:150], max_latency=9, min_bits=127, settle=32)


def test_compare_bad_streams_raise():
    sent = prbs.prbs7(127)
    with pytest.raises(ValueError):
        measure.compare_bits(sent, np.zeros(127, dtype=int), max_latency=4)
    with pytest.raises(ValueError):
        measure.compare_bits(sent, np.ones(127, dtype=int), max_latency=4)
    with pytest.raises(ValueError):
        measure.compare_bits(sent, sent[:20], max_latency=4)
    with pytest.raises(ValueError):
        measure.compare_bits(sent, [], max_latency=4)
    with pytest.raises(ValueError):
        measure.compare_bits(sent, np.where(sent == 1, 2, 0), max_latency=4)
    with pytest.raises(ValueError):
        measure.compare_bits(sent, np.full(127, np.nan), max_latency=4)


def test_energy_constant_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -1e-3)
    assert measure.energy_pj_per_bit(time, current, 0.7, 16e9, 2e-9, 8e-9) == pytest.approx(0.04375, rel=1e-9)


def test_energy_window_counts_only_inside():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -2e-3, -1e-3)
    early = measure.energy_pj_per_bit(time, current, 0.7, 16e9, 1e-9, 4e-9)
    late = measure.energy_pj_per_bit(time, current, 0.7, 16e9, 6e-9, 9e-9)
    assert early == pytest.approx(2 * late, rel=1e-9)
    assert late == pytest.approx(0.04375, rel=1e-9)


def test_energy_bad_input_raises():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -1e-3)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, -current, 0.7, 16e9, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, current, 0.7, 16e9, 2e-9, 12e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, current[:-1], 0.7, 16e9, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, np.full_like(time, np.nan), 0.7, 16e9, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, current, 0.7, 0, 2e-9, 8e-9)


def test_loss_from_s21():
    frequency = np.linspace(1e9, 10e9, 10)
    s21 = 10 ** (-np.linspace(2, 20, 10) / 20)
    assert measure.loss_db(8e9, frequency, s21) == pytest.approx(16.0, abs=1e-9)
    assert measure.loss_db(8.5e9, frequency, s21) == pytest.approx(17.0, abs=1e-9)
    with pytest.raises(ValueError):
        measure.loss_db(12e9, frequency, s21)
    with pytest.raises(ValueError):
        measure.loss_db(8e9, frequency, s21[:-1])


def _rc_step(tau, delay=0.0, step=0.1e-12, span=2e-9):
    time = np.arange(0, span, step)
    source = np.clip((time - 100e-12) / 10e-12, 0, 1)
    output = np.zeros_like(source)
    decay = np.exp(-step / tau)
    for index in range(1, len(time)):
        output[index] = output[index - 1] * decay + (1 - decay) * source[index - 1]
    shifted = np.interp(time - delay, time, output, left=0)
    return time, source, shifted


def test_loss_from_step_of_rc():
    tau = 20e-12
    time, source, output = _rc_step(tau)
    corner = 1 / (2 * np.pi * tau)
    assert measure.step_loss_db(time, source, output, corner) == pytest.approx(3.01, abs=0.05)
    assert measure.step_loss_db(time, source, 0.5 * output, corner, gain=0.5) == pytest.approx(3.01, abs=0.05)
    assert measure.step_loss_db(time, source, output, 3 * corner) == pytest.approx(10.0, abs=0.1)


def test_step_delay_known():
    time, source, output = _rc_step(1e-12, delay=250e-12)
    assert measure.step_delay(time, source, output) == pytest.approx(251e-12, abs=0.3e-12)
    assert measure.step_delay(time, output, source) == pytest.approx(-251e-12, abs=0.3e-12)
    with pytest.raises(ValueError):
        measure.step_delay(time, source, np.zeros_like(source))


def test_read_columns_missing_and_garbled():
    with pytest.raises(FileNotFoundError):
        measure.read_columns(CASES / "no_such_file.txt", ["out"])
    with pytest.raises(SpiceError):
        measure.read_columns(CASES / "garbled_wrdata.txt", ["out"])

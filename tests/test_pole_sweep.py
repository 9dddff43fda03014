import numpy as np
import pytest

from pufir.pole_sweep import moved_pulses, single_pole

STEP = 0.5e-12
TIME = np.arange(0, 1.2e-9, STEP)
START = 100e-12
GAIN = 0.4
POLE = 12e9
BANDWIDTH = GAIN * POLE


def step_response(gain, pole):
    after = np.clip(TIME - START, 0, None)
    return np.where(TIME >= START, gain * (1 - np.exp(-2 * np.pi * pole * after)), 0.0)


def close(moved, expected, scale):
    return np.max(np.abs(moved - expected)) <= 0.01 * scale


@pytest.mark.parametrize("new_pole", [20e9, 6e9])
def test_a_step_moves_to_the_one_pole_response_at_the_new_pole(new_pole):
    moved = moved_pulses(TIME, step_response(GAIN, POLE), GAIN, POLE, new_pole, BANDWIDTH)
    gain = BANDWIDTH / new_pole
    assert close(moved, step_response(gain, new_pole), gain)

    # the tolerance parts a doubled gain and swapped poles
    assert not close(moved, step_response(2 * gain, new_pole), gain)
    assert not close(moved, step_response(gain / 2, new_pole), gain)
    swapped = moved_pulses(TIME, step_response(GAIN, POLE), GAIN, new_pole, POLE, BANDWIDTH)
    assert not close(swapped, step_response(gain, new_pole), gain)


def test_moving_every_row_alike_and_a_set_bandwidth():
    rows = np.array([step_response(GAIN, POLE), -0.5 * step_response(GAIN, POLE)])
    moved = moved_pulses(TIME, rows, GAIN, POLE, 8e9, 2 * BANDWIDTH)
    expected = step_response(2 * BANDWIDTH / 8e9, 8e9)
    assert moved.shape == rows.shape
    assert close(moved[0], expected, expected.max())
    assert close(moved[1], -0.5 * expected, 0.5 * expected.max())


def test_the_measured_pole_leaves_the_pulses_unchanged():
    pulses = np.array([step_response(GAIN, POLE), np.roll(step_response(0.1, 30e9), 40)])
    moved = moved_pulses(TIME, pulses, GAIN, POLE, POLE, BANDWIDTH)
    assert np.allclose(moved, pulses, rtol=0, atol=1e-12)


def test_the_wrap_does_not_reach_the_window():
    # A response still at its full level at the window's end would wrap round unpadded as a fall of
    # about half its level. What is left before the step is the grid's own ringing, under 1e-5.
    moved = moved_pulses(TIME, step_response(GAIN, POLE), GAIN, POLE, 6e9, BANDWIDTH)
    assert np.max(np.abs(moved[:int(START / STEP) // 2])) < 1e-6


@pytest.mark.parametrize("change", ["nan", "shape", "rows", "grid", "gain", "pole"])
def test_bad_inputs_raise(change):
    time, pulses = TIME, step_response(GAIN, POLE)
    values = dict(gain=GAIN, pole=POLE, new_pole=8e9, bandwidth=BANDWIDTH)
    if change == "nan":
        pulses = pulses.copy()
        pulses[300] = np.nan
    elif change == "shape":
        pulses = pulses[:-1]
    elif change == "rows":
        pulses = np.zeros((2, 3, len(TIME)))
    elif change == "grid":
        time = TIME.copy()
        time[10] += 0.2e-12
    elif change == "gain":
        values["gain"] = 0.0
    else:
        values["pole"] = np.nan
    with pytest.raises(ValueError):
        moved_pulses(time, pulses, **values)


FREQUENCY = np.logspace(8, np.log10(2e11), 258)


def test_single_pole_of_a_known_response():
    gain = 0.8 / np.sqrt(1 + (FREQUENCY / 15e9) ** 2)
    low, pole = single_pole(FREQUENCY, gain)
    assert low == pytest.approx(0.8, rel=1e-3)
    assert pole == pytest.approx(15e9, rel=5e-3)
    assert single_pole(FREQUENCY, gain / 2)[0] == pytest.approx(0.4, rel=1e-3)
    assert single_pole(FREQUENCY, 0.8 / np.sqrt(1 + (FREQUENCY / 7.5e9) ** 2))[1] == pytest.approx(7.5e9, rel=5e-3)


def test_single_pole_takes_the_first_fall():
    # a second notch-like dip further up must not move the pole
    gain = 0.5 / np.sqrt(1 + (FREQUENCY / 10e9) ** 2)
    gain = gain * np.where(FREQUENCY > 50e9, 0.1, 1.0)
    assert single_pole(FREQUENCY, gain)[1] == pytest.approx(10e9, rel=5e-3)


@pytest.mark.parametrize("change", ["flat", "nan", "shape", "zero", "order"])
def test_single_pole_refuses_bad_responses(change):
    frequency, gain = FREQUENCY, 0.8 / np.sqrt(1 + (FREQUENCY / 15e9) ** 2)
    if change == "flat":
        gain = np.full(len(FREQUENCY), 0.8)
    elif change == "nan":
        gain = gain.copy()
        gain[5] = np.nan
    elif change == "shape":
        gain = gain[:-2]
    elif change == "zero":
        gain = gain.copy()
        gain[-1] = 0.0
    else:
        frequency = frequency[::-1]
    with pytest.raises(ValueError):
        single_pole(frequency, gain)


def test_the_ac_deck_cuts_the_first_stage_and_drives_in1(tmp_path):
    from pufir import pole_sweep
    from pufir.spice import Corner

    corner = Corner("ss", tmp_path / "header.spice", tmp_path / "cells.spice", {"vdd": 0.665})
    corner.delay_trim = 5
    text = pole_sweep.ac_deck(corner)
    assert "Xd1 in0p in0n d1p d1n " in text and "Xd1 in0p in0n in1p in1n" not in text
    assert "Xd2 in1p in1n in2p in2n" in text
    assert "Rsp sp in1p 50" in text and "Rsn sn in1n 50" in text
    # tap 1 alone at +31
    assert "Vc_w1s c_w1s 0 {1*vdd}" in text
    assert all(f"Vc_w1b{bit} c_w1b{bit} 0 {{1*vdd}}" in text for bit in range(5))
    assert all(f"Vc_w{tap}b{bit} c_w{tap}b{bit} 0 {{0*vdd}}" in text for tap in (0, 2, 3, 4) for bit in range(5))


def write_sweep(folder, rows, notes="run ss commit abc1234\ng0 0.636 p0_ghz 14.73 gbw_ghz 9.37 measured_gbw_ghz 9.37\n"):
    from pufir.pole_sweep import COLUMNS
    (folder / "pole_sweep.csv").write_text("\n".join([",".join(COLUMNS)] + rows) + "\n")
    (folder / "pole_sweep.txt").write_text(notes)


def test_the_plot_reads_the_table_and_refuses_garbled_ones(tmp_path):
    from pufir.plots import read_pole_sweep

    write_sweep(tmp_path, ["20.0,0.47,22.39,21.04,0.833,0.94,30 21 -28 -22 13,none,done",
                           "6.0,1.56,46.16,43.93,0.861,0.95,30 21 -31 -26 17,w2,done"])
    table, run = read_pole_sweep(tmp_path)
    assert list(table["pole_ghz"]) == [20.0, 6.0]
    assert list(table["trained_eye_mv"]) == [21.04, 43.93]
    assert list(table["reference_eye_mv"]) == [22.39, 46.16]
    assert run["pole_ghz"] == 14.73 and run["corner"] == "ss"

    write_sweep(tmp_path, ["20.0,0.47,22.39,21.04,0.833"])
    with pytest.raises(ValueError):
        read_pole_sweep(tmp_path)
    write_sweep(tmp_path, ["20.0,0.47,nan,21.04,0.833,0.94,30,none,done"])
    with pytest.raises(ValueError):
        read_pole_sweep(tmp_path)
    write_sweep(tmp_path, ["20.0,0.47,22.39,21.04,0.833,0.94,30,none,done"], notes="run ss\n")
    with pytest.raises(ValueError):
        read_pole_sweep(tmp_path)

import numpy as np
import pytest

from pufir import spice
from pufir.line_mismatch import deck, operating_point, read_windows, step_gains, summarise

STARTS, ENDS = read_windows()


def line(gains, offset=0.0, swing=0.05):
    """A line that steps from -swing to +swing at in0, each node the previous one times its stage gain."""
    time = np.arange(0, ENDS[-1] + 1e-12, 1e-12)
    in0 = np.where(time < ENDS[0], -swing, swing)
    nodes = [in0]
    for gain in gains:
        nodes.append(nodes[-1] * gain)
    nodes[-1] = nodes[-1] + offset
    return time, nodes


# Known answers

def test_stage_and_line_gains():
    time, nodes = line([0.97, 0.5, 1.0, 0.9], offset=0.012)
    stages, total, swing = step_gains(time, nodes, STARTS, ENDS)
    assert stages == pytest.approx([0.97, 0.5, 1.0, 0.9], rel=1e-9)
    assert total == pytest.approx(0.97 * 0.5 * 0.9, rel=1e-9)
    assert swing == pytest.approx(0.1)


def test_offset_does_not_change_the_gain():
    time, nodes = line([1.0] * 4, offset=0.3)
    _, total, _ = step_gains(time, nodes, STARTS, ENDS)
    assert total == pytest.approx(1.0)


def test_inverted_stage_gives_a_negative_gain():
    time, nodes = line([1.0, -1.0, 1.0, 1.0])
    stages, total, _ = step_gains(time, nodes, STARTS, ENDS)
    assert stages[1] == pytest.approx(-1.0)
    assert total == pytest.approx(-1.0)


def test_saturated_line_shows_no_gain():
    time, nodes = line([1.0] * 4)
    nodes[4] = np.clip(nodes[4] + 0.4, -0.3, 0.3)
    _, total, _ = step_gains(time, nodes, STARTS, ENDS)
    assert total == pytest.approx(0.0, abs=1e-9)


def test_swapped_windows_are_refused():
    time, nodes = line([1.0] * 4)
    with pytest.raises(ValueError, match="in0"):
        step_gains(time, nodes, STARTS[::-1], ENDS[::-1])


# Worst of the seeds

def test_worst_figures_in_either_order():
    good = ([0.0, 0.002, -0.001, 0.003, 0.004], [0.98, 0.97, 0.99, 0.96], 0.90)
    bad = ([0.0, -0.020, 0.001, 0.002, -0.011], [0.98, 0.50, 1.20, 0.96], 0.56)
    for seeds in ([good, bad], [bad, good]):
        worst = summarise(seeds)
        assert worst["in4_offset_mv"] == pytest.approx(11.0)
        assert worst["tap_offset_max_mv"] == pytest.approx(20.0)
        assert worst["line_gain_min"] == pytest.approx(0.56)
        assert worst["stage_gain_mismatch_min"] == pytest.approx(0.50)
        assert worst["stage_gain_mismatch_max"] == pytest.approx(1.20)


def test_no_seeds_fail():
    with pytest.raises(ValueError):
        summarise([])


# Operating point from the first sample

def columns():
    data = {f"vctl{stage}": np.array([0.36 + 0.01 * stage, 0.5]) for stage in range(1, 5)}
    data.update({f"in{k}": np.array([k * 1e-3, 0.05]) for k in range(5)})
    return data


def test_operating_point_is_the_first_sample():
    controls, offsets = operating_point(columns())
    assert controls == pytest.approx([0.37, 0.38, 0.39, 0.40])
    assert offsets == pytest.approx([0.0, 0.001, 0.002, 0.003, 0.004])


@pytest.mark.parametrize("change", ["missing", "nan", "empty"])
def test_garbled_operating_point_fails(change):
    data = columns()
    if change == "missing":
        del data["vctl3"]
    elif change == "nan":
        data["in4"][0] = np.nan
    else:
        data["in2"] = np.array([])
    with pytest.raises(ValueError):
        operating_point(data)


# Garbled waveforms

@pytest.mark.parametrize("change", ["short", "nan", "one node", "no window"])
def test_garbled_steps_fail(change):
    time, nodes = line([1.0] * 4)
    starts, ends = STARTS, ENDS
    if change == "short":
        nodes[2] = nodes[2][:-1]
    elif change == "nan":
        nodes[3] = nodes[3].copy()
        nodes[3][5] = np.nan
    elif change == "one node":
        nodes = nodes[:1]
    else:
        starts, ends = [t + 1e-9 for t in STARTS], [t + 1e-9 for t in ENDS]
    with pytest.raises(ValueError):
        step_gains(time, nodes, starts, ends)


# Mismatch on every transistor

def test_every_transistor_of_every_stage_gets_its_own_fixed_shift(tmp_path):
    netlist = spice.ROOT / "spice" / "dly_stage.sp"
    corner = spice.Corner("tt", tmp_path / "header.sp", netlist, {"vt_sigma": 0.011})
    transistors = [line for line in spice.flatten(netlist.read_text(), "dly_stage") if line.startswith("N")]
    first = deck(corner, 4, 0, tmp_path)
    assert first == deck(corner, 4, 0, tmp_path)
    draws = []
    for stage in range(1, 5):
        body = first.split(f".subckt dly_stage_mm{stage} ")[1].split(f".ends dly_stage_mm{stage}")[0]
        shifted = [line for line in body.splitlines() if line.startswith("N")]
        assert len(shifted) == len(transistors)
        assert all("delvtrand=" in line for line in shifted)
        assert any(line.startswith("Ninp_xc1 ") for line in shifted)
        draws.append([line.split("delvtrand=")[1] for line in shifted])
    assert all(draws[0] != later for later in draws[1:])

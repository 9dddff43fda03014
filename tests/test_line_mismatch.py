import numpy as np
import pytest

from pufir import spice
from pufir.line_mismatch import (deck, operating_point, pad_step, read_windows, ripple, step_gains, summarise,
                                 termination_ratio)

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


def line_netlist(folder):
    """The delay stage and the termination in one netlist, as the bench's own netlist holds them."""
    path = folder / "line.spice"
    path.write_text("".join((spice.ROOT / "spice" / name).read_text() for name in ("dly_stage.sp", "rx_term.sp")))
    return path


# Pad step and ripple

@pytest.mark.parametrize("rscale", [0.85, 1.0, 1.15])
@pytest.mark.parametrize("ratio", [0.25, 1 / 3])
def test_pad_step_moves_in0_by_50_mv(rscale, ratio):
    source, termination = 100.0, 100.0 * rscale
    in0 = pad_step(rscale, ratio) * termination / (source + termination) * ratio
    assert in0 == pytest.approx(0.05, rel=1e-12)


def test_pad_step_is_larger_where_the_termination_is_lower():
    assert pad_step(1.0, 0.25) == pytest.approx(0.4)
    assert pad_step(1.0, 0.5) == pytest.approx(0.2)
    assert pad_step(0.85, 0.25) > pad_step(1.0, 0.25) > pad_step(1.15, 0.25)


@pytest.mark.parametrize("rscale", [0.0, -1.0, float("nan")])
def test_pad_step_refuses_a_bad_rscale(rscale):
    with pytest.raises(ValueError):
        pad_step(rscale, 0.25)


@pytest.mark.parametrize("ratio", [0.0, 1.0, float("nan")])
def test_pad_step_refuses_a_bad_ratio(ratio):
    with pytest.raises(ValueError):
        pad_step(1.0, ratio)


# Termination ratio from the netlist

def termination(top, bottom):
    return f"""* rx_term
.subckt rx_term padp padn inp inn vtt vdd vss
Rtopp padp inp {{{top}*rscale}}
Rbotp inp vtt {{{bottom}*rscale}}
Rtopn padn inn {{{top}*rscale}}
Rbotn inn vtt {{{bottom}*rscale}}
Rvtthi vdd vtt {{1400*rscale}}
Rvttlo vtt vss {{8600*rscale}}
.ends rx_term
"""


@pytest.mark.parametrize("top, bottom, ratio", [(37.5, 12.5, 0.25), (12.5, 37.5, 0.75), (35, 15, 0.3)])
def test_termination_ratio_reads_the_divider(top, bottom, ratio):
    assert termination_ratio(termination(top, bottom)) == pytest.approx(ratio, rel=1e-12)


def test_termination_ratio_of_the_cell_lies_in_range():
    assert 0 < termination_ratio((spice.ROOT / "spice" / "rx_term.sp").read_text()) < 1


@pytest.mark.parametrize("text", ["", termination(37.5, 12.5).replace("Rbotp inp vtt", "Rbotp inp vss"),
                                  termination(37.5, 12.5).replace("Rtopp padp inp", "Rtopp padp inn")])
def test_termination_ratio_without_the_divider_fails(text):
    with pytest.raises(ValueError):
        termination_ratio(text)


def test_ripple_of_an_oscillating_node():
    time, nodes = line([1.0] * 4)
    nodes[2] = nodes[2] + 0.003 * np.sin(2 * np.pi * 10e9 * time)
    wobble, index = ripple(time, nodes, ENDS)
    assert wobble == pytest.approx(0.006, rel=0.01)
    assert index == 2


def test_settled_line_has_no_ripple():
    time, nodes = line([0.97, 0.5, 1.0, 0.9], offset=0.012)
    wobble, _ = ripple(time, nodes, ENDS)
    assert wobble == pytest.approx(0.0, abs=1e-12)


def test_ripple_picks_the_worst_node_in_either_order():
    time, nodes = line([1.0] * 4)
    nodes[1] = nodes[1] + 0.001 * np.sin(2 * np.pi * 10e9 * time)
    nodes[3] = nodes[3] + 0.004 * np.sin(2 * np.pi * 10e9 * time)
    assert ripple(time, nodes, ENDS) == (pytest.approx(0.008, rel=0.01), 3)
    assert ripple(time, nodes[::-1], ENDS) == (pytest.approx(0.008, rel=0.01), 1)


def test_ripple_sees_a_level_still_moving():
    time, nodes = line([1.0] * 4)
    nodes[4] = nodes[4] + np.where(time > ENDS[0] - 0.1e-9, 0.002, 0.0)
    wobble, index = ripple(time, nodes, ENDS)
    assert wobble == pytest.approx(0.002)
    assert index == 4


@pytest.mark.parametrize("change", ["short", "nan", "no nodes", "no window"])
def test_garbled_ripple_fails(change):
    time, nodes = line([1.0] * 4)
    ends = ENDS
    if change == "short":
        nodes[1] = nodes[1][:-1]
    elif change == "nan":
        nodes[4] = nodes[4].copy()
        nodes[4][-1] = np.nan
    elif change == "no nodes":
        nodes = []
    else:
        ends = [t + 1e-9 for t in ENDS]
    with pytest.raises(ValueError):
        ripple(time, nodes, ends)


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
    netlist = line_netlist(tmp_path)
    corner = spice.Corner("tt", tmp_path / "header.sp", netlist, {"vt_sigma": 0.011, "rscale": 1.0})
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


# Corner settings in the deck

def test_deck_takes_the_corner_guess_and_step(tmp_path):
    netlist = line_netlist(tmp_path)
    corner = spice.Corner("ss", tmp_path / "header.sp", netlist, {"vt_sigma": 0.011, "rscale": 1.15})
    text = deck(corner, 1, 3, tmp_path)
    assert all(f"v(xs{stage}.vctl)=0.46 " in text for stage in range(1, 5))
    ratio = termination_ratio((spice.ROOT / "spice" / "rx_term.sp").read_text())
    assert f"{-pad_step(1.15, ratio):.4g}" in text.split("Vdif dif 0 pwl(")[1].split(")")[0]


def test_deck_without_rscale_fails(tmp_path):
    netlist = line_netlist(tmp_path)
    corner = spice.Corner("ss", tmp_path / "header.sp", netlist, {"vt_sigma": 0.011})
    with pytest.raises(KeyError):
        deck(corner, 1, 3, tmp_path)


def test_deck_keeps_its_draws_under_an_edit_and_its_own_commands(tmp_path):
    netlist = line_netlist(tmp_path)
    corner = spice.Corner("tt", tmp_path / "header.sp", netlist, {"vt_sigma": 0.011, "rscale": 1.0})
    plain = deck(corner, 2, 0, tmp_path)
    edited = deck(corner, 2, 0, tmp_path, edit=lambda text: text.replace("Cctl ", "Cctlx "),
                  commands=[".control", "op", ".endc", ".end"])
    assert "Cctlx " in edited and "Cctl " not in edited
    assert plain.split(".control")[0].replace("Cctl ", "Cctlx ") == edited.split(".control")[0]
    assert "tran " not in edited
    quiet = deck(corner, 2, 0, tmp_path, sigma=0.0)
    shifts = {line.split("delvtrand=")[1] for line in quiet.splitlines() if "delvtrand=" in line}
    assert shifts == {"0.000000"}


# The slice's own load on the taps

def test_taps_drive_the_summer_and_its_slicers(tmp_path):
    netlist = line_netlist(tmp_path)
    corner = spice.Corner("tt", tmp_path / "header.sp", netlist, {"vt_sigma": 0.011, "rscale": 1.0})
    text = deck(corner, 1, 0, tmp_path)
    lines = [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]
    loads = [words for words in lines if words[-1] == "ffe_load"]
    assert len(loads) == 1 and loads[0][1:4] == ["sump", "sumn", "pb_sum"]
    slicers = [words for words in lines if words[-1] == "slicer"]
    assert len(slicers) == 4 and all(words[1:3] == ["sump", "sumn"] for words in slicers)
    taps = [words for words in lines if "ffe_tap" in words]
    assert len(taps) == 5 and all(words[5:7] == ["sump", "sumn"] for words in taps)
    assert not [words for words in lines if words[0].startswith("R") and {"sump", "sumn"} & set(words[1:3])]

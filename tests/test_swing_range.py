"""Swing range measurements on curves whose 1 dB points are known."""

import math

import numpy as np
import pytest

from pufir import swing_range
from pufir.spice import Corner, SpiceError

LEVEL = 10 ** (-1 / 20)


def tanh_point():
    """u where tanh(u)/u is 1 dB below one, by bisection."""
    low, high = 0.1, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > LEVEL:
            low = middle
        else:
            high = middle
    return (low + high) / 2


SWEEP = np.linspace(-0.2, 0.2, 801)


def test_tanh_known_point():
    scale = 0.04
    found = swing_range.compression(SWEEP, 3.0 * scale * np.tanh(SWEEP / scale))
    assert found["gain"] == pytest.approx(3.0, rel=1e-3)
    assert found["point"] == pytest.approx(scale * tanh_point(), rel=5e-3)
    assert found["span"] == pytest.approx(0.2)
    assert found["reached"] > 1


def test_cubic_point_with_offset_and_either_sign():
    gain, cubic = 0.9, 40.0
    expected = math.sqrt(gain * (1 - LEVEL) / cubic)
    curve = gain * SWEEP - cubic * SWEEP ** 3
    for outputs in (curve, -curve, curve + 0.013):
        found = swing_range.compression(SWEEP, outputs)
        assert found["point"] == pytest.approx(expected, rel=5e-3)
    # a sweep run downward gives the same point
    assert swing_range.compression(SWEEP[::-1], curve[::-1])["point"] == pytest.approx(expected, rel=5e-3)
    # twice the cubic moves the point by 1/sqrt(2), which the tolerance must see
    twice = swing_range.compression(SWEEP, gain * SWEEP - 2 * cubic * SWEEP ** 3)["point"]
    assert twice == pytest.approx(expected / math.sqrt(2), rel=5e-3)


def test_drop_at_level():
    gain, cubic = 0.9, 40.0
    curve = gain * SWEEP - cubic * SWEEP ** 3
    level = 0.05
    expected = 20 * math.log10(gain / (gain - cubic * level ** 2))
    assert swing_range.drop_at(SWEEP, curve, level) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        swing_range.drop_at(SWEEP, curve, 0.3)


def test_curve_that_never_compresses_reports_none():
    for outputs in (0.7 * SWEEP, SWEEP + 5 * SWEEP ** 3):
        found = swing_range.compression(SWEEP, outputs)
        assert found["point"] is None
        assert found["reached"] < 0.01
    assert swing_range.multiple_text(None) == "none in the sweep"


def test_folded_curve_counts_as_compressed():
    found = swing_range.compression(SWEEP, np.sin(SWEEP / 0.02))
    assert found["point"] is not None and found["point"] < 0.02 * 1.5


def test_garbled_sweeps_fail():
    curve = np.tanh(SWEEP / 0.04)
    broken = curve.copy()
    broken[10] = np.nan
    shuffled = SWEEP.copy()
    shuffled[[100, 101]] = shuffled[[101, 100]]
    for inputs, outputs in ((SWEEP, broken), (shuffled, curve), (SWEEP[:3], curve[:3]),
                            (SWEEP, curve[:-1]), (SWEEP + 1, curve), (SWEEP, np.zeros_like(SWEEP))):
        with pytest.raises(ValueError):
            swing_range.compression(inputs, outputs)


def sweep_file(path, rows, columns=len(swing_range.SWEEP_COLUMNS)):
    with open(path, "w") as out:
        for row in rows:
            print(" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:1 + columns]), file=out)


def synthetic(drive):
    in0 = drive / 8
    line = 0.05 * np.tanh(in0 / 0.05)
    values = [drive / 2, in0, in0, in0, in0, line, 1e-3 * in0, 0.5 + in0, 0.5 - in0]
    return [drive] + values


def test_sweep_figures_from_file(tmp_path):
    drive = np.linspace(-1.6, 1.6, swing_range.SWEEP_STEPS + 1)
    path = tmp_path / "swing.txt"
    sweep_file(path, [synthetic(value) for value in drive])
    figures = swing_range.sweep_figures(swing_range.read_sweep(path))
    assert figures["in0_nominal"] == pytest.approx(0.05, rel=1e-4)
    assert figures["ratio"] == pytest.approx(0.25, rel=1e-4)
    line = figures["paths"]["line"]
    assert line["point"] == pytest.approx(0.05 * tanh_point(), rel=5e-3)
    assert line["multiple"] == pytest.approx(tanh_point(), rel=5e-3)
    assert figures["paths"]["tap0"]["point"] is None
    assert figures["paths"]["summer"]["gain"] == pytest.approx(2.0, rel=1e-4)


def test_missing_short_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(SpiceError):
        swing_range.read_sweep(tmp_path / "absent.txt")
    drive = np.linspace(-1.6, 1.6, swing_range.SWEEP_STEPS + 1)
    short = tmp_path / "short.txt"
    sweep_file(short, [synthetic(value) for value in drive[:20]])
    with pytest.raises(SpiceError):
        swing_range.read_sweep(short)
    narrow = tmp_path / "narrow.txt"
    sweep_file(narrow, [synthetic(value) for value in drive], columns=len(swing_range.SWEEP_COLUMNS) - 1)
    with pytest.raises(SpiceError):
        swing_range.read_sweep(narrow)
    text = tmp_path / "text.txt"
    text.write_text("drive pad in0\n1 2 3\n")
    with pytest.raises(SpiceError):
        swing_range.read_sweep(text)


LANE_LOG = """deck lane: 172.5 CPU seconds
model_eye_height_mv = 73.351
reference_eye_mv = 73.850
trained_eye_ratio = 0.9932
w0_code = 30
w1_code = 21
w2_code = -30
w3_code = -1
w4_code = 11
threshold_code = 11
end_stops = 0
prbs_errors = 0
prbs_bits = 127
eye_height_mv = 72.373
eye_width_ui = 0.8484
"""


def lane_folder(root, text, where="tt_tx_vppd_0.8"):
    folder = root / "spec" / "lane" / where
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return root


def test_lane_figures(tmp_path):
    figures = swing_range.lane_figures(lane_folder(tmp_path / "whole", LANE_LOG))
    assert figures["eye_height_mv"] == 72.373
    assert figures["w2_code"] == -30
    assert figures["prbs_bits"] == 127
    missing = LANE_LOG.replace("eye_width_ui = 0.8484\n", "")
    with pytest.raises(SpiceError):
        swing_range.lane_figures(lane_folder(tmp_path / "missing", missing))
    with pytest.raises(SpiceError):
        swing_range.lane_figures(tmp_path / "empty")
    both = lane_folder(tmp_path / "both", LANE_LOG)
    lane_folder(both, LANE_LOG, "tt_tx_vppd_1.6")
    with pytest.raises(SpiceError):
        swing_range.lane_figures(both)


def test_crossing():
    points = [(0.0, 13.0), (10.0, 12.0), (20.0, 10.5), (30.0, 9.5)]
    assert swing_range.crossing(points, 10.0) == pytest.approx(25.0)
    assert swing_range.crossing(points[:3], 10.0) is None
    assert swing_range.crossing([(0.0, 9.0), (10.0, 8.0)], 10.0) == 0.0


def test_termination_ratio_of_the_slice_and_a_garbled_copy(tmp_path):
    top, bottom = swing_range.termination()
    assert (top, bottom) == (37.5, 12.5)
    assert bottom / (top + bottom) == 0.25
    text = (swing_range.ROOT / "spice" / "rx_term.sp").read_text()
    lopsided = tmp_path / "lopsided.sp"
    lopsided.write_text(text.replace("Rbotn inn vtt {12.5*rscale}", "Rbotn inn vtt {15*rscale}"))
    with pytest.raises(SpiceError):
        swing_range.termination(lopsided)
    missing = tmp_path / "missing.sp"
    missing.write_text(text.replace("Rtopn padn inn {37.5*rscale}\n", ""))
    with pytest.raises(SpiceError):
        swing_range.termination(missing)


def test_switch_sizes_take_the_worst_corner():
    switch = {"tt": dict(fin_ohm=7000.0, on_ff_per_fin=0.12, off_ff_per_fin=0.04),
              "ss": dict(fin_ohm=11000.0, on_ff_per_fin=0.10, off_ff_per_fin=0.03)}
    sizes = swing_range.switch_sizes(37.5, 12.5, switch)
    source = 87.5 * 12.5 / 100
    assert sizes["tap select"]["budget_ohm"] == pytest.approx(source)
    assert sizes["tap select"]["fins"] == math.ceil(11000 / source)
    assert sizes["tap select"]["added_ff"] == pytest.approx(sizes["tap select"]["fins"] * 0.16)
    assert sizes["shorting pair"]["budget_ohm"] == pytest.approx(0.625)
    assert sizes["shorting pair"]["fins"] == math.ceil(11000 / 0.625)
    # the same figures with the corners swapped give the same sizes
    swapped = swing_range.switch_sizes(37.5, 12.5, dict(reversed(list(switch.items()))))
    assert swapped == sizes


def test_in0_load_in_the_rl_deck():
    deck = "* rl\nXterm slicep slicen in0p in0n vtt vdd 0 rx_term\n.control\nac dec 40 1e7 8e9\n.endc\n.end\n"
    loaded = swing_range.with_in0_load(deck, 180e-15)
    assert "Cswp in0p 0 1.8e-13" in loaded and "Cswn in0n 0 1.8e-13" in loaded
    assert loaded.index("Cswp") < loaded.index(".control")
    with pytest.raises(SpiceError):
        swing_range.with_in0_load(deck.replace(".control\n", ""), 180e-15)
    with pytest.raises(SpiceError):
        swing_range.with_in0_load(deck.replace("in0p in0n", "inp inn"), 180e-15)


def test_sweep_deck_holds_the_loops_and_senses_tap_0(tmp_path):
    corner = Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", {"vdd": 0.7})
    corner.delay_trim = 5
    text = swing_range.sweep_deck(corner)
    assert all(f"Vhold{stage} xd{stage}.senp xd{stage}.senn 0" in text for stage in range(1, 5))
    assert "Xt0 in0p in0n w0p w0n t0p t0n" in text and "Vit0p t0p sump 0" in text
    assert all(f"Xt{tap} cm{tap} cm{tap}" in text for tap in range(1, 5))
    assert "dc Vin -1.6000 1.6000 0.008000" in text


def test_worst_return_loss_in_either_order(tmp_path):
    rows = ["row,where,value,unit,netlist",
            "return_loss,tt pad_cap=1.5e-13 rscale=0.85,14.86,dB,schematic",
            "return_loss,tt pad_cap=1.5e-13 rscale=1.15,13.985,dB,schematic",
            "return_loss,tt pad_cap=1.6e-13 rscale=1.15,13.5,dB,schematic",
            "return_loss,tt pad_cap=1.6e-13 rscale=0.85,14.4,dB,schematic",
            "slice_cin,tt pad_cap=1.5e-13 rscale=0.85,0.6,fF,schematic"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(rows) + "\n")
    worst = swing_range.worst_return_loss(path)
    assert worst == {("tt", 1.5e-13): 13.985, ("tt", 1.6e-13): 13.5}
    with pytest.raises(SpiceError):
        swing_range.worst_return_loss(tmp_path / "absent.csv")
    path.write_text("\n".join(rows[:1] + rows[-1:]) + "\n")
    with pytest.raises(SpiceError):
        swing_range.worst_return_loss(path)


def test_lane_point_asks_signoff_for_the_swing(tmp_path, monkeypatch):
    asked = []

    def fake(command, log_path):
        asked.append(command)
        lane_folder(tmp_path / "lane_0.50", LANE_LOG, "tt_tx_vppd_0.4")
        return 1, 250.0
    monkeypatch.setattr(swing_range, "timed", fake)
    point = swing_range.lane_point(0.5, tmp_path)
    command = asked[0]
    assert command[:5] == ["signoff", "sim", "signoff/pufir.toml", "lane", "--corner"]
    assert command[command.index("--at") + 1] == "tx_vppd=0.4000"
    assert command[command.index("--out") + 1] == str(tmp_path / "lane_0.50")
    assert point["vppd"] == pytest.approx(0.4) and point["status"] == 1 and point["cpu"] == 250.0
    assert point["eye_height_mv"] == 72.373
    assert [round(multiple, 2) for multiple in swing_range.MULTIPLES] == [0.5, 0.71, 1.0, 1.41, 2.0]


def test_slope_through_the_simulators_scatter():
    sweep = np.linspace(-0.2, 0.2, 401)
    scatter = np.random.default_rng(1).normal(0, 2e-5, len(sweep))
    curve = 0.93 * sweep - 60.0 * sweep ** 3
    found = swing_range.compression(sweep, curve + scatter)
    assert found["gain"] == pytest.approx(0.93, rel=5e-3)
    assert found["point"] == pytest.approx(math.sqrt(0.93 * (1 - LEVEL) / 60.0), rel=1e-2)
    with pytest.raises(ValueError):
        swing_range.compression(np.array([-0.2, -0.1, 0.05, 0.1, 0.2]), np.array([-0.2, -0.1, 0.05, 0.1, 0.2]))

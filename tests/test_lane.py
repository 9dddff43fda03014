import re

import numpy as np
import pytest

from pufir import deck, lane, plots
from pufir.spice import ROOT


def test_end_stops_named():
    codes = deck.Codes(weights=[31, 31, -31, 30, 0], summer_trim=-63, threshold=62,
                       slicer_trims={"sd0": 127, "se0": 63, "sd1": -126, "se1": -127})
    # the cursor tap is held, so its code is no end stop, and a slicer trim stops at 127, not 63
    assert lane.end_stops(codes) == ["w0", "w2", "summer_trim", "sd0", "se1"]
    assert lane.end_stops(deck.Codes(weights=[-30, 21, 5, -2, 0])) == []


def test_trace_round_trip(tmp_path):
    trace = [(0, deck.Codes()), (64, deck.Codes(weights=[-3, 21, 4, 0, -1], summer_trim=-5, threshold=12,
                                                 slicer_trims={"sd0": 2, "se0": -1, "sd1": 0, "se1": 3}))]
    lane.write_trace(tmp_path / "training.csv", trace)
    table = plots.read_trace(tmp_path / "training.csv")
    assert list(table["word_cycle"]) == [0, 64]
    assert list(table["w0"]) == [0, -3]
    assert list(table["summer_trim"]) == [0, -5]
    assert list(table["se1"]) == [0, 3]


def test_trace_garbled_raises(tmp_path):
    path = tmp_path / "training.csv"
    path.write_text("word_cycle,w0,w1\n0,1,2\n64,1\n")
    with pytest.raises(ValueError):
        plots.read_trace(path)
    path.write_text("word_cycle,w0\n0,x\n")
    with pytest.raises(ValueError):
        plots.read_trace(path)
    path.write_text("")
    with pytest.raises(ValueError):
        plots.read_trace(path)
    with pytest.raises(FileNotFoundError):
        plots.read_trace(tmp_path / "missing.csv")


def _model(errors, bits):
    training = type("Training", (), {"word_cycles": 7000})()
    return lane.Model(time=None, pulses=None, gains={}, reference={"instant": 397e-12, "height": 0.026},
                      codes=deck.Codes(weights=[26, 21, -26, -9, 7]), training=training, height=0.0245,
                      width=0.79, margin=0.0057, thresholds=np.array([0.4e-3, -0.2e-3]),
                      long=dict(errors=errors, bits=bits, bound=3.0 / bits))


def test_model_lines_print_the_long_run():
    lines, _ = lane.model_lines(_model(0, 1_000_000), "model_")
    assert "model_long_errors = 0" in lines
    assert "model_long_bits = 1000000" in lines
    assert "model_long_rate_bound = 3.0e-06" in lines
    lines, _ = lane.model_lines(_model(2, 400_000))
    assert "long_errors = 2" in lines and "long_bits = 400000" in lines


def test_long_run_notes_read_back(tmp_path):
    notes = tmp_path / "lane_codes.txt"
    notes.write_text("run tt commit abc\nweights [26] instant_ps 397.20 delay_trim 5\n"
                     "data_thresholds_mv 0.4000 -0.2500 long_errors 3 long_bits 1000000\n")
    long = plots.read_long_run(tmp_path)
    assert long["thresholds"] == pytest.approx([0.4e-3, -0.25e-3])
    assert long["errors"] == 3 and long["bits"] == 1_000_000
    notes.write_text("run tt commit abc\ndata_thresholds_mv 0.4 long_errors 3 long_bits 1000000\n")
    with pytest.raises(ValueError):
        plots.read_long_run(tmp_path)
    notes.write_text("run tt commit abc\ndata_thresholds_mv nan 0.1 long_errors 0 long_bits 10\n")
    with pytest.raises(ValueError):
        plots.read_long_run(tmp_path)
    with pytest.raises(FileNotFoundError):
        plots.read_long_run(tmp_path / "missing")


# bench sources without breakpoints

def _source_run(tmp_path, name, lines, vectors):
    from pufir.spice import read_wrdata, run
    deck_text = "\n".join([f"* {name}", ".param vdd=0.7", *lines, ".tran 1p 1.2n", ".control", "run",
                           f"wrdata {name}.txt " + " ".join(f"v({vector})" for vector in vectors),
                           ".endc", ".end"])
    run(deck_text, tmp_path / name, name)
    return read_wrdata(tmp_path / name / f"{name}.txt", vectors)


def _trapezoids(time, first_rise):
    edge, period = 15e-12, deck.CLOCK_PERIOD
    start = first_rise - edge / 2
    phase = (time - start) % period
    level = np.clip(np.minimum(phase / edge, (period / 2 + edge - phase) / edge), 0, 1)
    return np.where(time < start, 0.0, level)


@pytest.mark.parametrize("breakpoints", [True, False])
def test_bench_clock_trapezoids(tmp_path, breakpoints):
    first_rise = 0.5665e-9
    lines = deck.bench_clock(first_rise, 1.2e-9, breakpoints=breakpoints).splitlines()
    assert any(line.startswith("Bckp") for line in lines) != breakpoints
    data = _source_run(tmp_path, "clock", lines, ["cksp", "cksn"])
    expected = _trapezoids(data["time"], first_rise)
    assert np.abs(data["cksp"] - (0.2 + 0.3 * expected)).max() < 1e-6
    assert np.abs(data["cksn"] - (0.5 - 0.3 * expected)).max() < 1e-6
    assert data["cksp"].max() == pytest.approx(0.5) and data["cksp"].min() == pytest.approx(0.2)


def test_bench_clock_trapezoid_known():
    time = np.array([0.0, 0.5590e-9, 0.5665e-9, 0.574e-9, 0.6e-9, 0.629e-9, 0.6365e-9, 0.66e-9, 0.6915e-9])
    assert _trapezoids(time, 0.5665e-9) == pytest.approx([0, 0, 0.5, 1, 1, 0.5, 0, 0, 0.5])


def test_behavioural_transmitter_follows_the_points(tmp_path):
    points = [(0.0, 0.0), (0.19e-9, 0.0), (0.21e-9, 0.4), (0.4475e-9, 0.4), (0.4675e-9, -0.4),
              (0.6e-9, -0.4), (0.62e-9, 0.4), (1.0e-9, 0.4)]
    text = deck.transmitter(points, breakpoints=False)
    lines = text.split("\n")
    sources = lines[1:lines.index("Rtxp txsp txp 50")]
    assert sources[0] == "Btxp txsp 0 V=pwl(time,"
    data = _source_run(tmp_path, "tx", sources, ["txsp", "txsn"])
    times, values = zip(*points)
    assert np.abs(data["txsp"] - 0.5 * np.interp(data["time"], times, values)).max() < 1e-6
    assert np.abs(data["txsn"] + 0.5 * np.interp(data["time"], times, values)).max() < 1e-6
    with pytest.raises(ValueError):
        deck.transmitter(points[::-1], breakpoints=False)


def test_slice_instance_matches_the_ports():
    text = (ROOT / "spice/pufir_rx.sp").read_text()
    header = re.search(r"^\.subckt pufir_rx (.*?)$((?:\n\+.*$)*)", text, re.M)
    ports = (header.group(1) + header.group(2).replace("\n+", " ")).split()
    codes = deck.Codes(slicer_trims={"sd0": 127, "se0": -100, "sd1": 64, "se1": -1})
    line = deck.slice_instance(codes).splitlines()[-1].split()
    nodes = line[1:-1]
    assert line[-1] == "pufir_rx" and len(nodes) == len(ports) == 104
    for port, node in zip(ports, nodes):
        assert node == {"vss": "0"}.get(port, port) or node == f"c_{port}"
    # ngspice 45 renames a node named like a parameter from the 100th on
    assert not {"vdd", "vss", "0"} & set(nodes[99:])
    levels = codes.pins()
    assert [levels[f"sd0t{bit}"] for bit in range(7, -1, -1)] == [1, 1, 1, 1, 1, 1, 1, 1]
    assert [levels[f"se0t{bit}"] for bit in range(7, -1, -1)] == [0, 1, 1, 0, 0, 1, 0, 0]
    assert [levels[f"sd1t{bit}"] for bit in range(7, -1, -1)] == [1, 1, 0, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        deck.Codes(slicer_trims={"sd0": 128, "se0": 0, "sd1": 0, "se1": 0}).pins()


def test_idle_trim_drains_start_at_the_supply():
    def drains(text):
        assert text == "" or text.startswith(".nodeset ")
        return [int(bit) for bit in re.findall(r"v\(xrx\.xload\.xt(\d)\.td\)=\{vdd\}", text)]

    assert drains(deck.idle_trim_nodesets(deck.Codes())) == [0, 1, 2, 3, 4, 5]
    # -37 is 100101, so bits 1, 3 and 4 are idle whatever the sign
    assert drains(deck.idle_trim_nodesets(deck.Codes(summer_trim=-37))) == [1, 3, 4]
    assert drains(deck.idle_trim_nodesets(deck.Codes(summer_trim=26))) == [0, 2, 5]
    assert deck.idle_trim_nodesets(deck.Codes(summer_trim=63)) == ""

    # the names must reach each bit's source drain through pufir_rx and ffe_load
    rx = (ROOT / "spice/pufir_rx.sp").read_text()
    assert re.search(r"^Xload .* ffe_load\s*$", rx, re.M)
    load = (ROOT / "spice/ffe_load.sp").read_text()
    for bit in range(deck.SUMMER_TRIM_BITS):
        assert re.search(rf"^Xt{bit} outp outn pbias st{bit} st6 sgn vdd vss load_trim ", load, re.M)
    assert re.search(r"^Nsrc td pbias vdd vdd ", load, re.M)
    assert re.search(r"^Nsp outp gp td vdd ", load, re.M) and re.search(r"^Nsn outn gn td vdd ", load, re.M)

import pytest

from pufir import deck, lane, plots


def test_end_stops_named():
    codes = deck.Codes(weights=[31, 31, -31, 30, 0], summer_trim=-63, threshold=62,
                       slicer_trims={"sd0": 63, "se0": 0, "sd1": -62, "se1": 1})
    # the cursor tap is held, so its code is no end stop
    assert lane.end_stops(codes) == ["w0", "w2", "summer_trim", "sd0"]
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

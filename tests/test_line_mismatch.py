import numpy as np
import pytest

from pufir.line_mismatch import figures, mismatched


def line(gain, offset):
    sweep = np.linspace(-0.25, 0.25, 41)
    in0 = sweep / 4
    return sweep, [in0, in0, in0, in0, gain * in0 + offset]


def test_figures_read_offset_and_gain():
    offset, gain = figures(*line(0.9, 0.012))
    assert offset == pytest.approx(0.012, abs=1e-9)
    assert gain == pytest.approx(0.9, rel=1e-6)


def test_figures_keep_the_sign_of_an_inverted_line():
    offset, gain = figures(*line(-0.45, -0.03))
    assert gain == pytest.approx(-0.45, rel=1e-6)
    assert offset == pytest.approx(-0.03, abs=1e-9)


def test_saturated_line_shows_no_gain():
    sweep, nodes = line(1.0, 0.0)
    nodes[4] = np.clip(nodes[4] + 0.4, -0.3, 0.3)
    offset, gain = figures(sweep, nodes)
    assert offset == pytest.approx(0.3)
    assert gain == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("change", ["short", "nan", "four"])
def test_figures_refuse_garbled_sweeps(change):
    sweep, nodes = line(1.0, 0.0)
    if change == "short":
        nodes[2] = nodes[2][:-1]
    elif change == "nan":
        nodes[3] = nodes[3].copy()
        nodes[3][5] = np.nan
    else:
        nodes = nodes[:4]
    with pytest.raises(ValueError):
        figures(sweep, nodes)


def test_every_transistor_gets_its_own_fixed_shift():
    body = (".subckt dly_stage a b\n"
            "N1 a b 0 0 nmos_lvt l=20n nfin=2 asej=1\n"
            "N2 a b 0 0 pmos_lvt l=20n nfin=3\n"
            "R1 a b 1k\n.ends dly_stage")
    first = mismatched(body, "dly_stage", np.random.default_rng(4), 0.011)
    again = mismatched(body, "dly_stage", np.random.default_rng(4), 0.011)
    assert first == again
    assert first.count("delvtrand=") == 2
    assert ".subckt dly_stage_mm " in first and ".ends dly_stage_mm" in first

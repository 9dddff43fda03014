"""Line bench on ideal stand-in stages whose gain and compression are known."""

import math

import pytest

from pufir import spice
from test_tap_benches import BIAS, TERM, TERM_THIRD, capacitance_tap, run_bench


def stage(gain, cubic):
    """Differential output gain*d + cubic*d^3 around 0.55 V, with the loop nodes that the bench's nodesets name."""
    return f"""
.subckt dly_stage inp inn outp outn trim3 trim2 trim1 trim0 nbias vdd vss
Bd d vss v=v(inp)-v(inn)
Bp outp vss v=0.55+0.5*({gain}*v(d)+({cubic})*v(d)*v(d)*v(d))
Bn outn vss v=0.55-0.5*({gain}*v(d)+({cubic})*v(d)*v(d)*v(d))
Rvctl vctl vss 1k
Roe1p oe1p vss 1k
Roe1n oe1n vss 1k
Roe2p oe2p vss 1k
Roe2n oe2n vss 1k
.ends dly_stage
"""


def line_output(level, gain, cubic, stages=4):
    for _ in range(stages):
        level = gain * level + cubic * level ** 3
    return level


# dummy gate fins as a plain capacitance on each line node
DUMMY = """
.subckt tap_dummy inp inn vss dummy_fins=8
Cp inp vss 1f
Cn inn vss 1f
.ends tap_dummy
"""


def cells(gain, cubic, term=TERM):
    return term + stage(gain, cubic) + BIAS + capacitance_tap() + DUMMY


def test_linear_line_reads_no_compression(tmp_path):
    figures = run_bench(tmp_path, "line_gain.sp", cells(0.97, 0))
    assert figures["stage_gain_min"] == pytest.approx(0.97, rel=1e-4)
    assert figures["line_gain"] == pytest.approx(0.97 ** 4, rel=1e-4)
    assert figures["in0_over_pad"] == pytest.approx(0.25, rel=1e-4)
    # 1.1 times +-200 mV at the pads, a quarter of it at in0
    assert figures["pad_swing_mv"] == pytest.approx(220, rel=1e-3)
    assert figures["in0_swing_mv"] == pytest.approx(55, rel=1e-3)
    assert figures["line_compression_db"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("cubic", [-20.0, 20.0])
def test_line_compression_from_in0(tmp_path, cubic):
    figures = run_bench(tmp_path, "line_gain.sp", cells(0.97, cubic))
    expected = 20 * math.log10(0.97 ** 4 * 0.055 / line_output(0.055, 0.97, cubic))
    assert figures["line_compression_db"] == pytest.approx(expected, abs=0.01)
    assert abs(expected) > 0.5


def test_line_compression_follows_the_termination(tmp_path):
    figures = run_bench(tmp_path, "line_gain.sp", cells(0.97, -20.0, TERM_THIRD))
    full = 0.22 / 3
    assert figures["in0_swing_mv"] == pytest.approx(full * 1e3, rel=1e-3)
    expected = 20 * math.log10(0.97 ** 4 * full / line_output(full, 0.97, -20.0))
    assert figures["line_compression_db"] == pytest.approx(expected, abs=0.01)


def test_line_missing_stage_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "line_gain.sp", TERM + BIAS + capacitance_tap() + DUMMY)

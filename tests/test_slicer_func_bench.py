"""Slicer function bench, run on an ideal comparator whose trip points are known."""

import pytest

import test_tap_benches as tap_benches
from pufir import spice

# The trip searches' cell, in mV. Trip points of the stand-ins sit a quarter or half cell off the
# searches' grid, so that no step lands within the comparator's own 10 uV.
RESOLUTION = 0.7e3 / 2**12


def cells(count):
    return f"{count * RESOLUTION:.9f}m"


def comparator(offset=cells(0.5), lsb=cells(12), carry="0", step=cells(24)):
    """Decides the sign of the input less the trip point offset + lsb*code (+carry from code 64)
    + the threshold DAC's step*code, within 10 uV, behind 1 ps."""
    return f"""
.subckt thr_dac s b5 b4 b3 b2 b1 b0 thp thn vdd vss
Bm m vss v=((v(b5)>v(vdd)/2)*32+(v(b4)>v(vdd)/2)*16+(v(b3)>v(vdd)/2)*8+(v(b2)>v(vdd)/2)*4+(v(b1)>v(vdd)/2)*2+(v(b0)>v(vdd)/2))*(v(s)>v(vdd)/2?1:-1)
Bp thp vss v=0.3+{step}*v(m)/2
Bn thn vss v=0.3-{step}*v(m)/2
.ends thr_dac

.subckt slicer inp inn thp thn ck outp outn t7 t6 t5 t4 t3 t2 t1 t0 vdd vss
Bmag mag vss v=(v(t6)>v(vdd)/2)*64+(v(t5)>v(vdd)/2)*32+(v(t4)>v(vdd)/2)*16+(v(t3)>v(vdd)/2)*8+(v(t2)>v(vdd)/2)*4+(v(t1)>v(vdd)/2)*2+(v(t0)>v(vdd)/2)
Btrim trim vss v=(v(t7)>v(vdd)/2?-1:1)*({lsb}*v(mag)+{carry}*(v(t6)>v(vdd)/2))
Bo o vss v=v(vdd)/2*(1+tanh((v(inp)-v(inn)-{offset}-v(trim)-v(thp)+v(thn))/10u))
Ro o outp 1k
Co outp vss 1f
Bon on vss v=v(vdd)-v(o)
Ron on outn 1k
Con outn vss 1f
Rxa ck xa 1k
Cxa xa vss 1f
.ends slicer
"""


def run_bench(tmp_path, cells):
    return tap_benches.run_bench(tmp_path, "slicer_func.sp", cells)


def test_linear_trim_and_threshold(tmp_path):
    figures = run_bench(tmp_path, comparator(offset=cells(3.5), lsb=cells(12), step=cells(24)))
    assert figures["trim_offset0_mv"] == pytest.approx(3.5 * RESOLUTION, abs=0.01)
    assert figures["trim_lsb_mv"] == pytest.approx(12 * RESOLUTION, abs=0.01)
    assert figures["trim_msb_step_mv"] == pytest.approx(12 * RESOLUTION, abs=0.01)
    assert figures["trim_step_mv"] == pytest.approx(12 * RESOLUTION, abs=0.01)
    assert figures["trim_range_mv"] == pytest.approx(127 * 12 * RESOLUTION, abs=0.01)
    assert figures["thr_full_scale_mv"] == pytest.approx(63 * 24 * RESOLUTION, abs=0.01)
    assert figures["thr_step_mv"] == pytest.approx(24 * RESOLUTION, abs=0.01)
    assert figures["thr_mean_step_mv"] == pytest.approx(24 * RESOLUTION, abs=0.01)


# A 30 mV carry puts codes 64 and 127 cells away from where the codes before them point.
def test_carry_far_from_the_estimate(tmp_path):
    figures = run_bench(tmp_path, comparator(offset=cells(0.5), lsb=cells(12), carry=cells(176)))
    assert figures["trim_msb_step_mv"] == pytest.approx(188 * RESOLUTION, abs=0.01)
    assert figures["trim_range_mv"] == pytest.approx((127 * 12 + 176) * RESOLUTION, abs=0.01)
    assert figures["trim_lsb_mv"] == pytest.approx(12 * RESOLUTION, abs=0.01)


def test_negative_trim_step(tmp_path):
    figures = run_bench(tmp_path, comparator(offset=cells(0.5), lsb=cells(-9)))
    assert figures["trim_lsb_mv"] == pytest.approx(-9 * RESOLUTION, abs=0.01)
    assert figures["trim_step_mv"] == pytest.approx(-9 * RESOLUTION, abs=0.01)


# The alternating input, differential peak against the offset, decides only when it passes the offset.
@pytest.mark.parametrize("offset, least", [(cells(0.25), 0.0506), (cells(2.5), 2.5 * RESOLUTION),
                                           (cells(-11.5), 11.5 * RESOLUTION)])
def test_minimum_input(tmp_path, offset, least):
    figures = run_bench(tmp_path, comparator(offset=offset))
    assert figures["min_input_mv"] == pytest.approx(least, rel=0.015)


def test_missing_threshold_dac_fails(tmp_path):
    cells = comparator().split(".ends thr_dac", 1)[1]
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, cells)

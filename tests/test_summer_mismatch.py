import math

import pytest

from pufir import summer_mismatch as bench

LOAD = """.subckt ffe_load_mm outp outn pbias vdd vss
Nccb outn outp cct vss nmos_slvt l=20n nfin=16
Ncca outp outn cct vss nmos_slvt l=20n nfin=16
Ncctail cct nbc vss vss nmos_lvt l=20n nfin=16
Nbp0 outp cmfb vdd vdd pmos_slvt l=20n nfin=12
.ends ffe_load_mm"""


def run_figures(ratio_cold=0.5, ratio_hot=0.4, offsets=(0.002, 0.001), drift=0.0):
    found = {}
    for temperature, ratio, offset in zip(bench.TEMPERATURES, (ratio_cold, ratio_hot), offsets):
        positive = 3e-3
        found.update({f"positive_{temperature}": positive, f"net_{temperature}": positive * (1 - ratio),
                      f"offset_{temperature}": offset, f"drift_{temperature}": drift})
    return found


def test_pair_devices_are_the_ones_on_the_outputs():
    assert bench.pair_devices(LOAD) == [("Nccb", "outp"), ("Ncca", "outn")]
    held = bench.gates_held(LOAD)
    assert "Nccb outn gate_nccb cct" in held and "Ncca outp gate_ncca cct" in held
    assert "Ncctail cct nbc vss" in held


def test_trim_levels():
    assert bench.trim_levels(5) == {"st6": 1, "st5": 0, "st4": 0, "st3": 0, "st2": 1, "st1": 0, "st0": 1}
    assert bench.trim_levels(-63)["st6"] == 0 and bench.trim_levels(-63)["st5"] == 1
    with pytest.raises(ValueError):
        bench.trim_levels(64)


def test_ratio_from_the_held_and_free_conductance():
    seed = bench.seed_figures(run_figures(0.5, 0.4))
    assert seed[0]["ratio"] == pytest.approx(0.5)
    assert seed[100]["ratio"] == pytest.approx(0.4)
    assert seed[0]["offset"] == pytest.approx(0.002)


def test_broken_runs_fail():
    found = run_figures()
    del found["net_100"]
    with pytest.raises(ValueError):
        bench.seed_figures(found)
    with pytest.raises(ValueError):
        bench.seed_figures({**run_figures(), "positive_0": math.nan})
    with pytest.raises(ValueError):
        bench.seed_figures(run_figures(drift=1e-3))
    with pytest.raises(ValueError):
        bench.figures("offset_0 = x1")


def test_summary_picks_the_worst_in_either_order():
    low = bench.seed_figures(run_figures(0.3, 0.2, (0.003, -0.004)))
    high = bench.seed_figures(run_figures(0.2, 0.55, (0.0, 0.0)))
    for seeds in ({1: low, 2: high}, {1: high, 2: low}):
        summary = bench.summarise(seeds, reach=0.05)
        assert summary["cc_ratio_seeds"] == pytest.approx(0.55)
        assert summary["cc_ratio_worst_temp"] == 100
        assert summary["summer_offset_max_mv"] == pytest.approx(4.0)
        sigma = math.sqrt((0.003 ** 2 + 0.004 ** 2) / 4)
        assert summary["summer_offset_sigma_mv"] == pytest.approx(sigma * 1e3)
        assert summary["summer_trim_reach_ratio"] == pytest.approx(0.05 / sigma)
    with pytest.raises(ValueError):
        bench.summarise({1: low}, reach=0.05)


def test_sized_tap_sets_the_defaults():
    netlist = ".subckt ffe_tap inp inn wp wn outp outn nbias vdd vss tail_fins=90 pair_fins=24 quad_fins=40\n.ends ffe_tap\n"
    sized = bench.sized_tap(netlist, 0)
    assert sized.splitlines()[0].endswith(bench.tap_size(0))
    assert "tail_fins=90" not in sized
    with pytest.raises(ValueError):
        bench.sized_tap(".subckt ffe_load a b\n.ends\n", 0)

"""Tap, summer and tap-transfer benches, run on ideal stand-ins whose answers are known."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pufir import spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"

BIAS = """
.subckt bias iref nb_dly nb_tap nb_clk pb_sum vdd vss
Rref iref vss 10k
Rdly nb_dly vss 10k
Rtap nb_tap vss 10k
Rclk nb_clk vss 10k
Rsum pb_sum vss 10k
.ends bias
"""

# wp-wn = 0.2 V times the signed code over full scale, s high for positive
WDAC = """
.subckt wdac s b4 b3 b2 b1 b0 wp wn vdd vss
Bm m vss v=((v(b4)>v(vdd)/2)*16+(v(b3)>v(vdd)/2)*8+(v(b2)>v(vdd)/2)*4+(v(b1)>v(vdd)/2)*2+(v(b0)>v(vdd)/2))/31*(v(s)>v(vdd)/2?1:-1)
Bp wp vss v=0.4+0.1*v(m)
Bn wn vss v=0.4-0.1*v(m)
.ends wdac
"""

# 37.5 + 12.5 ohm a side to a fixed vtt
TERM = """
.subckt rx_term padp padn inp inn vtt vdd vss
Rtp padp inp 37.5
Rbp inp vtt 12.5
Rtn padn inn 37.5
Rbn inn vtt 12.5
Vt vtt vss 0.6
.ends rx_term
"""

# a line whose common mode is 0.55 V whatever its input
LINE = """
.subckt dly_stage inp inn outp outn trim3 trim2 trim1 trim0 nbias vdd vss
Vp outp vss 0.55
Vn outn vss 0.55
.ends dly_stage
"""

FRONT = TERM + LINE

# the same with a third of the pad swing at inp/inn
TERM_THIRD = TERM.replace("padp inp 37.5", "padp inp 33.333333").replace("inp vtt 12.5", "inp vtt 16.666667").replace(
    "padn inn 37.5", "padn inn 33.333333").replace("inn vtt 12.5", "inn vtt 16.666667")

# four slicers at 1.5 fF an input make the summer's 6 fF a side
SLICERS = """
.subckt slicer inp inn thp thn ck outp outn trm7 trm6 trm5 trm4 trm3 trm2 trm1 trm0 vdd vss
Cp inp vss 1.5f
Cn inn vss 1.5f
Rp outp vss 1k
Rn outn vss 1k
.ends slicer
.subckt thr_dac s b5 b4 b3 b2 b1 b0 thp thn vdd vss
Rp thp vss 1k
Rn thn vss 1k
.ends thr_dac
"""

# The stand-in's cross-coupled pair, four units a side as in the load, is held off, so it reads a
# ratio of zero.
PAIR_OFF = "".join(
    f"\nNcc{side}{unit} {drain} vss vss vss nmos_slvt l=20n nfin=1 asej={{1*1.46e-15}} adej={{1*1.46e-15}} "
    "psej={1*1.08e-07} pdej={1*1.08e-07}"
    for side, drain in (("a", "outp"), ("b", "outn")) for unit in range(4)) + "\n"


def load(extra=PAIR_OFF):
    return f"""
.subckt ffe_load outp outn pbias st6 st5 st4 st3 st2 st1 st0 vdd vss
Rp vdd outp 1k
Rn vdd outn 1k
Cp outp vss 20f
Cn outn vss 20f
{extra}
.ends ffe_load
"""


LOAD = load()


def capacitance_tap(extra=""):
    """2 fF at each input and 5 fF at each output, plus switched capacitors that follow the weight."""
    return f"""
.subckt ffe_tap inp inn wp wn outp outn nbias vdd vss tail_fins=90 pair_fins=24 quad_fins=40
Cip inp vss 2f
Cin inn vss 2f
Cop outp vss 5f
Con outn vss 5f
Iop outp vss 50u
Ion outn vss 50u
{extra}
.ends ffe_tap
"""


def switched(port, farads, name, control_plus, control_minus, threshold):
    """A capacitor on port that counts while v(control_plus)-v(control_minus) exceeds threshold.

    Its far end follows the port when the condition is false, so it then carries no current."""
    return (f"B{name} x{name} vss v=(1-((v({control_plus})-v({control_minus}))>{threshold}))*v({port})\n"
            f"C{name} {port} x{name} {farads}\n")


def transfer_tap(cubic, sign=1, tail="0.1"):
    """Differential output w*v + cubic*v^3 volts into the 1 kohm stand-in load, w the weight over full scale."""
    return f"""
.subckt ffe_tap inp inn wp wn outp outn nbias vdd vss tail_fins=90 pair_fins=24 quad_fins=40
Bw w vss v=(v(wp)-v(wn))/0.2
Bg g vss v={sign}*(v(w)*(v(inp)-v(inn))+({cubic})*(v(inp)-v(inn))*(v(inp)-v(inn))*(v(inp)-v(inn)))
Bp outp vss i=50u-0.5m*v(g)
Bn outn vss i=50u+0.5m*v(g)
Btail tail vss v={tail}
Bca ca vss v=0.25
Bcb cb vss v=0.3
.ends ffe_tap
"""


def bench_deck(tmp_path, bench, cells, edit=None):
    spice.write_header(tmp_path / "header.spice", "tt")
    (tmp_path / "cells.spice").write_text(cells)
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    if edit:
        old, new = edit
        assert old in body
        body = body.replace(old, new)
    return f"{title}\n.include {tmp_path}/header.spice\n.include {tmp_path}/cells.spice\n{body}"


def figures_of(log):
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_bench(tmp_path, bench, cells):
    """Runs a bench at tt on the given cells and returns its figures."""
    log = spice.run(bench_deck(tmp_path, bench, cells), tmp_path, bench.removesuffix(".sp"))
    return figures_of(log)


def run_unchecked(tmp_path, bench, cells, edit=None):
    """Runs a bench at tt as signoff would, keeping whatever it prints after a failed analysis or
    measurement, and returns its figures and its log."""
    (tmp_path / ".spiceinit").write_text(spice.spiceinit())
    (tmp_path / "run.sp").write_text(bench_deck(tmp_path, bench, cells, edit))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    return figures_of(log), log


# tap bench: capacitance change with sign

def test_tap_symmetric_reads_zero(tmp_path):
    figures = run_bench(tmp_path, "tap.sp", FRONT + BIAS + WDAC + LOAD + capacitance_tap())
    assert figures["cin_change_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["cout_change_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["tap_cin_fs_ff"] == pytest.approx(2.0, rel=1e-3)
    assert figures["tap_cout_fs_ff"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("port, figure, base", [("inp", "cin_change_pct", 2.0), ("inn", "cin_change_pct", 2.0),
                                                ("outp", "cout_change_pct", 5.0), ("outn", "cout_change_pct", 5.0)])
@pytest.mark.parametrize("positive", [True, False])
def test_tap_one_sided_capacitance(tmp_path, port, figure, base, positive):
    plus, minus = ("wp", "wn") if positive else ("wn", "wp")
    extra = switched(port, "0.1f", "a", plus, minus, 0.001)
    figures = run_bench(tmp_path, "tap.sp", FRONT + BIAS + WDAC + LOAD + capacitance_tap(extra))
    assert figures[figure] == pytest.approx(100 * 0.1 / (base + 0.05), rel=1e-3)


def window(port, farads, name, low, high):
    """A capacitor on port that counts while low < v(wp)-v(wn) < high."""
    inside = f"((v(wp)-v(wn))>{low})*((v(wp)-v(wn))<{high})"
    return (f"B{name} x{name} vss v=(1-{inside})*v({port})\n"
            f"C{name} {port} x{name} {farads}\n")


@pytest.mark.parametrize("low, high", [(0.2, 0.1), (0.1, 0.2)])
def test_tap_worst_over_magnitudes(tmp_path, low, high):
    # one capacitor for magnitudes 1 to 15, the other for 16 to 31 (wp-wn above 0.1 V)
    extra = window("inp", f"{low}f", "a", 0.001, 0.1) + window("inp", f"{high}f", "b", 0.1, 1.0)
    figures = run_bench(tmp_path, "tap.sp", FRONT + BIAS + WDAC + LOAD + capacitance_tap(extra))
    step = max(low, high)
    assert figures["cin_change_pct"] == pytest.approx(100 * step / (2 + step / 2), rel=1e-3)


@pytest.mark.parametrize("first, second", [("inp", "inn"), ("inn", "inp")])
def test_tap_worst_over_ports(tmp_path, first, second):
    extra = switched(first, "0.3f", "a", "wp", "wn", 0.001) + switched(second, "0.1f", "b", "wp", "wn", 0.001)
    figures = run_bench(tmp_path, "tap.sp", FRONT + BIAS + WDAC + LOAD + capacitance_tap(extra))
    assert figures["cin_change_pct"] == pytest.approx(100 * 0.3 / 2.15, rel=1e-3)


def level_tap(low, high):
    """The capacitance tap with 0.1 fF more on inp while its input common mode lies between low and high."""
    inside = f"(((v(inp)+v(inn))/2)>{low})*(((v(inp)+v(inn))/2)<{high})"
    return capacitance_tap(f"Bl xl vss v=(1-{inside})*v(inp)\nCl inp xl 0.1f\n")


@pytest.mark.parametrize("level, counted", [(0.55, True), (0.62, False)])
def test_tap_sits_at_the_line_level(tmp_path, level, counted):
    # 0.62 V is vdd - 0.08 at tt, the fixed level that the bench once used
    line = LINE.replace("0.55", f"{level}")
    figures = run_bench(tmp_path, "tap.sp", TERM + line + BIAS + WDAC + LOAD + level_tap(0.53, 0.57))
    assert figures["tap_line_cm_v"] == pytest.approx(level, abs=1e-6)
    assert figures["tap_cin_fs_ff"] == pytest.approx(2.1 if counted else 2.0, rel=1e-3)
    assert figures["cin_change_pct"] == pytest.approx(0, abs=1e-3)


# The internal node's logarithm has no value at magnitude 17 of either sign (wp-wn = +-0.1097 V),
# so the operating point and the AC runs fail there and nowhere else.
FAILING_STEP = "Bf xf vss v=ln(1-2*(abs(abs(v(wp)-v(wn))-0.1097)<0.002))\nRf xf vss 1k\n"


def test_tap_step_that_fails_leaves_no_figure(tmp_path):
    figures, log = run_unchecked(tmp_path, "tap.sp", FRONT + BIAS + WDAC + LOAD + capacitance_tap(FAILING_STEP))
    assert re.search(r"code 17: [0-7] of 8 capacitances measured", log)
    assert "only 31 of 32 magnitudes measured" in log
    assert "cin_change_pct" not in figures
    assert "cout_change_pct" not in figures
    assert figures["tap_cin_fs_ff"] == pytest.approx(2.0, rel=1e-3)


def test_tap_missing_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "tap.sp", TERM + BIAS + WDAC + LOAD + capacitance_tap())


def test_tap_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "tap.sp", FRONT + BIAS + LOAD + capacitance_tap())


# tap bench: weight against magnitude

def gain_tap(sign=1):
    """The capacitance tap with sign * 1 mS * w of differential transconductance, half of it into each
    output, w the weight over full scale."""
    return capacitance_tap(
        f"Gop outp vss value={{{sign}*0.5m*(v(wp)-v(wn))/0.2*(v(inp)-v(inn))}}\n"
        f"Gon outn vss value={{-{sign}*0.5m*(v(wp)-v(wn))/0.2*(v(inp)-v(inn))}}\n")


# bits 2 and 4 of the stand-in DAC take each other's place
WDAC_SWAPPED = WDAC.replace("(v(b4)>v(vdd)/2)*16", "(v(b4)>v(vdd)/2)*4").replace(
    "(v(b2)>v(vdd)/2)*4", "(v(b2)>v(vdd)/2)*16", 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_tap_weight_monotonic(tmp_path, sign):
    figures = run_bench(tmp_path, "tap.sp", FRONT + BIAS + WDAC + LOAD + gain_tap(sign))
    assert figures["weight_steps_down"] == 0
    # 0.5 mS into outp at full scale, whatever the sign of the tap. The stand-in summer's pole sits
    # near 8 GHz, so a part of the current returns through the tap's own 5 fF and the real part
    # reads about 9 % low.
    assert figures["tap_weight_fs_us"] == pytest.approx(457.5, rel=0.01)


def test_tap_weight_swapped_bits_step_down(tmp_path):
    # the swap gives 19 at code 7 and 8 at code 8, 27 and 4 at 15 and 16, 23 and 12 at 23 and 24
    assert "(v(b4)>v(vdd)/2)*4+" in WDAC_SWAPPED and "(v(b2)>v(vdd)/2)*16" in WDAC_SWAPPED
    figures, log = run_unchecked(tmp_path, "tap.sp", FRONT + BIAS + WDAC_SWAPPED + LOAD + gain_tap())
    assert figures["weight_steps_down"] == 3
    assert [int(code) for code in re.findall(r"code (\d+): weight not above", log)] == [8, 16, 24]


def test_tap_weight_flat_counts_every_step(tmp_path):
    # a tap whose output does not follow the weight gives no step up at all
    figures = run_bench(tmp_path, "tap.sp", FRONT + BIAS + WDAC + LOAD + capacitance_tap())
    assert figures["weight_steps_down"] == 31


def test_tap_weight_failing_step_leaves_no_figure(tmp_path):
    figures, log = run_unchecked(tmp_path, "tap.sp", FRONT + BIAS + WDAC + LOAD + gain_tap())
    assert "weight_steps_down" in figures
    cells = FRONT + BIAS + WDAC + LOAD + capacitance_tap(FAILING_STEP)
    figures, log = run_unchecked(tmp_path, "tap.sp", cells)
    assert "weight_steps_down" not in figures


# summer bench: common mode, swing, pole

def test_summer_known_answers(tmp_path):
    figures = run_bench(tmp_path, "summer.sp", FRONT + SLICERS + BIAS + WDAC + LOAD + transfer_tap(0))
    # five taps at 50 uA a side into 1 kohm
    assert figures["sum_cm_v"] == pytest.approx(0.70 - 5 * 50e-6 * 1e3, abs=1e-4)
    assert figures["sum_swing_fs_mv"] == pytest.approx(50, rel=1e-3)
    assert figures["sum_swing_all_mv"] == pytest.approx(250, rel=1e-3)
    assert figures["tap_tail_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["tap_gain_fs"] == pytest.approx(1.0, rel=1e-3)
    # 20 fF of stand-in load and 6 fF of slicers behind 1 kohm
    assert figures["sum_pole_ghz"] == pytest.approx(1 / (2 * math.pi * 1e3 * 26e-15) / 1e9, rel=0.01)
    assert figures["head_quad_v"] == pytest.approx(figures["sum_cm_v"] - 0.25, abs=1e-4)
    assert figures["head_pair_v"] == pytest.approx(0.15, abs=1e-4)
    assert figures["head_tail_v"] == pytest.approx(0.1, abs=1e-4)
    # the taps sit at the line's and the termination's own common modes
    assert figures["line_cm_v"] == pytest.approx(0.55, abs=1e-4)
    assert figures["vtt_v"] == pytest.approx(0.6, abs=1e-4)
    # tap 0 at full scale from the pads, through a quarter
    assert figures["term_ratio"] == pytest.approx(0.25, rel=1e-3)
    assert figures["pad_gain_fs"] == pytest.approx(0.25, rel=1e-3)


# The stand-in tail sits 0.3 V under the higher lower-pair gate, so 0.1 V at midscale and 0.2 V at
# full scale, and moves with the tap's input common mode, which is 0.05 V higher at tap 0.
HEADROOM_TAIL = "max(v(wp),v(wn))-0.3+{slope}*((v(inp)+v(inn))/2-0.55)"


@pytest.mark.parametrize("slope, lowest", [(1.0, 0.1), (-1.0, 0.05)])
def test_summer_tail_headroom_at_midscale(tmp_path, slope, lowest):
    tap = transfer_tap(0, tail=HEADROOM_TAIL.format(slope=slope))
    figures = run_bench(tmp_path, "summer.sp", FRONT + SLICERS + BIAS + WDAC + LOAD + tap)
    assert figures["head_tail_v"] == pytest.approx(0.2, abs=1e-4)
    assert figures["head_tail_mid_v"] == pytest.approx(lowest, abs=1e-4)


def test_summer_tail_headroom_needs_midscale(tmp_path):
    offset = WDAC.replace("v=0.4+0.1*v(m)", "v=0.4025+0.1*v(m)").replace("v=0.4-0.1*v(m)", "v=0.3975-0.1*v(m)")
    tap = transfer_tap(0, tail=HEADROOM_TAIL.format(slope=0))
    figures = run_bench(tmp_path, "summer.sp", FRONT + SLICERS + BIAS + offset + LOAD + tap)
    assert "head_tail_mid_v" not in figures
    assert figures["head_tail_v"] == pytest.approx(0.2025, abs=1e-4)


def test_summer_reads_the_termination_ratio(tmp_path):
    figures = run_bench(tmp_path, "summer.sp", TERM_THIRD + LINE + SLICERS + BIAS + WDAC + LOAD + transfer_tap(0))
    assert figures["term_ratio"] == pytest.approx(1 / 3, rel=1e-3)
    assert figures["pad_gain_fs"] == pytest.approx(1 / 3, rel=1e-3)
    # every tap follows in0 in the window with every tap, so each carries a third of the pad swing
    assert figures["sum_swing_all_mv"] == pytest.approx(5 * 200 / 3, rel=1e-3)
    assert figures["sum_swing_fs_mv"] == pytest.approx(50, rel=1e-3)


def test_summer_inverted_tap_reads_negative(tmp_path):
    figures = run_bench(tmp_path, "summer.sp", FRONT + SLICERS + BIAS + WDAC + LOAD + transfer_tap(0, sign=-1))
    assert figures["sum_swing_fs_mv"] == pytest.approx(-50, rel=1e-3)


# summer bench: cross-coupled pair and large signal

def test_summer_linear_load_keeps_its_gain(tmp_path):
    figures = run_bench(tmp_path, "summer.sp", FRONT + SLICERS + BIAS + WDAC + LOAD + transfer_tap(0))
    assert figures["cc_ratio"] == pytest.approx(0, abs=1e-3)
    assert figures["cc_ratio_cold"] == pytest.approx(0, abs=1e-3)
    # eight held-off units leak a little more at 100 C
    assert figures["cc_ratio_hot"] == pytest.approx(0, abs=2e-3)
    assert figures["sum_gain_db_drop"] == pytest.approx(0, abs=0.01)
    assert figures["cc_sweep_monotonic"] == 1
    # 1.1 times 250 mV across 1 kohm a side around 0.45 V, the stand-in quads' sources at 0.3 V
    assert figures["head_bleeder_high_v"] == pytest.approx(0.70 - 0.45 - 0.1375, abs=1e-3)
    assert figures["head_quad_low_v"] == pytest.approx(0.45 - 0.1375 - 0.3, abs=1e-3)


def test_summer_cubic_load_compresses(tmp_path):
    # 0.5 mS across the summer plus k*v^3. The five taps' 125 uA then swing it less than 250 mV,
    # and the secant at 1.1 times that swing is read against 0.5 mS.
    k = 1.7124e-3
    cubic = f"Bcubic outp outn i={k}*(v(outp)-v(outn))*(v(outp)-v(outn))*(v(outp)-v(outn))"
    swing = min(root.real for root in np.roots([k, 0, 0.5e-3, -125e-6]) if abs(root.imag) < 1e-12)
    expected = 20 * math.log10(1 + k * (1.1 * swing) ** 2 / 0.5e-3)
    figures = run_bench(tmp_path, "summer.sp", FRONT + SLICERS + BIAS + WDAC + load(PAIR_OFF + cubic) + transfer_tap(0))
    assert figures["sum_swing_all_mv"] == pytest.approx(swing * 1e3, rel=2e-3)
    assert figures["sum_gain_db_drop"] == pytest.approx(expected, abs=0.02)
    assert expected > 1.2
    assert figures["cc_sweep_monotonic"] == 1


@pytest.mark.parametrize("amplitude, monotonic", [(20e-6, 1), (40e-6, 0)])
def test_summer_negative_slope_is_not_monotonic(tmp_path, amplitude, monotonic):
    # a saturating negative conductance of amplitude/50 mV against the 0.5 mS of the load
    negative = f"Bneg outp outn i=-{amplitude}*tanh((v(outp)-v(outn))/0.05)"
    figures, log = run_unchecked(tmp_path, "summer.sp", FRONT + SLICERS + BIAS + WDAC + load(PAIR_OFF + negative) + transfer_tap(0))
    assert figures["cc_sweep_monotonic"] == monotonic
    # a latched summer has no slope at zero to hold its gain against
    assert ("sum_gain_db_drop" in figures) == bool(monotonic)


def test_summer_pair_gm_against_the_net_conductance(tmp_path):
    # one pair device conducting; the ratio must follow its gm against 0.5 mS a side less that gm
    pair = PAIR_OFF.replace("Ncca0 outp vss vss vss", "Ncca0 outp outn vss vss")
    figures, log = run_unchecked(tmp_path, "summer.sp", FRONT + SLICERS + BIAS + WDAC + load(pair) + transfer_tap(0))
    assert 0.05 < figures["cc_ratio"] < 1


def test_summer_missing_pair_leaves_no_ratio(tmp_path):
    figures, log = run_unchecked(tmp_path, "summer.sp", FRONT + SLICERS + BIAS + WDAC + load("") + transfer_tap(0))
    assert "cc_ratio" not in figures
    assert "cc_ratio_cold" not in figures
    assert "cc_ratio_hot" not in figures


def test_summer_missing_slicer_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "summer.sp", FRONT + BIAS + WDAC + LOAD + transfer_tap(0))


def test_summer_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "summer.sp", FRONT + SLICERS + BIAS + LOAD + transfer_tap(0))


# tap transfer bench: deviation from linear

def expected_deviation(weight, cubic, amplitude):
    small = weight + cubic * 1e-6
    return 20 * math.log10((weight + cubic * amplitude ** 2) / small)


def test_transfer_linear_reads_zero(tmp_path):
    figures = run_bench(tmp_path, "tap_transfer.sp", FRONT + BIAS + WDAC + LOAD + transfer_tap(0))
    assert figures["tr_dev_worst_db"] == pytest.approx(0, abs=1e-4)
    assert figures["tr_m16_gain"] == pytest.approx(16 / 31, rel=1e-3)
    assert figures["tr_m31_gain"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("cubic", [2.0, -2.0])
def test_transfer_worst_at_small_code(tmp_path, cubic):
    figures = run_bench(tmp_path, "tap_transfer.sp", FRONT + BIAS + WDAC + LOAD + transfer_tap(cubic))
    for code in (3, 16, 31):
        for name, amplitude in (("half", 0.0275), ("full", 0.055)):
            expected = expected_deviation(code / 31, cubic, amplitude)
            assert figures[f"tr_m{code}_{name}_db"] == pytest.approx(expected, abs=2e-4)
    assert figures["tr_dev_worst_db"] == pytest.approx(abs(expected_deviation(3 / 31, cubic, 0.055)), abs=2e-4)


@pytest.mark.parametrize("cubic", [2.0, -2.0])
def test_transfer_amplitude_follows_the_termination(tmp_path, cubic):
    figures = run_bench(tmp_path, "tap_transfer.sp", TERM_THIRD + LINE + BIAS + WDAC + LOAD + transfer_tap(cubic))
    full = 1.1 * 0.2 / 3
    assert figures["tr_term_ratio"] == pytest.approx(1 / 3, rel=1e-3)
    assert figures["tr_amplitude_mv"] == pytest.approx(full * 1e3, rel=1e-3)
    for code in (3, 16, 31):
        assert figures[f"tr_m{code}_full_db"] == pytest.approx(expected_deviation(code / 31, cubic, full), abs=2e-4)
        assert figures[f"tr_m{code}_half_db"] == pytest.approx(expected_deviation(code / 31, cubic, full / 2), abs=2e-4)
    assert figures["tr_dev_worst_db"] == pytest.approx(abs(expected_deviation(3 / 31, cubic, full)), abs=2e-4)


def test_transfer_worst_at_full_scale(tmp_path):
    # a cubic term growing as w^3 makes full scale the worst code
    figures = run_bench(tmp_path, "tap_transfer.sp", FRONT + BIAS + WDAC + LOAD + transfer_tap("4*v(w)*v(w)*v(w)"))
    assert figures["tr_dev_worst_db"] == pytest.approx(expected_deviation(1.0, 4.0, 0.055), abs=2e-4)
    assert figures["tr_m3_full_db"] < figures["tr_m31_full_db"]


def test_transfer_read_outside_the_sweep_leaves_no_figure(tmp_path):
    # the sweep ends short of the full amplitude, so the reads at +-full fail on every code
    short = ("let sweep = 1.2*full", "let sweep = 0.9*full")
    figures, log = run_unchecked(tmp_path, "tap_transfer.sp", FRONT + BIAS + WDAC + LOAD + transfer_tap(2.0), short)
    assert "failed" in log
    assert re.search(r"code 16: [0-7] of 8 results measured", log)
    assert "only 0 of 3 codes measured" in log
    assert "tr_dev_worst_db" not in figures
    assert "tr_m16_full_db" not in figures


def test_transfer_as_run_unchecked_gives_the_figure(tmp_path):
    figures, _ = run_unchecked(tmp_path, "tap_transfer.sp", FRONT + BIAS + WDAC + LOAD + transfer_tap(2.0))
    assert figures["tr_dev_worst_db"] == pytest.approx(abs(expected_deviation(3 / 31, 2.0, 0.055)), abs=2e-4)


def test_transfer_missing_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "tap_transfer.sp", TERM + BIAS + WDAC + LOAD + transfer_tap(0))


def test_transfer_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "tap_transfer.sp", FRONT + BIAS + WDAC + transfer_tap(0))

import numpy as np
import pytest

from pufir import prbs, spice


def test_prbs7_recurrence_and_period():
    bits = prbs.prbs7(300)
    assert list(bits[:8]) == [1, 1, 1, 1, 1, 1, 1, 0]
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    assert np.array_equal(bits[127:254], bits[:127])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(np.roll(bits[:127], shift), bits[:127]) for shift in range(1, 127))


def test_prbs7_seed_shifts_sequence():
    reference = prbs.prbs7(254)
    other = prbs.prbs7(127, seed=0x01)
    assert any(np.array_equal(other, reference[shift:shift + 127]) for shift in range(127))
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=128)


def _value(points, time):
    points = np.array(points)
    return np.interp(time, points[:, 0], points[:, 1])


def test_nrz_levels_and_edges():
    ui, edge, start = prbs.UI, 20e-12, 50e-12
    points = prbs.nrz_pwl([1, 0, 0, 1], 0.4, edge=edge, start=start)
    centres = start + (np.arange(4) + 0.5) * ui
    assert np.allclose(_value(points, centres), [0.4, -0.4, -0.4, 0.4])
    boundary = start + ui
    assert _value(points, boundary) == pytest.approx(0.0, abs=1e-12)
    assert _value(points, boundary - 0.3 * edge) == pytest.approx(0.4 * 0.6)
    assert _value(points, boundary + edge / 2) == pytest.approx(-0.4)
    assert _value(points, boundary - edge / 2) == pytest.approx(0.4)


def test_pulse_shape():
    points = prbs.pulse_pwl(0.5, edge=10e-12, start=100e-12)
    assert _value(points, 100e-12) == pytest.approx(0.25)
    assert _value(points, 100e-12 + prbs.UI) == pytest.approx(0.25)
    assert _value(points, 100e-12 + prbs.UI / 2) == pytest.approx(0.5)
    assert _value(points, 80e-12) == 0.0


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        prbs.nrz_pwl([], 0.4)
    with pytest.raises(ValueError):
        prbs.nrz_pwl([0, 2, 1], 0.4)
    with pytest.raises(ValueError):
        prbs.nrz_pwl([0, 1], 0.4, edge=70e-12)
    with pytest.raises(ValueError):
        prbs.nrz_pwl([0, 1], 0.4, edge=20e-12, start=5e-12)
    with pytest.raises(ValueError):
        prbs.pwl_text("x", "a", [(0, 0), (0, 1)])
    with pytest.raises(ValueError):
        prbs.pwl_text("x", "a", [(0, 0)])


def test_long_pwl_in_ngspice(tmp_path):
    bits = prbs.prbs7(160)
    start = 100e-12
    points = prbs.nrz_pwl(bits, 0.4, edge=20e-12, start=start)
    stop = start + len(bits) * prbs.UI
    deck = ("* long differential PWL\n" + prbs.differential_pwl_text("tx", "p", "n", points, offset="0.3")
            + f"""Rp p 0 1k
Rn n 0 1k
.tran 1p {stop:.6e}
.control
run
wrdata pwl.txt v(p) v(n)
.endc
.end
""")
    spice.run(deck, tmp_path, "pwl", timeout=120)
    data = spice.read_wrdata(tmp_path / "pwl.txt", ["p", "n"])
    centres = start + (np.arange(len(bits)) + 0.5) * prbs.UI
    difference = np.interp(centres, data["time"], data["p"] - data["n"])
    common = np.interp(centres, data["time"], data["p"] + data["n"]) / 2
    assert np.allclose(difference, np.where(bits == 1, 0.4, -0.4), atol=1e-6)
    assert np.allclose(common, 0.3, atol=1e-6)

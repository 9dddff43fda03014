import math
import re
from pathlib import Path

import pytest

from pufir import junctions
from pufir.junctions import drain_fins, fingers, junction_text, redrawn, source_fins

ROOT = Path(__file__).resolve().parent.parent


def evaluate(expression, **values):
    """An expression of the simulator's parameter language, in Python."""
    text = expression.strip("{}")
    return eval(text, {"ceil": math.ceil, "max": max}, values)


def parameters(line):
    return dict(re.findall(r"\b(asej|adej|psej|pdej)=(\{[^}]*\}|\S+)", line))


def test_known_devices():
    assert (fingers(1), drain_fins(1), source_fins(1)) == (1, 1, 1)
    assert (fingers(2), drain_fins(2), source_fins(2)) == (2, 1, 2)
    assert (fingers(12), drain_fins(12), source_fins(12)) == (2, 6, 12)
    assert (fingers(17), drain_fins(17), source_fins(17)) == (4, 8.5, 12.75)
    assert (fingers(52), drain_fins(52), source_fins(52)) == (8, 26, 32.5)


def test_drain_is_half_of_every_fin_on_its_own():
    # a factor of 2 or the source and drain swapped fails here
    for fins in (8, 24, 40, 96):
        assert drain_fins(fins) == fins / 2
        assert source_fins(fins) > drain_fins(fins)


def test_number_and_expression_agree():
    for fins in (1, 2, 3, 7, 8, 9, 16, 17, 33, 52, 117):
        number = parameters(junction_text(fins))
        written = parameters(junction_text("tail_fins"))
        product = parameters(junction_text("3*fins"))
        for key in junctions.JUNCTION_KEYS:
            assert evaluate(written[key], tail_fins=fins) == pytest.approx(evaluate(number[key]))
        if fins % 3 == 0:
            for key in junctions.JUNCTION_KEYS:
                assert evaluate(product[key], fins=fins // 3) == pytest.approx(evaluate(number[key]))


def test_redrawn_keeps_the_rest_of_the_line():
    line = "Nq out in s vss nmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej=1 pdej=1 delvtrand=0.01"
    assert redrawn(line) == ("Nq out in s vss nmos_slvt l=20n nfin=12 " + junction_text(12) + " delvtrand=0.01")


def test_a_single_finger_is_allowed_and_nothing_else():
    rule = "Nq a g b vss nmos_slvt l=20n nfin=4 " + junction_text(4)
    single = "Nq a g b vss nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-07} pdej={4*1.08e-07}"
    assert junctions.follows_rule(rule) and junctions.follows_rule(single)
    # every fin on its own drain, the estimate before the rule, and a swapped source and drain fail
    assert not junctions.follows_rule(single.replace("asej={4*", "asej={8*").replace("adej={4*", "adej={8*"))
    swapped = "Nq a g b vss nmos_slvt l=20n nfin=4 asej={2*1.46e-15} adej={4*1.46e-15} psej={2*1.08e-07} pdej={4*1.08e-07}"
    assert not junctions.follows_rule(swapped)


def test_bad_lines_fail():
    with pytest.raises(ValueError):
        redrawn("Nq out in s vss nmos_slvt l=20n nfin=12 asej=1 adej=1 psej=1")
    with pytest.raises(ValueError):
        redrawn("Nq out in s vss nmos_slvt l=20n asej=1 adej=1 psej=1 pdej=1")
    with pytest.raises(ValueError):
        drain_fins(0)
    with pytest.raises(ValueError):
        source_fins(float("nan"))
    with pytest.raises(ValueError):
        junction_text("fins; .include x")


def test_every_device_of_the_slice_and_its_benches_is_drawn_by_the_rule():
    files = sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "benches").glob("*.sp"))
    devices = 0
    for path in files:
        for line in path.read_text().splitlines():
            if line[:1] in "Nn" and "nfin=" in line:
                body = line.partition(" $ ")[0]
                assert junctions.follows_rule(body), f"{path.name}: {line}"
                devices += 1
    assert devices > 150

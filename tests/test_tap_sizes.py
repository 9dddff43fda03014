"""Each tap's size, the same in the slice, the benches and the generated decks."""

import re

import pytest

from pufir import blocks, deck, delay, line_mismatch, slicer_bench, spice

INSTANCE = re.compile(r"^X\w+ in(\d)p in\1n .* ffe_tap(.*)$")
DECKS = ["spice/pufir_rx.sp", "benches/summer.sp", "benches/tap.sp", "benches/tap_transfer.sp", "benches/rl.sp",
         "benches/line_gain.sp"]
LINE_DECKS = ["spice/pufir_rx.sp", "benches/rl.sp", "benches/line_gain.sp"]


def sizes(text):
    """Tap index to the parameters of each ffe_tap instance on a line node."""
    found = {}
    for line in text.splitlines():
        if " ffe_tap" not in line or line.startswith((".", "*")):
            continue
        match = INSTANCE.match(line)
        assert match, f"ffe_tap instance off a line node: {line}"
        tap = int(match.group(1))
        assert tap not in found, f"tap {tap} twice"
        found[tap] = match.group(2).strip()
    return found


def dummies(text):
    """Tap index to the parameters of each tap_dummy instance, named after the tap it sits beside."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^Xtd(\d) \S+ \S+ \S+ tap_dummy (.*)$", line)
        if match:
            assert int(match.group(1)) not in found, f"dummy of tap {match.group(1)} twice"
            found[int(match.group(1))] = match.group(2).strip()
    return found


def expected_dummies(taps):
    return {tap: f"dummy_fins={deck.TAP_DUMMY_FINS[tap]}" for tap in taps if deck.TAP_DUMMY_FINS[tap]}


def corner(tmp_path, name="tt"):
    params = {"vdd": 0.7, "vt_sigma": 0.011, "rscale": 1.0, "tx_vppd": 0.8, "tx_edge": 20e-12}
    # the line mismatch deck reads the termination's ratio from rx_term, the others need only the stage
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join((spice.ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("rx_term", "dly_stage")))
    return spice.Corner(name, tmp_path / "header.sp", netlist, params)


@pytest.mark.parametrize("path", DECKS)
def test_slice_and_benches_carry_each_taps_size(path):
    found = sizes((spice.ROOT / path).read_text())
    assert set(found) >= {0, 2, 3, 4}
    for tap, parameters in found.items():
        assert parameters == deck.tap_size(tap)
    # dummies sit only where delay stages drive the line's nodes, not on a bench's own sources
    line = path in LINE_DECKS
    assert dummies((spice.ROOT / path).read_text()) == (expected_dummies(found) if line else {})


def test_generated_decks_carry_each_taps_size(tmp_path):
    texts = [blocks.front_end(deck.Codes()), slicer_bench.summer_deck(corner(tmp_path), 5),
             line_mismatch.deck(corner(tmp_path), 1, 5, tmp_path)]
    for text in texts:
        assert sizes(text) == {tap: deck.tap_size(tap) for tap in range(deck.TAPS)}
        assert dummies(text) == expected_dummies(range(deck.TAPS))
    text = delay.deck(corner(tmp_path), 5, tmp_path)
    assert sizes(text) == {tap: deck.tap_size(tap) for tap in range(4)}
    assert dummies(text) == expected_dummies(range(4))


def test_dummies_make_up_the_quad_gate_load_of_the_lighter_taps():
    # 60 dummy fins stand for 54 quad fins a device pair, from the input capacitance at tt
    heaviest = max(quad for _, _, quad in deck.TAP_FINS[1:])
    assert deck.TAP_FINS[2][2] == heaviest and deck.TAP_DUMMY_FINS[0] == deck.TAP_DUMMY_FINS[2] == 0
    for tap in (1, 3, 4):
        missing = heaviest - deck.TAP_FINS[tap][2]
        assert deck.TAP_DUMMY_FINS[tap] == pytest.approx(missing * 60 / 54, abs=4)
    assert deck.tap_dummy(2, "in2p", "in2n") == []
    assert dummies("\n".join(deck.tap_dummy(3, "in3p", "in3n"))) == {3: f"dummy_fins={deck.TAP_DUMMY_FINS[3]}"}


def test_pair_and_quad_follow_the_tail():
    # every tap keeps the first cut's current densities (24 and 40 fins on a 90-fin tail), the pair
    # within half a fin and the quad, four units a device, within two
    assert (deck.PAIR_PER_TAIL, deck.QUAD_PER_TAIL) == (24 / 90, 40 / 90)
    for tail, pair, quad in deck.TAP_FINS:
        assert abs(pair - tail * 24 / 90) <= 0.5
        assert quad % 4 == 0 and abs(quad - tail * 40 / 90) <= 2


def test_a_tap_at_the_wrong_size_is_seen():
    good = "Xt3 in3p in3n w3p w3n sump sumn nb_tap vdd vss ffe_tap " + deck.tap_size(3)
    assert sizes(good) == {3: deck.tap_size(3)}
    assert sizes(good.replace(deck.tap_size(3), deck.tap_size(2)))[3] != deck.tap_size(3)
    assert sizes(good.replace(" " + deck.tap_size(3), ""))[3] == ""
    with pytest.raises(AssertionError):
        sizes(good + "\n" + good)


def test_summer_bench_scales_its_gain_bandwidth_by_the_cursors_tail():
    text = (spice.ROOT / "benches" / "summer.sp").read_text()
    found = re.findall(r"^let cursor_tail_fins = (\d+)$", text, re.MULTILINE)
    assert found == [str(deck.TAP_FINS[1][0])]
    assert sizes(text)[1].startswith(f"tail_fins={deck.TAP_FINS[1][0]} ")

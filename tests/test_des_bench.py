import numpy as np
import pytest

from pufir.des_bench import (NIBBLE, PORTS, STREAMS, case_cwire, case_header, case_name, count_errors, deck,
                             passing_window, received, sent_streams)

VDD = 0.7
STEP = 1e-12


def logic(time, changes, start_level=0):
    level = np.full_like(time, start_level * VDD)
    for when, value in changes:
        level = np.where(time >= when, value * VDD, level)
    return level


def nibble_waves(bits, first_rise=1.3e-9, nibbles=2):
    """ck2g rising every NIBBLE from first_rise, and each port changing to its bit of nibble k
    100 ps after rising edge k-1, so a rising edge reads nibble k and the falling edge after it k+1."""
    time = np.arange(0, first_rise + (nibbles - 1) * NIBBLE + 0.3e-9, STEP)
    ck2g = np.where(((time - first_rise) % NIBBLE) < NIBBLE / 2, VDD, 0.0)
    ck2g[time < first_rise] = 0.0
    waves = {"ck2g": ck2g}
    for stream, port in STREAMS.items():
        for bit in range(4):
            count = len(bits[stream]) // 4
            changes = [(first_rise + (index - 1) * NIBBLE + 100e-12, bits[stream][4 * index + bit])
                       for index in range(count)]
            waves[f"{port}{bit}"] = logic(time, changes)
    return time, waves


def test_known_pattern_gives_no_errors_at_its_latency():
    sent = sent_streams()
    bits = {name: stream[4:12] for name, stream in sent.items()}
    time, waves = nibble_waves(bits)
    got, misplaced = received(time, waves, VDD, start=0.9e-9)
    assert misplaced == 0
    assert {name: list(values) for name, values in got.items()} == bits
    assert count_errors(got, sent) == (0, 32, 4)


def test_pattern_moves_every_port_and_every_neighbour_pair():
    sent = sent_streams()
    assert all(len(stream) == 16 for stream in sent.values())
    for stream in sent.values():
        assert all(stream[bit] != stream[bit + 4] for bit in range(12))
    for half in "ab":
        for bit in range(7):
            assert any(sent[name][bit] != sent[name][bit + 1] for name in sent if name[1] == half)
    names = list(sent)
    for first in names:
        for second in names:
            if first != second:
                assert sent[first] != sent[second]
                assert sent[first] != [1 - bit for bit in sent[second]]


def test_each_flipped_bit_counts_once():
    sent = sent_streams()
    bits = {name: list(stream[0:8]) for name, stream in sent.items()}
    bits["db"][3] ^= 1
    bits["ea"][7] ^= 1
    assert count_errors(bits, sent)[0] == 2


def test_one_half_a_bit_late_or_early_is_caught():
    sent = sent_streams()
    for shift in (1, -1):
        bits = {name: list(stream[4:12]) for name, stream in sent.items()}
        bits["db"] = list(sent["db"][4 + shift:12 + shift])
        errors, _, _ = count_errors(bits, sent)
        assert errors > 0


def test_a_register_taking_its_neighbour_is_caught_at_every_position_of_each_half():
    sent = sent_streams()
    for half in "ab":
        for port in range(4):
            for neighbour in (port - 1, port + 1):
                if not 0 <= neighbour < 4:
                    continue
                bits = {name: list(stream[0:8]) for name, stream in sent.items()}
                for name in bits:
                    if name[1] == half:
                        for nibble in range(2):
                            bits[name][4 * nibble + port] = sent[name][4 * nibble + neighbour]
                assert count_errors(bits, sent)[0] > 0


def test_mid_rail_and_misplaced_edges_count_as_errors():
    sent = sent_streams()
    bits = {name: np.array(stream[0:8]) for name, stream in sent.items()}
    bits["da"][0] = -1
    assert count_errors(bits, sent)[0] == 1
    clean = {name: stream[0:8] for name, stream in sent.items()}
    assert count_errors(clean, sent, misplaced=1)[0] == 16


def test_sampling_on_the_falling_edge_reads_the_next_nibble():
    sent = sent_streams()
    bits = {name: stream[4:16] for name, stream in sent.items()}
    time, waves = nibble_waves(bits, nibbles=3)
    assert count_errors(received(time, waves, VDD, start=0.9e-9)[0], sent)[::2] == (0, 4)
    # one nibble later, which the pattern repeats from bit 0
    waves["ck2g"] = VDD - waves["ck2g"]
    assert count_errors(received(time, waves, VDD, start=0.9e-9)[0], sent)[::2] == (0, 0)


def test_too_few_ck2g_edges_or_a_missing_port_fail():
    sent = sent_streams()
    bits = {name: stream[4:12] for name, stream in sent.items()}
    time, waves = nibble_waves(bits, nibbles=1)
    with pytest.raises(ValueError):
        received(time, waves, VDD, start=0.9e-9, nibbles=2)
    time, waves = nibble_waves(bits)
    del waves[PORTS[0]]
    with pytest.raises(KeyError):
        received(time, waves, VDD, start=0.9e-9)
    with pytest.raises(ValueError):
        count_errors({"da": [0, 1]}, sent)


WIDE = {"first": (40e-12, 40e-12), "step": (16e-12, 16e-12), "reach": (96e-12, 96e-12)}
FINE = (4e-12, 4e-12)


def test_window_edges_found_from_both_sides():
    low, high = -41e-12, 23e-12
    edges, tried = passing_window(lambda skew: low <= skew <= high, resolution=FINE, **WIDE)
    assert low <= edges[0] <= low + 4e-12
    assert high - 4e-12 <= edges[1] <= high
    assert all(ok == (low <= skew <= high) for skew, ok in tried.items())
    # the same window mirrored
    edges, _ = passing_window(lambda skew: -high <= skew <= -low, resolution=FINE, **WIDE)
    assert edges[0] == pytest.approx(-high, abs=4e-12) and edges[1] == pytest.approx(-low, abs=4e-12)


def test_window_edges_bracketed_to_the_resolution():
    low, high = -61e-12, 45e-12
    edges, tried = passing_window(lambda skew: low <= skew <= high, known={0.0: True}, resolution=(8e-12, 8e-12),
                                  **WIDE)
    assert edges == (pytest.approx(-56e-12), pytest.approx(40e-12))
    assert sorted(round(skew * 1e12) for skew in tried) == [-72, -64, -56, -40, 0, 40, 48, 56]


def test_window_as_the_bench_searches_it():
    edges, tried = passing_window(lambda skew: -9e-12 <= skew <= 150e-12, known={0.0: True})
    assert edges == (pytest.approx(-6e-12), pytest.approx(72e-12))
    assert sorted(round(skew * 1e12) for skew in tried) == [-12, -6, 0, 40, 72]
    edges, tried = passing_window(lambda skew: -44e-12 <= skew <= 60e-12, known={0.0: True})
    assert edges == (pytest.approx(-24e-12), pytest.approx(56e-12))
    assert sorted(round(skew * 1e12) for skew in tried) == [-24, -12, 0, 40, 56, 72]


def test_window_is_none_when_zero_fails_and_capped_at_its_reach():
    assert passing_window(lambda skew: False)[0] is None
    edges, tried = passing_window(lambda skew: True, reach=(64e-12, 64e-12), step=(12e-12, 32e-12))
    assert edges == (-64e-12, 64e-12)
    assert sorted(round(skew * 1e12) for skew in tried) == [-64, -60, -48, -36, -24, -12, 0, 40, 64]


def test_window_reuses_a_known_result_at_zero():
    calls = []

    def passes(skew):
        calls.append(skew)
        return abs(skew) <= 20e-12
    edges, _ = passing_window(passes, known={0.0: True})
    assert 0.0 not in calls
    assert edges[0] == pytest.approx(-20e-12, abs=8e-12) and edges[1] == pytest.approx(20e-12, abs=8e-12)
    assert len(calls) == len(set(calls))


def test_case_names():
    assert case_name("nominal") == "nominal_zero"
    assert case_name("doubled", duty=-2.5e-12) == "doubled_duty_m2p5"
    assert case_name("doubled", skew=56e-12) == "doubled_skew_p56"


def test_case_header_sets_cwire_once():
    header = ".param vdd=0.7\n.param cwire=1.5e-16\n.param cscale=1\n"
    assert ".param cwire=3e-16" in case_header(header, 3e-16)
    with pytest.raises(ValueError):
        case_header(".param vdd=0.7\n", 3e-16)
    with pytest.raises(ValueError):
        case_header(header + ".param cwire=2e-16\n", 3e-16)


def test_ff_deck_goes_straight_to_source_stepping():
    assert ".option gminsteps=0" in deck("header.spice", "cells.spice", source_stepping=True)
    assert "gminsteps" not in deck("header.spice", "cells.spice")


def test_doubled_case_is_twice_the_specification_s_wire_load():
    assert case_cwire(0.15e-15, "nominal") == pytest.approx(0.15e-15)
    assert case_cwire(0.15e-15, "doubled") == pytest.approx(0.3e-15)


def test_a_header_that_already_doubles_is_not_doubled_again():
    assert case_cwire(0.3e-15, "doubled") == pytest.approx(0.3e-15)
    assert case_cwire(0.3e-15, "nominal") == pytest.approx(0.3e-15)


@pytest.mark.parametrize("cwire, load", [(0.0, "nominal"), (-1e-16, "doubled"), (0.15e-15, "tripled")])
def test_bad_wire_load_case_fails(cwire, load):
    with pytest.raises(ValueError):
        case_cwire(cwire, load)

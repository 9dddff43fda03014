import numpy as np
import pytest

from pufir.des_bench import (NIBBLE, PORTS, STREAMS, case_header, count_errors, passing_window, received,
                             sent_streams)

VDD = 0.7
STEP = 1e-12


def logic(time, changes, start_level=0):
    level = np.full_like(time, start_level * VDD)
    for when, value in changes:
        level = np.where(time >= when, value * VDD, level)
    return level


def nibble_waves(bits, first_rise=1.2e-9, nibbles=3):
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
    bits = {name: stream[5:17] for name, stream in sent.items()}
    time, waves = nibble_waves(bits)
    got, misplaced = received(time, waves, VDD, start=1.1e-9)
    assert misplaced == 0
    assert {name: list(values) for name, values in got.items()} == bits
    assert count_errors(got, sent) == (0, 48, 5)


def test_each_flipped_bit_counts_once():
    sent = sent_streams()
    bits = {name: list(stream[5:17]) for name, stream in sent.items()}
    bits["db"][3] ^= 1
    bits["ea"][7] ^= 1
    assert count_errors(bits, sent)[0] == 2


def test_one_half_a_bit_late_is_caught():
    sent = sent_streams()
    bits = {name: list(stream[5:17]) for name, stream in sent.items()}
    bits["db"] = list(sent["db"][4:16])
    errors, _, _ = count_errors(bits, sent)
    assert errors > 0


def test_mid_rail_and_misplaced_edges_count_as_errors():
    sent = sent_streams()
    bits = {name: np.array(stream[5:17]) for name, stream in sent.items()}
    bits["da"][0] = -1
    assert count_errors(bits, sent)[0] == 1
    clean = {name: stream[5:17] for name, stream in sent.items()}
    assert count_errors(clean, sent, misplaced=1)[0] == 16


def test_sampling_on_the_falling_edge_reads_the_next_nibble():
    sent = sent_streams()
    bits = {name: stream[5:21] for name, stream in sent.items()}
    time, waves = nibble_waves(bits, nibbles=3)
    assert count_errors(received(time, waves, VDD, start=1.1e-9)[0], sent)[::2] == (0, 5)
    waves["ck2g"] = VDD - waves["ck2g"]
    assert count_errors(received(time, waves, VDD, start=1.1e-9)[0], sent)[::2] == (0, 9)


def test_too_few_ck2g_edges_or_a_missing_port_fail():
    sent = sent_streams()
    bits = {name: stream[5:17] for name, stream in sent.items()}
    time, waves = nibble_waves(bits, nibbles=2)
    with pytest.raises(ValueError):
        received(time, waves, VDD, start=1.1e-9, nibbles=3)
    time, waves = nibble_waves(bits)
    del waves[PORTS[0]]
    with pytest.raises(KeyError):
        received(time, waves, VDD, start=1.1e-9)
    with pytest.raises(ValueError):
        count_errors({"da": [0, 1]}, sent)


def test_window_edges_found_from_both_sides():
    low, high = -41e-12, 23e-12
    edges, tried = passing_window(lambda skew: low <= skew <= high, step=32e-12, resolution=4e-12, reach=96e-12)
    assert edges[0] <= low + 4e-12 and edges[0] >= low
    assert edges[1] >= high - 4e-12 and edges[1] <= high
    assert all(ok == (low <= skew <= high) for skew, ok in tried.items())
    # the same window mirrored
    edges, _ = passing_window(lambda skew: -high <= skew <= -low, step=32e-12, resolution=4e-12, reach=96e-12)
    assert edges[0] == pytest.approx(-high, abs=4e-12) and edges[1] == pytest.approx(-low, abs=4e-12)


def test_window_is_none_when_zero_fails_and_capped_at_its_reach():
    assert passing_window(lambda skew: False)[0] is None
    edges, _ = passing_window(lambda skew: True, reach=64e-12)
    assert edges == (-64e-12, 64e-12)


def test_case_header_sets_cwire_once():
    header = ".param vdd=0.7\n.param cwire=1.5e-16\n.param cscale=1\n"
    assert ".param cwire=3e-16" in case_header(header, 3e-16)
    with pytest.raises(ValueError):
        case_header(".param vdd=0.7\n", 3e-16)
    with pytest.raises(ValueError):
        case_header(header + ".param cwire=2e-16\n", 3e-16)


def test_window_reuses_a_known_result_at_zero():
    calls = []

    def passes(skew):
        calls.append(skew)
        return abs(skew) <= 20e-12
    edges, _ = passing_window(passes, known={0.0: True})
    assert 0.0 not in calls
    assert edges[0] == pytest.approx(-20e-12, abs=8e-12) and edges[1] == pytest.approx(20e-12, abs=8e-12)

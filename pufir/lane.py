"""The lane at one corner: block decks, the model's codes and phase, then PRBS7 through the transistor slice."""

import argparse
import sys
from pathlib import Path

import numpy as np

from pufir import blocks, channel, deck, delay, eye, measure, prbs
from pufir.spice import ROOT, corner_from_env, read_wrdata, run, work_dir
from pufir.waveform import crossings, sample_logic

SETTLE_BITS = 32
COMPARED_BITS = 127
CURSOR_TAP = 1
CURSOR_CODE = 21                # two thirds of full scale
TX_START = 0.2e-9
STEP = 1e-12


def prepare(corner, workdir, behavioural=False):
    """Sets the corner's delay trim, and in behavioural runs puts the stand-ins in place of the cells."""
    if behavioural:
        netlist = workdir / "behavioural.spice"
        netlist.write_text("".join(path.read_text() + "\n" for path in
                                   sorted((ROOT / "tests/behavioural").glob("*.sp"))
                                   + [ROOT / "spice/bias.sp"]))
        corner.netlist = netlist
    corner.delay_trim = 8 if behavioural else delay.code_for(corner)


def choose_codes(corner, workdir, pattern):
    """Weights by least squares on the tap pulse responses with the cursor at two thirds of full scale,
    and the instant t_m where that equalised eye is widest."""
    offsets, pulses = blocks.pulse_responses(corner, workdir)
    gains, _ = blocks.weight_transfer(corner, workdir, tap=CURSOR_TAP)
    # an inverting tap path is equalised with the signs of every weight turned over
    polarity = 1 if pulses[CURSOR_TAP].max() >= -pulses[CURSOR_TAP].min() else -1
    choice = eye.best_instant(offsets, polarity * pulses.T, deck.UI, pattern, CURSOR_TAP, gains[CURSOR_CODE])
    weights = [quantise(polarity * weight, gains) for weight in choice["weights"]]
    weights[CURSOR_TAP] = polarity * CURSOR_CODE
    response = sum(gains[code] * pulse for code, pulse in zip(weights, pulses))
    return offsets, response, choice["instant"], weights


def quantise(weight, gains):
    return min(gains, key=lambda code: abs(gains[code] - weight))


def model_figures(offsets, response, instant, pattern):
    inner = eye.inner_eye(offsets, response, pattern, deck.UI, at=instant)
    margin = eye.statistical_margin(offsets, response, bits=pattern, ui=deck.UI, at=instant)
    return inner["height"], inner["width"], margin


def lane_deck(corner, codes, bits, clock_rise, stop):
    edge = corner["tx_edge"]
    points = prbs.nrz_pwl(bits, corner["tx_vppd"] / 2, edge, deck.UI, TX_START)
    # The line starts quiet, so the board's coupling capacitors charge to no differential offset.
    points = [(0.0, 0.0), (TX_START - edge / 2, 0.0), (TX_START + edge / 2, points[0][1])] + points[1:]
    saved = " ".join(f"v(q{half}{bit}) v(r{half}{bit})" for half in (0, 1) for bit in range(4))
    return "\n".join([
        f"* pufir lane at {corner.name}",
        blocks.header(corner),
        channel.ladder_text(),
        deck.supplies(),
        deck.transmitter(points),
        deck.bench_clock(clock_rise, stop),
        deck.slice_instance(codes),
        deck.clock_start(),
        "* deserialiser outputs drive the logic's inputs",
        "\n".join(f"Cq{half}{bit} q{half}{bit} 0 1f\nCr{half}{bit} r{half}{bit} 0 1f"
                  for half in (0, 1) for bit in range(4)),
        f".tran {STEP} {stop:.6e} 0 {STEP}",
        ".control",
        "run",
        f"wrdata lane.txt v(xrx.sump)-v(xrx.sumn) v(ck2g) i(Vdd) {saved}",
        ".endc",
        ".end",
    ])


def received_bits(data, vdd, start):
    """Bits at the rising edges of ck2g after start, the two halves interleaved oldest first."""
    edges = crossings(data["time"], data["ck2g"], vdd / 2, rising=True)
    edges = edges[edges > start]
    if len(edges) < 2:
        raise RuntimeError("ck2g does not toggle")
    stream = []
    for edge in edges:
        for bit in range(4):
            for half in (0, 1):
                stream.append(int(sample_logic(data["time"], data[f"q{half}{bit}"], [edge], vdd)[0]))
    return np.array(stream), edges


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true", help="stop before the transistor deck")
    parser.add_argument("--behavioural", action="store_true", help="stand-in blocks from tests/behavioural")
    args = parser.parse_args(argv)

    workdir = work_dir("lane")
    corner = corner_from_env(workdir)
    prepare(corner, workdir, args.behavioural)

    total_bits = SETTLE_BITS + COMPARED_BITS + 32
    bits = prbs.prbs7(total_bits)
    pattern = bits[SETTLE_BITS:SETTLE_BITS + COMPARED_BITS]
    offsets, response, instant, weights = choose_codes(corner, workdir, pattern)
    height, width, margin = model_figures(offsets, response, instant, pattern)
    with open(workdir / "lane_codes.txt", "w") as log:
        print(f"weights {weights} instant_ps {instant * 1e12:.2f} delay_trim {corner.delay_trim}", file=log)
    if args.model:
        print(f"eye_height_mv = {height * 1e3:.3f}")
        print(f"eye_width_ui = {width:.4f}")
        print(f"margin_mv = {margin * 1e3:.3f}")
        return 0

    t_ck = blocks.clock_delay(corner, workdir)
    sample_time = TX_START + instant
    clock_rise = sample_time - t_ck
    stop = TX_START + total_bits * deck.UI
    codes = deck.Codes(delay_trim=corner.delay_trim, weights=weights)
    run(lane_deck(corner, codes, bits, clock_rise, stop), workdir, "lane")
    columns = ["sum", "ck2g", "idd"] + [f"{kind}{half}{bit}" for half in (0, 1) for bit in range(4)
                                       for kind in ("q", "r")]
    data = read_wrdata(workdir / "lane.txt", columns)

    settle_time = sample_time + SETTLE_BITS * deck.UI
    received, edges = received_bits(data, corner.vdd, sample_time)
    # words loaded before the settling bits are through are left out of the compare
    skip = 8 * int(np.count_nonzero(edges < settle_time + 4 * deck.CLOCK_PERIOD))
    if len(received) < skip + COMPARED_BITS:
        raise RuntimeError(f"only {len(received)} bits received, {skip + COMPARED_BITS} needed")
    errors, compared, latency = measure.compare_bits(bits, received[:skip + COMPARED_BITS],
                                                     max_latency=skip, min_bits=COMPARED_BITS, skip=skip)
    start = TX_START + SETTLE_BITS * deck.UI
    transistor = measure.waveform_eye(data["time"], data["sum"], pattern, start, deck.UI,
                                      max_latency=40, at=TX_START + instant)
    transistor_height, transistor_width = transistor["height"], transistor["width"]
    window = (settle_time, settle_time + COMPARED_BITS * deck.UI)
    energy = measure.energy_pj_per_bit(data["time"], data["idd"], corner.vdd, deck.BIT_RATE, *window)
    error_pct = 100 * abs(height - transistor_height) / abs(transistor_height)
    with open(workdir / "lane_codes.txt", "a") as log:
        print(f"t_ck_ps {t_ck * 1e12:.2f} latency {latency} model_height_mv {height * 1e3:.2f} "
              f"model_width_ui {width:.3f}", file=log)

    print(f"prbs_errors = {errors}")
    print(f"prbs_bits = {compared}")
    print(f"eye_height_mv = {transistor_height * 1e3:.3f}")
    print(f"eye_width_ui = {transistor_width:.4f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"model_eye_error_pct = {error_pct:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The lane at one corner: block decks, training on the model, then PRBS7 through the transistor slice."""

import argparse
import json
import subprocess
import sys
from dataclasses import dataclass
from time import process_time

import numpy as np

from pufir import blocks, channel, deck, delay, eye, measure, prbs
from pufir.spice import ROOT, SpiceError, corner_from_env, cpu_seconds, read_wrdata, run, work_dir
from pufir.waveform import crossings, sample_logic

SETTLE_BITS = 32
COMPARED_BITS = 127
TAIL_BITS = 24                  # the deserialiser's latency and one word
CURSOR_TAP = 1
CURSOR_CODE = 21                # two thirds of full scale
SLICER_TRIM_FULL_SCALE = 2 ** deck.SLICER_TRIM_BITS - 1
TX_START = 0.2e-9
STEP = 4e-12                     # within 2 % of the 1 ps eye at tt, at half the CPU time of 2 ps
# At ff the transient stopped at 3.9 ns with too small a step at 4 ps, and runs at 2 ps.
CORNER_STEPS = {"ff": 2e-12}
TRAIN_SEED = 1
TRAINED = "done"
LANE_COLUMNS = ["sum", "ck2g", "idd"] + [f"{kind}{half}{bit}" for half in (0, 1) for bit in range(4)
                                         for kind in ("q", "r")]


@dataclass
class Model:
    time: np.ndarray
    pulses: np.ndarray
    gains: dict
    reference: dict
    codes: deck.Codes
    training: object
    height: float
    width: float
    margin: float
    thresholds: np.ndarray
    long: dict

    @property
    def instant(self):
        return self.reference["instant"]

    @property
    def ratio(self):
        return self.height / self.reference["height"]




def front_end(corner, workdir, pattern):
    """The corner's block decks as the logic's front end, at the instant where the reference eye is tallest.

    Returns (front end, gains, reference eye)."""
    from pufir.frontend import FrontEnd

    shared = blocks.shared_corner(corner, workdir)
    time, pulses, baselines = blocks.pulse_responses(shared, workdir, with_baselines=True)
    # the tap bench checks linearity at five amplitudes, so two are enough for the gains here
    gains, _, summer = blocks.transfers(shared, workdir, tap=CURSOR_TAP, amplitudes=(-0.05, 0.05))
    slicer = blocks.slicer_steps(shared, workdir, summer["common_mode"])
    if pulses[CURSOR_TAP].max() <= -pulses[CURSOR_TAP].min():
        raise RuntimeError("the cursor tap's path inverts at full scale")
    reference = eye.tallest_instant(time, pulses.T, pattern, deck.UI, CURSOR_TAP, gains[CURSOR_CODE])
    offsets = {"sd0": slicer["data_offset"], "sd1": slicer["data_offset"],
               "se0": slicer["error_offset"], "se1": slicer["error_offset"]}
    front = FrontEnd(ui=deck.UI, instant=reference["instant"], time=time, pulses=pulses, gains=gains,
                     threshold_step=slicer["threshold_step"], slicer_trim_step=slicer["trim_step"],
                     summer_trim_step=summer["trim_step"], slicer_offsets=offsets,
                     summer_offset=summer["offset"], tap_offsets=list(baselines - summer["offset"]),
                     noise=eye.NOISE, seed=TRAIN_SEED)
    with open(workdir / "front_end.json", "w") as record:
        json.dump(dict(instant_ps=reference["instant"] * 1e12, summer=summer, slicer=slicer,
                       baselines=list(baselines), reference_weights=list(reference["weights"])),
                  record, indent=1)
    return front, gains, reference


def trained_model(corner, workdir, pattern):
    """Trains the logic on the model and takes the model's eye with the codes it found."""
    from pufir.train import train

    front, gains, reference = front_end(corner, workdir, pattern)
    result = train(front, seed=TRAIN_SEED)
    write_trace(workdir / "training.csv", result.trace + [(result.word_cycles, result.codes)])
    if result.status != TRAINED:
        raise RuntimeError(f"training failed: {result.status} after {result.word_cycles} word cycles")
    codes = result.codes
    codes.delay_trim = corner.delay_trim
    response = sum(gains[code] * pulse for code, pulse in zip(codes.weights, front.pulses))
    np.savetxt(workdir / "response.txt", np.column_stack([front.time, response]),
               header="time (s), summer response of the trained codes to one bit (V)")
    inner = eye.inner_eye(front.time, response, pattern, deck.UI, at=reference["instant"])
    margin = eye.statistical_margin(front.time, response, bits=pattern, ui=deck.UI, at=reference["instant"])
    thresholds = front.data_thresholds(codes)
    started = process_time()
    long = eye.long_run(front.time, response, reference["instant"], ui=deck.UI, threshold=thresholds)
    long["cpu_seconds"] = process_time() - started
    return Model(time=front.time, pulses=front.pulses, gains=gains, reference=reference, codes=codes,
                 training=result, height=inner["height"], width=inner["width"], margin=margin,
                 thresholds=thresholds, long=long)


def write_trace(path, trace):
    names = ["word_cycle"] + [f"w{tap}" for tap in range(deck.TAPS)] + ["summer_trim", "threshold"] \
        + list(deck.SLICERS)
    with open(path, "w") as record:
        print(",".join(names), file=record)
        for cycle, codes in trace:
            values = [cycle] + list(codes.weights) + [codes.summer_trim, codes.threshold] \
                + [codes.slicer_trims[name] for name in deck.SLICERS]
            print(",".join(str(int(value)) for value in values), file=record)


def end_stops(codes):
    """Names of the trained codes that sit at an end of their range."""
    stops = [f"w{tap}" for tap, weight in enumerate(codes.weights)
             if tap != CURSOR_TAP and abs(weight) == deck.WEIGHT_FULL_SCALE]
    if abs(codes.summer_trim) == 63:
        stops.append("summer_trim")
    if abs(codes.threshold) == 63:
        stops.append("threshold")
    stops += [name for name in deck.SLICERS if abs(codes.slicer_trims[name]) == SLICER_TRIM_FULL_SCALE]
    return stops


def model_lines(model, prefix=""):
    """The model's figures and trained codes as printed lines, and the names of codes at an end stop."""
    codes = model.codes
    stops = end_stops(codes)
    lines = [f"{prefix}eye_height_mv = {model.height * 1e3:.3f}",
             f"{prefix}eye_width_ui = {model.width:.4f}",
             # the margin is an estimate at a BER of 1e-12 under the noise and jitter printed beside it
             f"{prefix}margin_mv = {model.margin * 1e3:.3f}",
             f"{prefix}margin_noise_mv_rms = {eye.NOISE * 1e3:.2f}",
             f"{prefix}margin_jitter_ui_rms = {eye.JITTER:.3f}",
             # PRBS7 bit by bit under the same noise and jitter, at the data slicers' trained trip points
             f"{prefix}long_errors = {model.long['errors']}",
             f"{prefix}long_bits = {model.long['bits']}",
             f"{prefix}long_rate_bound = {model.long['bound']:.1e}",
             f"reference_eye_mv = {model.reference['height'] * 1e3:.3f}",
             f"trained_eye_ratio = {model.ratio:.4f}",
             f"t_m_ps = {model.instant * 1e12:.2f}"]
    lines += [f"w{tap}_code = {weight}" for tap, weight in enumerate(codes.weights)]
    lines += [f"summer_trim_code = {codes.summer_trim}", f"threshold_code = {codes.threshold}"]
    lines += [f"{name}_trim_code = {codes.slicer_trims[name]}" for name in deck.SLICERS]
    lines += [f"training_word_cycles = {model.training.word_cycles}", f"end_stops = {len(stops)}"]
    return lines, stops


def lane_deck(corner, codes, bits, clock_rise, stop, step=STEP, nodesets=False):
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
        deck.transmitter(points, breakpoints=False),
        deck.bench_clock(clock_rise, stop, breakpoints=False),
        deck.slice_instance(codes),
        deck.clock_start(),
        deck.idle_trim_nodesets(codes),
        deck.loop_nodesets(corner.name) if nodesets else "",
        "* deserialiser outputs drive the logic's inputs",
        "\n".join(f"Cq{half}{bit} q{half}{bit} 0 1f\nCr{half}{bit} r{half}{bit} 0 1f"
                  for half in (0, 1) for bit in range(4)),
        f".tran {step} {stop:.6e} 0 {step}",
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


def lane_figures(data, bits, corner, instant):
    """Errors, bits compared, summer eye and energy of a finished lane run.

    Received bits are taken from TX_START on, and sent bits 32 to 158 are compared at the one
    latency that fits. Returns a dict."""
    received, _ = received_bits(data, corner.vdd, TX_START)
    sent = bits[:SETTLE_BITS + COMPARED_BITS]
    errors, compared, latency = measure.compare_bits(sent, received, max_latency=len(received) - len(sent),
                                                     min_bits=COMPARED_BITS, settle=SETTLE_BITS)
    pattern = bits[SETTLE_BITS:SETTLE_BITS + COMPARED_BITS]
    start = TX_START + SETTLE_BITS * deck.UI
    eye_found = measure.waveform_eye(data["time"], data["sum"], pattern, start, deck.UI, max_latency=40,
                                     at=TX_START + instant)
    settled = TX_START + instant + SETTLE_BITS * deck.UI
    energy = measure.energy_pj_per_bit(data["time"], data["idd"], corner.vdd, deck.BIT_RATE,
                                       settled, settled + COMPARED_BITS * deck.UI)
    return dict(errors=errors, compared=compared, latency=latency, height=eye_found["height"],
                width=eye_found["width"], energy=energy)


def run_name():
    """The commit the run was made on, marked when the worktree had changes."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {commit}" + (" with local changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true", help="stop before the transistor deck")
    parser.add_argument("--step", type=float, help="largest time step of the lane deck (s), by corner if not given")
    args = parser.parse_args(argv)

    workdir = work_dir("lane")
    corner = corner_from_env(workdir)
    corner.delay_trim = delay.code_for(corner)
    name = run_name()
    step = args.step or CORNER_STEPS.get(corner.name, STEP)

    bits = prbs.prbs7(SETTLE_BITS + COMPARED_BITS + TAIL_BITS + 8)
    pattern = bits[SETTLE_BITS:SETTLE_BITS + COMPARED_BITS]
    model = trained_model(corner, workdir, pattern)
    # the lane bench prints the transistor eye under the plain names
    lines, stops = model_lines(model, "" if args.model else "model_")
    for stop_name in stops:
        print(f"{stop_name} converged at an end stop", file=sys.stderr)
    notes = workdir / "lane_codes.txt"
    with open(notes, "w") as log:
        print(f"run {corner.name} {name}", file=log)
        print(f"weights {model.codes.weights} instant_ps {model.instant * 1e12:.2f} "
              f"delay_trim {corner.delay_trim}", file=log)
        print(f"data_thresholds_mv {model.thresholds[0] * 1e3:.4f} {model.thresholds[1] * 1e3:.4f} "
              f"long_errors {model.long['errors']} long_bits {model.long['bits']}", file=log)
    print(f"cpu long run {model.long['cpu_seconds']:.1f} s", file=sys.stderr)
    if args.model:
        print("\n".join(lines))
        report_cpu(workdir)
        return 0

    # the same nominal netlist as the block decks, its parallel units merged
    nominal = blocks.shared_corner(corner, workdir)
    t_ck = blocks.clock_delay(nominal, workdir)
    sample_time = TX_START + model.instant
    clock_rise = sample_time - t_ck
    stop = sample_time + (SETTLE_BITS + COMPARED_BITS + TAIL_BITS) * deck.UI
    # The slice's operating point is found with the idle trim drains' starting values alone at one
    # corner and setting and only with the loops' as well at another, so the second try adds them.
    # Both reach the same point.
    started = False
    try:
        run(lane_deck(nominal, model.codes, bits, clock_rise, stop, step), workdir, "lane")
    except SpiceError as error:
        if "operating point" not in str(error):
            raise
        # signoff reads the run's output, so the message quotes none of ngspice's own
        print("lane: no operating point from the idle trim drains' starting values, so the deck runs again "
              "with starting values on the bias and the loops as well", file=sys.stderr)
        started = True
        run(lane_deck(nominal, model.codes, bits, clock_rise, stop, step, nodesets=True), workdir, "lane")
    data = read_wrdata(workdir / "lane.txt", LANE_COLUMNS)
    lane = lane_figures(data, bits, corner, model.instant)
    error_pct = 100 * abs(model.height - lane["height"]) / abs(lane["height"])
    with open(notes, "a") as log:
        print(f"t_ck_ps {t_ck * 1e12:.2f} latency {lane['latency']} model_height_mv {model.height * 1e3:.2f} "
              f"model_width_ui {model.width:.3f} step_ps {step * 1e12:.2f} "
              f"operating_point {'with the loops' if started else 'with the trim drains'}", file=log)
    print("\n".join(lines))
    print(f"t_ck_ps = {t_ck * 1e12:.2f}")
    print(f"prbs_errors = {lane['errors']}")
    print(f"prbs_bits = {lane['compared']}")
    print(f"eye_height_mv = {lane['height'] * 1e3:.3f}")
    print(f"eye_width_ui = {lane['width']:.4f}")
    print(f"energy_pj_per_bit = {lane['energy']:.4f}")
    print(f"model_eye_error_pct = {error_pct:.2f}")
    report_cpu(workdir)
    return 0


def report_cpu(workdir):
    for deck_name, seconds in cpu_seconds(workdir).items():
        print(f"cpu {deck_name} {seconds:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())

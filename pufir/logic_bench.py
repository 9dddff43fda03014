"""Self-checking bench of pufir_logic closed around the front-end model: each case, then failures, cases and reset unknowns."""

import sys

import numpy as np

from pufir import deck
from pufir.frontend import FrontEnd
from pufir.train import simulate, train

CORNERS = ("tt", "ss", "ff")
EYE_RATIO = 0.8          # of the reference eye, at the same instant
KEPT_RATIO = 0.95        # of the eye that the best codes give, when training starts there
AGREEMENT = 2            # LSB between the codes from two start points
RESIDUAL = 2             # slicer trim LSBs left on a data slicer
OUT_OF_RANGE = 0.3       # V of slicer offset, past the trim's reach of 127 steps of 2 mV
CAL_TIMEOUT = 4096       # word cycles a calibration phase, as reset
SS_TRIM_STEP = 1.7e-3    # V, the slicer trim's step at ss
REACHED = 0.210          # V of slicer offset, 124 steps at ss
PAST_REACH = -0.230      # V, 135 steps at ss
END_STOP_REACH = 80      # threshold steps to the lowest +1 level in the end-stop case
LEVEL_END_STOP = 63      # threshold code at its end stop
WATCHED_LMS = {0x12: 9}   # log2 of a shorter LMS phase for the watched run, which reads the logic every word
OFFSETS = dict(slicer_offsets={"sd0": 0.020, "se0": -0.015, "sd1": 0.006, "se1": 0.030}, summer_offset=0.010,
               tap_offsets=(0.003, 0.007, -0.002, 0.001, 0.001))


def eye_ratio(front_end, codes):
    return front_end.eye_height(codes.weights) / front_end.reference()["height"]


def weights_at(result, cycle):
    """Weights on the slice's pins at a word cycle counted from the start of training."""
    weights = None
    for when, codes in result.trace:
        if when - result.details["start_cycle"] > cycle:
            break
        weights = codes.weights
    return weights


def words_per_lsb(result):
    """Each adaptive tap's words per LSB in the LMS phase: the words it took to cover the first half of its
    travel over the LSBs in that half, for taps that travelled 4 LSB or more."""
    phases = result.details["phases"]
    entries = [index for index, (_, name) in enumerate(phases) if name == "lms"]
    if not entries or entries[0] + 1 >= len(phases):
        return {}
    begin, end = phases[entries[0]][0], phases[entries[0] + 1][0]
    first, last = weights_at(result, begin), weights_at(result, end)
    rates = {}
    for tap in range(deck.TAPS):
        travel = abs(last[tap] - first[tap])
        if travel < 4:
            continue
        for when, codes in result.trace:
            cycle = when - result.details["start_cycle"]
            if begin <= cycle <= end and 2 * abs(codes.weights[tap] - first[tap]) >= travel:
                rates[tap] = (cycle - begin) / abs(codes.weights[tap] - first[tap])
                break
    return rates


def case_training(corner):
    front_end = FrontEnd.from_case(corner)
    result = train(front_end)
    ratio = eye_ratio(front_end, result.codes)
    errors = result.details["prbs_errors"]
    passed = result.status == "done" and errors == 0 and ratio >= EYE_RATIO
    codes = result.codes
    trims = " ".join(f"{name} {codes.slicer_trims[name]}" for name in deck.SLICERS)
    rates = " ".join(f"w{tap} {rate:.1f}" for tap, rate in words_per_lsb(result).items()) or "none"
    return passed, (f"status {result.status}, {result.word_cycles} word cycles, checker errors {errors}, "
                    f"eye ratio {ratio:.3f}, weights {codes.weights}, summer trim {codes.summer_trim}, "
                    f"threshold {codes.threshold}, trims {trims}, LMS words per LSB {rates}")


def case_level_end_stop():
    # A threshold step that puts every +1 sample above the threshold's end stop, so that the level phases
    # and the search all start or end there. The run is watched for a threshold write from the
    # adaptation in the word the sequencer captures the level, and the trace for a wrap from the end stop.
    tt = FrontEnd.from_case("tt")
    front_end = FrontEnd.from_case("tt", threshold_step=tt.reference()["height"] / 2 / END_STOP_REACH)
    result = train(front_end, registers=WATCHED_LMS, watch_level=True)
    thresholds = [codes.threshold for _, codes in result.trace]
    wraps = sum(1 for before, after in zip(thresholds, thresholds[1:])
                if before == LEVEL_END_STOP and after not in (before, before - 1, -before))
    late = result.details["late_writes"]
    levels = (result.details["level_pos"], result.details["level_neg"])
    passed = (not late and wraps == 0 and levels == (LEVEL_END_STOP, -LEVEL_END_STOP)
              and result.status == "done")
    return passed, (f"status {result.status} after {result.word_cycles} word cycles, levels {levels[0]} and "
                    f"{levels[1]}, final threshold {result.codes.threshold}, {wraps} wraps from the end stop, "
                    f"{len(late)} level writes as the level is captured or outside its phase {late[:4]}")


def data_slicer_residuals(front_end, codes):
    """Each data slicer's trip point against the summer's level with no signal, in trim LSBs."""
    gains = np.array([front_end.gains[code] for code in codes.weights])
    rest = (gains @ np.array(front_end.tap_offsets) + front_end.summer_offset
            + codes.summer_trim * front_end.summer_trim_step)
    residuals = [(rest - (front_end.slicer_offsets[name] - codes.slicer_trims[name] * front_end.slicer_trim_step))
                 / front_end.slicer_trim_step for name in ("sd0", "sd1")]
    return residuals, rest


def case_calibration_out_of_range():
    offsets = dict(FrontEnd.from_case("tt").slicer_offsets, sd0=OUT_OF_RANGE)
    result = train(FrontEnd.from_case("tt", slicer_offsets=offsets))
    passed = result.status == "failed:cal_slicers:end_stop" and result.word_cycles <= 2 * CAL_TIMEOUT
    return passed, f"status {result.status} after {result.word_cycles} word cycles, sd0 trim {result.codes.slicer_trims['sd0']}"


def case_slicer_offset_reached():
    offsets = dict(FrontEnd.from_case("ss").slicer_offsets, sd0=REACHED)
    front_end = FrontEnd.from_case("ss", slicer_offsets=offsets, slicer_trim_step=SS_TRIM_STEP)
    result = train(front_end)
    ratio = eye_ratio(front_end, result.codes)
    errors = result.details["prbs_errors"]
    residuals, _ = data_slicer_residuals(front_end, result.codes)
    passed = (result.status == "done" and errors == 0 and ratio >= EYE_RATIO
              and max(abs(value) for value in residuals) <= RESIDUAL)
    return passed, (f"status {result.status}, {result.word_cycles} word cycles, checker errors {errors}, "
                    f"eye ratio {ratio:.3f}, sd0 trim {result.codes.slicer_trims['sd0']}, "
                    f"data slicer residuals {residuals[0]:+.2f} and {residuals[1]:+.2f} LSB")


def case_slicer_offset_past_reach():
    offsets = dict(FrontEnd.from_case("ss").slicer_offsets, se1=PAST_REACH)
    result = train(FrontEnd.from_case("ss", slicer_offsets=offsets, slicer_trim_step=SS_TRIM_STEP))
    trim = result.codes.slicer_trims["se1"]
    passed = result.status == "failed:cal_slicers:end_stop" and trim == -127
    return passed, f"status {result.status} after {result.word_cycles} word cycles, se1 trim {trim}"


def case_two_start_points():
    front_end = FrontEnd.from_case("tt")
    ends = []
    # LMS leaves the sampled tap alone, so both start points hold it at zero
    for weights in ([0, 21, 0, 0, 0], [12, 21, 12, -12, 10]):
        weights[front_end.sampled_tap()] = 0
        result = train(front_end, start=deck.Codes(weights=weights), skip_search=True)
        ends.append(result)
    spread = max(abs(a - b) for a, b in zip(ends[0].codes.weights, ends[1].codes.weights))
    # without the search the eye is too small for the check, so only the codes are compared, and a tap at
    # an end stop means the loop ran away rather than settled
    stopped = any(abs(weight) == deck.WEIGHT_FULL_SCALE for result in ends for weight in result.codes.weights)
    passed = spread <= AGREEMENT and not stopped
    return passed, (f"LMS alone ends at {ends[0].codes.weights} and {ends[1].codes.weights}, "
                    f"{spread} LSB apart (status {ends[0].status} and {ends[1].status})")


def case_start_at_best():
    front_end = FrontEnd.from_case("tt")
    best = front_end.best_codes()
    result = train(front_end, start=deck.Codes(weights=best))
    kept = front_end.eye_height(result.codes.weights) / front_end.eye_height(best)
    passed = result.status == "done" and kept >= KEPT_RATIO
    return passed, f"status {result.status}, from {best} to {result.codes.weights}, {kept:.3f} of their eye"


def case_tap_offset():
    front_end = FrontEnd.from_case("tt", **OFFSETS)
    result = train(front_end)
    residuals, rest = data_slicer_residuals(front_end, result.codes)
    passed = result.status == "done" and max(abs(value) for value in residuals) <= RESIDUAL
    return passed, (f"status {result.status}, data slicer residuals {residuals[0]:+.2f} and {residuals[1]:+.2f} LSB, "
                    f"summer shift at the final weights {rest * 1e3:+.2f} mV")


def case_all_zero_stream():
    result = simulate("checker_job", dict(kind="zeros", words=16), "zeros")
    passed = result["errors"] > 0
    return passed, f"errors {result['errors']} over {result['words']} words"


def case_one_flipped_bit():
    result = simulate("checker_job", dict(kind="flip", words=16, flip_at=400), "flip")
    passed = result["errors"] == 1
    return passed, f"errors {result['errors']} over {result['words']} words"


CASES = ([(f"training_{corner}", lambda corner=corner: case_training(corner)) for corner in CORNERS]
         + [("calibration_out_of_range", case_calibration_out_of_range),
            ("slicer_offset_210mV_reached_at_ss", case_slicer_offset_reached),
            ("slicer_offset_230mV_stops_at_end_at_ss", case_slicer_offset_past_reach),
            ("two_start_points", case_two_start_points),
            ("start_at_best_codes", case_start_at_best),
            ("tap_offset_trimmed", case_tap_offset),
            ("all_zero_stream_fails", case_all_zero_stream),
            ("one_flipped_bit_counts_once", case_one_flipped_bit),
            ("level_at_its_end_stop", case_level_end_stop)])


def main():
    failures = 0
    for name, case in CASES:
        try:
            passed, text = case()
        except Exception as error:  # a case that cannot run is a failure
            lines = [line.strip() for line in str(error).splitlines() if "Error" in line] or [str(error)]
            passed, text = False, f"could not run: {type(error).__name__}: {lines[-1][:200]}"
        failures += not passed
        print(f"case {name}: {'pass' if passed else 'FAIL'} ({text})", flush=True)

    reset = simulate("reset_job", {}, "reset")
    unknowns = reset["during"] + reset["after"]
    print(f"reset: {reset['during']} unknown output bits during reset and {reset['after']} after, "
          f"of {reset['width']}")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

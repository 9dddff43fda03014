"""Model eye against the summer's pole at a fixed gain-bandwidth, from the corner's own block decks."""

import argparse
import csv
import dataclasses
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from pufir import blocks, deck, eye, lane, prbs
from pufir.merged_check import composed_corner
from pufir.spice import CORNERS, ROOT, read_wrdata, run

POLES_GHZ = (20, 16, 14, 12, 10, 9, 8, 7, 6)
# The moved pulses are padded by this many time constants of the slower pole, so the tail that
# wraps round the FFT's record has fallen to exp(-40) before it reaches the window.
PAD_TIME_CONSTANTS = 40
AC_START = 100e6
AC_STOP = 200e9
AC_POINTS_PER_DECADE = 40
COLUMNS = ["pole_ghz", "gain", "reference_eye_mv", "trained_eye_mv", "width_ui", "ratio", "codes",
           "end_stops", "status"]


def moved_pulses(time, pulses, gain, pole, new_pole, bandwidth):
    """Pulse responses through a summer whose one pole moves from `pole` to `new_pole` (Hz), its
    gain set to bandwidth / new_pole where the responses carry `gain`.

    Each response is multiplied by (bandwidth / new_pole) / gain * (1 + j f/pole) / (1 + j f/new_pole)
    on the uniform grid `time`. `pulses` is one response or (responses, points), and each must start
    from zero, because the padding after the window is zero."""
    time = np.asarray(time, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if time.ndim != 1 or len(time) < 4:
        raise ValueError("time must be a 1-D grid of four points or more")
    if pulses.ndim not in (1, 2) or pulses.shape[-1] != len(time):
        raise ValueError(f"pulses of shape {pulses.shape} do not lie on {len(time)} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulses))):
        raise ValueError("time or pulses hold NaN or inf")
    steps = np.diff(time)
    step = steps[0]
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise ValueError("time must be a uniform rising grid")
    for name, value in (("gain", gain), ("pole", pole), ("new_pole", new_pole), ("bandwidth", bandwidth)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value}")

    slowest = 1 / (2 * np.pi * min(pole, new_pole))
    length = len(time) + int(np.ceil(PAD_TIME_CONSTANTS * slowest / step))
    length += length % 2
    frequency = np.fft.rfftfreq(length, step)
    transfer = (bandwidth / new_pole / gain) * (1 + 1j * frequency / pole) / (1 + 1j * frequency / new_pole)
    spectrum = np.fft.rfft(pulses, n=length, axis=-1)
    return np.fft.irfft(spectrum * transfer, n=length, axis=-1)[..., :len(time)]


def single_pole(frequency, gain):
    """Low-frequency gain and -3 dB frequency of a magnitude response, the crossing interpolated
    in dB against log frequency. Returns (gain, pole in Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise ValueError("frequency and gain must be 1-D arrays of one length (at least 3)")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("frequency or gain holds NaN or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(gain <= 0):
        raise ValueError("frequency must rise from above zero and the gain must be positive")
    low = gain[0]
    below = np.nonzero(gain < low / np.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError(f"the gain never falls 3 dB below {low:.4g} up to {frequency[-1]:.4g} Hz")
    index = below[0]
    decibels = 20 * np.log10(gain[index - 1:index + 1] / low)
    logs = np.log10(frequency[index - 1:index + 1])
    target = -10 * np.log10(2)
    where = logs[0] + (target - decibels[0]) * (logs[1] - logs[0]) / (decibels[1] - decibels[0])
    return float(low), float(10 ** where)


def ac_deck(corner):
    """Tap 1 at full scale and the others at zero, driven at in1 through 50 ohm a side around the
    line's own common mode, with the first delay stage cut from in1."""
    weights = [0] * deck.TAPS
    weights[lane.CURSOR_TAP] = deck.WEIGHT_FULL_SCALE
    codes = deck.Codes(delay_trim=corner.delay_trim, weights=weights)
    stage = "Xd1 in0p in0n in1p in1n"
    text = blocks.front_end(codes)
    if text.count(stage) != 1:
        raise RuntimeError("the front end has no single first delay stage into in1")
    text = text.replace(stage, "Xd1 in0p in0n d1p d1n")
    return "\n".join([
        "* summer pole from tap 1's line node",
        blocks.header(corner),
        deck.supplies(),
        text,
        "* drive at in1 around the cut stage's own output level",
        "Ecm cm 0 vol='(v(d1p)+v(d1n))/2'",
        "Vacp sp cm dc 0 ac 0.5",
        "Vacn cm sn dc 0 ac 0.5",
        "Rsp sp in1p 50",
        "Rsn sn in1n 50",
        ".control",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START:.4g} {AC_STOP:.4g}",
        "let gain = mag((v(sump)-v(sumn))/(v(in1p)-v(in1n)))",
        "wrdata summer_ac.txt gain",
        ".endc",
        ".end",
    ])


def summer_pole(corner, workdir):
    """(g0, p0 in Hz) of tap 1 into the summer at the corner."""
    workdir = Path(workdir)
    run(ac_deck(corner), workdir, "summer_ac")
    data = read_wrdata(workdir / "summer_ac.txt", ["gain"])
    expected = int(round(AC_POINTS_PER_DECADE * np.log10(AC_STOP / AC_START))) + 1
    if len(data["time"]) != expected:
        raise RuntimeError(f"summer AC deck: {len(data['time'])} points for {expected}")
    return single_pole(data["time"], data["gain"])


def corner_front_end(name, inputs, out):
    """The corner's front end from its own block decks and the summer's one-pole fit, in folders of out.

    Returns (front end, gains, reference eye, pattern, g0, p0)."""
    corner = composed_corner(name, inputs, out / "inputs")
    for folder in ("front_end", "summer_ac"):
        (out / folder).mkdir(exist_ok=True)
    bits = prbs.prbs7(lane.SETTLE_BITS + lane.COMPARED_BITS + lane.TAIL_BITS + 8)
    pattern = bits[lane.SETTLE_BITS:lane.SETTLE_BITS + lane.COMPARED_BITS]
    front, gains, reference = lane.front_end(corner, out / "front_end", pattern)
    gain, pole = summer_pole(blocks.shared_corner(corner, out / "summer_ac"), out / "summer_ac")
    return front, gains, reference, pattern, gain, pole


def sweep_point(front, gains, pattern, gain, pole, new_pole, bandwidth):
    """Reference and trained eye of the front end with its summer's pole moved to new_pole."""
    from pufir.train import train

    pulses = moved_pulses(front.time, front.pulses, gain, pole, new_pole, bandwidth)
    reference = eye.tallest_instant(front.time, pulses.T, pattern, deck.UI, lane.CURSOR_TAP,
                                    gains[lane.CURSOR_CODE])
    moved = dataclasses.replace(front, pulses=pulses, instant=reference["instant"])
    result = train(moved, seed=lane.TRAIN_SEED)
    codes = result.codes
    response = sum(gains[code] * pulse for code, pulse in zip(codes.weights, pulses))
    inner = eye.inner_eye(front.time, response, pattern, deck.UI, at=reference["instant"])
    return dict(pole_ghz=new_pole / 1e9, gain=bandwidth / new_pole, reference_eye_mv=reference["height"] * 1e3,
                trained_eye_mv=inner["height"] * 1e3, width_ui=inner["width"],
                ratio=inner["height"] / reference["height"], codes=" ".join(str(code) for code in codes.weights),
                end_stops=" ".join(lane.end_stops(codes)) or "none", status=result.status)


def row_line(row):
    return (f"pole {row['pole_ghz']:6.2f} GHz  gain {row['gain']:.4f}  reference {row['reference_eye_mv']:7.3f} mV  "
            f"trained {row['trained_eye_mv']:7.3f} mV  width {row['width_ui']:.3f} UI  ratio {row['ratio']:.3f}  "
            f"codes {row['codes']}  end stops {row['end_stops']}  {row['status']}")


def write_table(path, rows):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row['pole_ghz']:.4f}", f"{row['gain']:.5f}", f"{row['reference_eye_mv']:.4f}",
                             f"{row['trained_eye_mv']:.4f}", f"{row['width_ui']:.4f}", f"{row['ratio']:.4f}",
                             row["codes"], row["end_stops"], row["status"]])


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    parser.add_argument("--inputs", required=True, type=Path,
                        help="folder holding signoff's composed header and netlist for the corner")
    parser.add_argument("--out", type=Path, help="run folder, build/pole_sweep/CORNER by default")
    parser.add_argument("--gbw", type=float, help="gain-bandwidth in GHz, the measured g0*p0 by default")
    parser.add_argument("--poles", type=float, nargs="+", default=POLES_GHZ, help="poles in GHz")
    parser.add_argument("--jobs", type=int, default=2, help="poles trained at once")
    args = parser.parse_args(argv)
    # ngspice runs in each deck's folder, so every path it includes must be absolute
    out = (args.out or ROOT / "build" / "pole_sweep" / args.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)

    front, gains, reference, pattern, gain, pole = corner_front_end(args.corner, args.inputs, out)
    bandwidth = args.gbw * 1e9 if args.gbw else gain * pole
    decks_seconds = children_seconds()
    print(f"g0 = {gain:.5f}")
    print(f"p0_ghz = {pole / 1e9:.3f}")
    print(f"gbw_ghz = {gain * pole / 1e9:.3f}")
    print(f"swept at gbw_ghz = {bandwidth / 1e9:.3f}")
    print(f"model reference_eye_mv = {reference['height'] * 1e3:.3f}")

    poles = sorted({value * 1e9 for value in args.poles} | {pole}, reverse=True)
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(sweep_point, front, gains, pattern, gain, pole, new_pole, bandwidth)
                for new_pole in poles]
        rows = [job.result() for job in jobs]
    for row in rows:
        print(row_line(row))
    write_table(out / "pole_sweep.csv", rows)
    with open(out / "pole_sweep.txt", "w") as notes:
        print(f"run {args.corner} {lane.run_name()}", file=notes)
        print(f"g0 {gain:.6f} p0_ghz {pole / 1e9:.4f} gbw_ghz {bandwidth / 1e9:.4f} "
              f"measured_gbw_ghz {gain * pole / 1e9:.4f}", file=notes)
    print(f"cpu block decks {decks_seconds:.1f} s, with training {children_seconds():.1f} s", file=sys.stderr)
    failed = [row for row in rows if row["status"] != lane.TRAINED]
    for row in failed:
        print(f"training at {row['pole_ghz']:.2f} GHz ended {row['status']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

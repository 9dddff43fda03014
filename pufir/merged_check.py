"""Tap pulse responses on signoff's composed netlist against the copy with its parallel units merged."""

import argparse
import csv
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from pufir import blocks, deck, delay, eye, prbs
from pufir.spice import CORNERS, ROOT, SpiceError, corner_from_env

LIMIT = 0.005
# signoff's names for the composed files in a command bench's run folder
HEADER = "header.spice"
NETLIST = "cells.spice"
FIGURES = ("whole", "peak", "instant")


def differences(time, unmerged, merged, instant):
    """Each tap's difference between the two netlists' responses, as fractions of the peak of its
    unmerged response: the largest over the whole response, the change of the peak, and the
    difference at the sampling instant.

    `unmerged` and `merged` are (taps, points) on the grid `time`. Returns one dict a tap."""
    time = np.asarray(time, dtype=float)
    unmerged = np.asarray(unmerged, dtype=float)
    merged = np.asarray(merged, dtype=float)
    if unmerged.ndim != 2 or unmerged.shape != merged.shape or unmerged.shape[1] != len(time):
        raise ValueError(f"responses of shapes {unmerged.shape} and {merged.shape} on {len(time)} points")
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise ValueError("time must rise through two points or more")
    if not (np.all(np.isfinite(unmerged)) and np.all(np.isfinite(merged)) and np.isfinite(instant)):
        raise ValueError("responses or instant hold NaN or inf")
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"instant {instant:.4g} s lies outside the responses")

    rows = []
    for tap, (reference, other) in enumerate(zip(unmerged, merged)):
        # the peak is the extreme of either sign, so a tap whose path inverts is still compared
        index = int(np.argmax(np.abs(reference)))
        peak = reference[index]
        if peak == 0:
            raise ValueError(f"tap {tap} has no response")
        other_peak = other[int(np.argmax(np.abs(other)))]
        at_instant = np.interp(instant, time, other) - np.interp(instant, time, reference)
        rows.append(dict(tap=tap, peak_v=float(peak),
                         whole=float(np.max(np.abs(other - reference)) / abs(peak)),
                         peak=float(abs(other_peak - peak) / abs(peak)),
                         instant=float(abs(at_instant) / abs(peak))))
    return rows


def worst(rows):
    """(tap, figure name, value) of the largest difference; the first tap wins a tie."""
    if not rows:
        raise ValueError("no taps to compare")
    found = None
    for row in rows:
        for name in FIGURES:
            value = row[name]
            if found is None or value > found[2]:
                found = (row["tap"], name, value)
    return found


def report(corner_name, rows, instant, limit=LIMIT):
    """Printed lines and the verdict, True when every figure of every tap is within limit."""
    tap, name, value = worst(rows)
    passed = value <= limit
    lines = [f"corner {corner_name}, sampling instant {instant * 1e12:.2f} ps",
             "tap  peak (mV)  whole (%)  peak (%)  instant (%)"]
    for row in rows:
        lines.append(f"{row['tap']:3d}  {row['peak_v'] * 1e3:9.3f}  {row['whole'] * 100:9.4f}  "
                     f"{row['peak'] * 100:8.4f}  {row['instant'] * 100:11.4f}")
    verdict = "within" if passed else "NOT within"
    lines.append(f"merged_check {corner_name}: {verdict} {limit * 100:g} %, worst {value * 100:.4f} % "
                 f"({name} of tap {tap})")
    return lines, passed


def composed_corner(name, inputs, workdir):
    """The corner from a copy of signoff's composed header and netlist, checked against the corner's
    own supply and temperature so that another corner's files cannot pass for it."""
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for file_name in (HEADER, NETLIST):
        source = Path(inputs) / file_name
        if not source.is_file():
            raise SpiceError(f"{source}: no such file (run the model bench at {name} to compose it)")
        shutil.copyfile(source, workdir / file_name)
    saved = {key: os.environ.get(key) for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    os.environ.update(SIGNOFF_CORNER=name, SIGNOFF_HEADER=str(workdir / HEADER),
                      SIGNOFF_NETLIST=str(workdir / NETLIST))
    try:
        corner = corner_from_env(workdir)
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
    for key in ("vdd", "temp"):
        if key not in corner.params or abs(corner.params[key] - CORNERS[name][key]) > 1e-9:
            raise SpiceError(f"{workdir / HEADER} gives {key} {corner.params.get(key)}, "
                             f"not the {CORNERS[name][key]} of corner {name}")
    if ".subckt" not in (workdir / NETLIST).read_text().lower():
        raise SpiceError(f"{workdir / NETLIST} defines no subcircuit")
    corner.delay_trim = delay.code_for(corner)
    return corner


def simulated(corner, workdir):
    """Pulse responses in a fresh folder, and the CPU seconds of their decks."""
    workdir = Path(workdir)
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    time, responses = blocks.pulse_responses(corner, workdir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time, responses, seconds


def sampling_instant(time, responses):
    """Where the reference eye of the responses is tallest, with the cursor at two thirds of full
    scale and the lane's PRBS7 bits."""
    from pufir.lane import COMPARED_BITS, SETTLE_BITS
    pattern = prbs.prbs7(SETTLE_BITS + COMPARED_BITS)[SETTLE_BITS:]
    return eye.tallest_instant(time, np.asarray(responses).T, pattern, deck.UI)["instant"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--inputs", required=True, type=Path,
                        help=f"folder holding signoff's {HEADER} and {NETLIST} for the corner")
    parser.add_argument("--out", type=Path, help="scratch folder, build/merged_check/CORNER by default")
    args = parser.parse_args(argv)
    out = args.out or ROOT / "build" / "merged_check" / args.corner

    corner = composed_corner(args.corner, args.inputs, out / "inputs")
    time, unmerged, unmerged_seconds = simulated(corner, out / "unmerged")
    merged_corner = blocks.shared_corner(corner, out / "inputs")
    merged_time, merged, merged_seconds = simulated(merged_corner, out / "merged")
    if not np.array_equal(time, merged_time):
        raise RuntimeError("the two netlists' responses lie on different grids")

    instant = sampling_instant(time, unmerged)
    rows = differences(time, unmerged, merged, instant)
    lines, passed = report(args.corner, rows, instant)
    print("\n".join(lines))
    print(f"cpu unmerged {unmerged_seconds:.1f} s, merged {merged_seconds:.1f} s")
    with open(out / "differences.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["tap", "peak_v", "whole", "peak", "instant"])
        for row in rows:
            writer.writerow([row["tap"], f"{row['peak_v']:.6e}", f"{row['whole']:.4e}",
                             f"{row['peak']:.4e}", f"{row['instant']:.4e}"])
    np.savez(out / "responses.npz", time=time, unmerged=unmerged, merged=merged, instant=instant)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

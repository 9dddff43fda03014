"""Plots for the datasheet from lane or model run folders.

    python -m pufir.plots eye|training RUN_FOLDER OUT.png
    python -m pufir.plots margin|bathtub MODEL_FOLDER... OUT.png
    python -m pufir.plots pole-sweep SWEEP_FOLDER OUT.png
"""

import argparse
import re
from pathlib import Path

import numpy as np

from pufir import deck
from pufir.spice import read_wrdata

RAISED_NOISE = 6e-3        # V rms, where 2e5 bits count errors across the UI
COUNTED_BITS = 200_000
LANE_COLUMNS = ["sum", "ck2g", "idd"] + [f"{kind}{half}{bit}" for half in (0, 1) for bit in range(4)
                                         for kind in ("q", "r")]


def run_label(folder):
    """Corner and commit of the run, from the first line of its lane_codes.txt."""
    first = (Path(folder) / "lane_codes.txt").read_text().splitlines()[0]
    match = re.match(r"run (\w+) (.+)", first)
    if not match:
        raise ValueError(f"{folder}: lane_codes.txt does not name its run")
    return match.group(1), match.group(2)


def folded(time, voltage, start, ui, spans=2, points=128):
    """The waveform from start on, cut into traces of `spans` UI on a common grid."""
    grid = np.arange(spans * points) * ui / points
    traces = []
    while start + spans * ui <= time[-1]:
        traces.append(np.interp(start + grid, time, voltage))
        start += ui
    if not traces:
        raise ValueError("the waveform is shorter than one trace")
    return grid, np.array(traces)


def eye_plot(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    data = read_wrdata(folder / "lane.txt", LANE_COLUMNS)
    notes = (folder / "lane_codes.txt").read_text()
    instant = float(re.search(r"instant_ps (\S+)", notes).group(1)) * 1e-12
    corner, name = run_label(folder)
    from pufir.lane import SETTLE_BITS, TX_START
    sample = TX_START + instant
    start = sample + SETTLE_BITS * deck.UI - deck.UI
    grid, traces = folded(data["time"], data["sum"], start, deck.UI)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    axes.plot((grid - deck.UI) * 1e12, traces.T * 1e3, color="tab:blue", alpha=0.25, linewidth=0.7)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("summer, differential (mV)")
    axes.set_title(f"Summer eye, transistor lane at {corner} (schematic), {len(traces)} UI\n{name}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def read_trace(path):
    """training.csv as {column: array}. A missing column or a garbled row raises."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no training trace")
    names = lines[0].split(",")
    if names[0] != "word_cycle":
        raise ValueError(f"{path}: the first column is not word_cycle")
    rows = []
    for line in lines[1:]:
        values = line.split(",")
        if len(values) != len(names):
            raise ValueError(f"{path}: row of {len(values)} values for {len(names)} columns")
        rows.append([int(value) for value in values])
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def training_plot(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    trace = read_trace(folder / "training.csv")
    corner, name = run_label(folder)
    cycles = trace.pop("word_cycle")
    figure, (weights, trims) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=80, sharex=True)
    for column in [key for key in trace if key.startswith("w")]:
        weights.step(cycles, trace[column], where="post", label=column)
    for column in [key for key in trace if not key.startswith("w")]:
        trims.step(cycles, trace[column], where="post", label=column.replace("_", " "))
    weights.set_ylabel("weight code")
    trims.set_ylabel("trim and threshold code")
    trims.set_xlabel("word cycle")
    for axes in (weights, trims):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, ncol=4, loc="best")
    weights.set_title(f"Training on the model at {corner}\n{name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def read_response(folder):
    """The trained response of a model run and its sampling instant."""
    folder = Path(folder)
    data = np.loadtxt(folder / "response.txt", ndmin=2)
    if data.shape[1] != 2 or len(data) < 100:
        raise ValueError(f"{folder}/response.txt is not a time and response table")
    notes = (folder / "lane_codes.txt").read_text()
    match = re.search(r"instant_ps (\S+)", notes)
    if not match:
        raise ValueError(f"{folder}/lane_codes.txt has no instant")
    return data[:, 0], data[:, 1], float(match.group(1)) * 1e-12


def margin_plot(folders, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from pufir import eye
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    names = set()
    for folder in folders:
        corner, name = run_label(folder)
        names.add(name)
        time, response, instant = read_response(folder)
        offsets, margins = eye.margin_scan(time, response, instant, ui=deck.UI)
        axes.plot(offsets, margins * 1e3, label=corner)
    axes.axhline(20, color="tab:red", linewidth=0.8, linestyle="--", label="stretch, 20 mV")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("sampling instant from t_m (UI)")
    axes.set_ylabel("margin at 1e-12 (mV)")
    axes.set_title(f"Margin scan, model, {eye.NOISE * 1e3:g} mV rms noise, {eye.JITTER:g} UI rms jitter\n"
                   + ", ".join(sorted(names)), fontsize=9)
    axes.set_ylim(bottom=-10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def read_long_run(folder):
    """The data slicers' trained thresholds (V) and the long run's errors and bits, from lane_codes.txt."""
    notes = (Path(folder) / "lane_codes.txt").read_text()
    match = re.search(r"data_thresholds_mv (\S+) (\S+) long_errors (\d+) long_bits (\d+)", notes)
    if not match:
        raise ValueError(f"{folder}/lane_codes.txt has no long run")
    thresholds = np.array([float(match.group(1)), float(match.group(2))]) * 1e-3
    if not np.all(np.isfinite(thresholds)):
        raise ValueError(f"{folder}/lane_codes.txt: thresholds not finite")
    return dict(thresholds=thresholds, errors=int(match.group(3)), bits=int(match.group(4)))


def bathtub_plot(folders, out, counted_bits=COUNTED_BITS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    from pufir import eye
    figure, axes = plt.subplots(figsize=(5, 4), dpi=80)
    names = set()
    corners = []
    bits = set()
    for index, folder in enumerate(folders):
        corner, name = run_label(folder)
        names.add(name)
        color = f"C{index}"
        corners.append(Line2D([], [], color=color, label=corner))
        time, response, instant = read_response(folder)
        long = read_long_run(folder)
        bits.add(long["bits"])
        options = dict(ui=deck.UI, threshold=long["thresholds"])
        offsets, ratios = eye.bathtub(time, response, instant, **options)
        axes.semilogy(offsets, ratios, color=color)

        # the long run at t_m, as its bound when it counted nothing
        counted = long["errors"] / long["bits"] if long["errors"] else eye.rate_bound(0, long["bits"])
        axes.semilogy([0], [counted], "o" if long["errors"] else "v", color=color)

        # raised noise, estimated and counted
        _, raised = eye.bathtub(time, response, instant, noise=RAISED_NOISE, **options)
        axes.semilogy(offsets, raised, color=color, linestyle=":", linewidth=1)
        points = offsets[::4]
        counted = np.array([eye.long_run(time, response, instant + offset * deck.UI, count=counted_bits,
                                         noise=RAISED_NOISE, **options)["ratio"] for offset in points])
        shown = counted > 0
        axes.semilogy(points[shown], counted[shown], "x", color=color, markersize=5)

    styles = [Line2D([], [], color="black", label="estimate"),
              Line2D([], [], color="black", linestyle=":", marker="x", markersize=5, linewidth=1,
                     label=f"{RAISED_NOISE * 1e3:g} mV rms, estimate and {counted_bits:.0e} bits counted"),
              Line2D([], [], color="black", marker="v", linestyle="",
                     label="bound after no error in " + ", ".join(f"{count:.0e}" for count in sorted(bits)) + " bits")]
    axes.axhline(eye.BER, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling instant from t_m (UI)")
    axes.set_ylabel("bit error ratio")
    axes.set_title(f"Bathtub, model, {eye.NOISE * 1e3:g} mV rms noise, {eye.JITTER:g} UI rms jitter\n"
                   + ", ".join(sorted(names)), fontsize=9)
    axes.grid(alpha=0.3, which="major")
    axes.legend(handles=corners + styles, fontsize=6, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.17))
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def read_pole_sweep(folder):
    """pole_sweep.csv as {column: array} of the numbers, and the run's notes from pole_sweep.txt."""
    folder = Path(folder)
    lines = (folder / "pole_sweep.csv").read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{folder}/pole_sweep.csv has no rows")
    names = lines[0].split(",")
    numeric = ["pole_ghz", "reference_eye_mv", "trained_eye_mv"]
    if any(name not in names for name in numeric):
        raise ValueError(f"{folder}/pole_sweep.csv lacks one of {numeric}")
    rows = []
    for line in lines[1:]:
        values = line.split(",")
        if len(values) != len(names):
            raise ValueError(f"{folder}/pole_sweep.csv: row of {len(values)} values for {len(names)} columns")
        rows.append([float(values[names.index(name)]) for name in numeric])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{folder}/pole_sweep.csv holds values that are not finite")
    notes = (folder / "pole_sweep.txt").read_text()
    match = re.search(r"run (\w+) (.+)\ng0 (\S+) p0_ghz (\S+) gbw_ghz (\S+)", notes)
    if not match:
        raise ValueError(f"{folder}/pole_sweep.txt does not name its run and pole")
    run = dict(corner=match.group(1), name=match.group(2), pole_ghz=float(match.group(4)),
               gbw_ghz=float(match.group(5)))
    return {name: table[:, index] for index, name in enumerate(numeric)}, run


def pole_sweep_plot(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table, run = read_pole_sweep(folder)
    order = np.argsort(table["pole_ghz"])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    axes.plot(table["pole_ghz"][order], table["reference_eye_mv"][order], "o-", markersize=3,
              label="best eye the weights allow")
    axes.plot(table["pole_ghz"][order], table["trained_eye_mv"][order], "s-", markersize=3,
              label="trained eye")
    axes.axvline(run["pole_ghz"], color="tab:gray", linewidth=0.8, linestyle=":",
                 label=f"measured pole, {run['pole_ghz']:.2f} GHz")
    axes.axhline(50, color="tab:red", linewidth=0.8, linestyle="--", label="specification, 50 mV")
    axes.set_xlabel("summer pole (GHz)")
    axes.set_ylabel("eye height (mV)")
    axes.set_title(f"Model eye against the summer pole at {run['corner']}, {run['gbw_ghz']:.2f} GHz "
                   f"gain-bandwidth\n{run['name']}", fontsize=9)
    axes.set_ylim(0, max(60, 1.1 * table["reference_eye_mv"].max()))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["eye", "training", "margin", "bathtub", "pole-sweep"])
    parser.add_argument("folders", nargs="+")
    parser.add_argument("out")
    args = parser.parse_args()
    if args.kind == "margin":
        margin_plot(args.folders, args.out)
    elif args.kind == "bathtub":
        bathtub_plot(args.folders, args.out)
    elif len(args.folders) != 1:
        parser.error(f"{args.kind} takes one run folder")
    elif args.kind == "pole-sweep":
        pole_sweep_plot(args.folders[0], args.out)
    else:
        (eye_plot if args.kind == "eye" else training_plot)(args.folders[0], args.out)


if __name__ == "__main__":
    main()

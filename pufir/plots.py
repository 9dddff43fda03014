"""Plots for the datasheet from a lane run folder: python -m pufir.plots RUN_FOLDER OUT.png."""

import argparse
import re
from pathlib import Path

import numpy as np

from pufir import deck
from pufir.spice import read_wrdata

LANE_COLUMNS = ["sum", "ck2g", "idd"] + [f"{kind}{half}{bit}" for half in (0, 1) for bit in range(4)
                                         for kind in ("q", "r")]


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
    corner = re.search(r"\* pufir lane at (\w+)", (folder / "lane.sp").read_text()).group(1)
    from pufir.lane import SETTLE_BITS, TX_START
    sample = TX_START + instant
    start = sample + SETTLE_BITS * deck.UI - deck.UI
    grid, traces = folded(data["time"], data["sum"], start, deck.UI)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot((grid - deck.UI) * 1e12, traces.T * 1e3, color="tab:blue", alpha=0.25, linewidth=0.7)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("summer, differential (mV)")
    axes.set_title(f"Summer eye, transistor lane at {corner}, {len(traces)} UI", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("out")
    args = parser.parse_args()
    eye_plot(args.folder, args.out)


if __name__ == "__main__":
    main()

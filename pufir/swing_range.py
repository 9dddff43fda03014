"""Input swing range: DC compression of the line and tap 0, and the lane at tt from half to twice the swing.

    python3 -m pufir.swing_range [--out build/swing_range] [--table doc/swing_range.rst] [--jobs 2]
"""

import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pufir import blocks, deck, delay
from pufir.junctions import junction_text
from pufir.spice import (BENCH_PARAMS, CORNERS as CORNER_SETTINGS, ROOT, Corner, SpiceError, cell_files, cpu_seconds,
                         read_wrdata, run, write_header)
from pufir.wire_loads import commit_name, parse_figures

CONFIG = "signoff/pufir.toml"
CORNERS = ("tt", "ss", "ff")
SPEC_VPPD = 0.8                     # open circuit behind 100 ohm
MULTIPLES = tuple(2 ** (step / 2) for step in range(-2, 3))
COMPRESSION_DB = 1.0
FIT_STEPS = 10

# the open-circuit drive, to four times the specification's swing either way
SWEEP_MULTIPLE = 4.0
SWEEP_STEPS = 400

PATHS = (("line", "in0 to in4", "in4"), ("stage1", "in0 to in1", "in1"),
         ("tap0", "in0 to tap 0's output current", "itap0"), ("summer", "in0 to the summer, tap 0 alone", "sum"))
SWEEP_COLUMNS = ["pad", "in0", "in1", "in2", "in3", "in4", "itap0", "sump", "sumn"]

LANE_FIGURES = ("prbs_errors", "prbs_bits", "eye_height_mv", "eye_width_ui", "model_eye_height_mv",
                "reference_eye_mv", "trained_eye_ratio", "w0_code", "w1_code", "w2_code", "w3_code",
                "w4_code", "threshold_code", "end_stops")

# return loss against added pad capacitance, a side
RL_CORNERS = ("tt", "ss")
RL_PAD_CAPS = tuple(150e-15 + 10e-15 * step for step in range(21))
RL_LIMIT_DB = 10.0

# switch characterisation: one PMOS at the termination's common mode
SWITCH_FINS = 64
TERMINATION_CM = 0.86               # vtt over vdd, from rx_term's 1400/8600 divider


# measurement

def compression(inputs, outputs, level_db=COMPRESSION_DB):
    """The 1 dB point of a swept transfer.

    The gain at a level a is the secant (y(a) - y(-a)) / 2a, so an offset cancels, and it is held
    against the slope at zero over the sweep's first step. Returns dict(gain, point, reached, span):
    point is the level where the secant has fallen level_db below the slope (None when the sweep
    never gets there), reached the most compression found, span the largest level swept."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 5:
        raise ValueError("a transfer needs two equal one-dimensional sweeps of at least five points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the transfer holds a value that is not a number")
    if np.all(np.diff(x) < 0):
        x, y = x[::-1], y[::-1]
    if not np.all(np.diff(x) > 0):
        raise ValueError("the sweep's input does not rise or fall steadily")
    span = min(-x[0], x[-1])
    if span <= 0:
        raise ValueError("the sweep does not cross zero")

    step = float(np.min(np.diff(x)))
    gain = slope_at_zero(x, y)
    levels = np.unique(np.concatenate([np.abs(x[(np.abs(x) <= span) & (np.abs(x) >= step)]), [span]]))
    secant = (np.interp(levels, x, y) - np.interp(-levels, x, y)) / (2 * levels)
    # a secant that turns against the slope is past any compression
    with np.errstate(divide="ignore", invalid="ignore"):
        drop = np.where(secant / gain > 0, 20 * np.log10(np.abs(gain / secant)), np.inf)

    point = None
    past = np.nonzero(drop >= level_db)[0]
    if len(past):
        index = past[0]
        if index == 0:
            point = float(levels[0])
        else:
            low, high = drop[index - 1], drop[index]
            share = 1.0 if not math.isfinite(high) else (level_db - low) / (high - low)
            point = float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    return dict(gain=float(gain), point=point, reached=float(np.max(drop)), span=float(span))


def slope_at_zero(x, y):
    """The slope at zero of a cubic fitted to the sweep's points within FIT_STEPS of its own steps.

    The simulator's tolerance leaves about 0.02 mV of scatter on each DC point, which moved the
    slope between neighbouring 1 mV steps by 2 %, so the fit averages it."""
    window = FIT_STEPS * float(np.min(np.diff(x)))
    near = np.abs(x) <= window * (1 + 1e-9)
    if np.count_nonzero(near) < 7 or x[near].min() > -window / 2 or x[near].max() < window / 2:
        raise ValueError("the sweep has too few points about zero for its slope")
    gain = float(np.polyfit(x[near], y[near], 3)[2])
    if gain == 0:
        raise ValueError("the transfer has no gain at zero")
    return gain


def drop_at(inputs, outputs, level):
    """Compression in dB of the secant at one level against the slope at zero."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if np.all(np.diff(x) < 0):
        x, y = x[::-1], y[::-1]
    if not (x[0] <= -level and x[-1] >= level):
        raise ValueError(f"level {level:.4g} lies outside the sweep")
    gain = slope_at_zero(x, y)
    secant = (np.interp(level, x, y) - np.interp(-level, x, y)) / (2 * level)
    if secant / gain <= 0:
        return math.inf
    return float(20 * np.log10(abs(gain / secant)))


# DC sweep

def sweep_deck(corner):
    """Tap 0 at full scale into the summer, the line behind the termination, and a DC sweep of the
    open-circuit drive at the pads."""
    codes = deck.Codes(delay_trim=corner.delay_trim, weights=[deck.WEIGHT_FULL_SCALE] + [0] * (deck.TAPS - 1))
    text = blocks.front_end(codes, slicers=False)
    # Taps 1 to 4 take their node's common mode alone, so their leak at code 0 stays off the summer.
    for tap in range(1, deck.TAPS):
        text = text.replace(f"Xt{tap} in{tap}p in{tap}n", f"Xt{tap} cm{tap} cm{tap}")
        text += f"\nEcm{tap} cm{tap} 0 vol='(v(in{tap}p)+v(in{tap}n))/2'"
    moved = text.replace("Xt0 in0p in0n w0p w0n sump sumn", "Xt0 in0p in0n w0p w0n t0p t0n")
    if moved == text:
        raise SpiceError("tap 0's instance line is not the one the sweep deck expects")
    drive = SWEEP_MULTIPLE * SPEC_VPPD / 2
    lines = [f"* swing range: DC transfer of the termination, line and tap 0 at {corner.name}",
             blocks.header(corner), ".option itl2=200", deck.supplies(), moved,
             "* tap 0's output current",
             "Vit0p t0p sump 0", "Vit0n t0n sumn 0",
             "* transmitter behind 50 ohm a side around the termination's own level, as behind the",
             "* board's coupling capacitors",
             "Evp txp vtt vin 0 0.5", "Evn txn vtt vin 0 -0.5", "Rtxp txp padp 50", "Rtxn txn padn 50",
             "Vin vin 0 0"]
    # A DC sweep would let each stage's offset loop cancel the drive, so a 0 V source across the
    # loop's sense capacitor holds it at its zero-input state, as the capacitor does at signal rates.
    lines += [f"Vhold{stage} xd{stage}.senp xd{stage}.senn 0" for stage in range(1, 5)]
    nodes = " ".join(f"v(in{node}p)-v(in{node}n)" for node in range(5))
    lines += [".control",
              f"dc Vin {-drive:.4f} {drive:.4f} {2 * drive / SWEEP_STEPS:.6f}",
              f"wrdata swing.txt v(padp)-v(padn) {nodes} i(Vit0p)-i(Vit0n) v(sump) v(sumn)",
              ".endc", ".end"]
    return "\n".join(lines)


def read_sweep(path):
    """The sweep's columns by name, with the summer's difference, or an error for a short or garbled file."""
    if not Path(path).exists():
        raise SpiceError(f"{path} is missing")
    try:
        data = read_wrdata(path, SWEEP_COLUMNS)
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from None
    if len(data["time"]) < SWEEP_STEPS // 2:
        raise SpiceError(f"{path}: {len(data['time'])} points for a sweep of {SWEEP_STEPS + 1}")
    data["drive"] = data.pop("time")
    data["sum"] = data["sump"] - data["sumn"]
    return data


def sweep_figures(data):
    """Each path's small-signal gain, 1 dB point and compression at the table's multiples."""
    nominal_drive = SPEC_VPPD / 2
    in0_nominal = (np.interp(nominal_drive, data["drive"], data["in0"])
                   - np.interp(-nominal_drive, data["drive"], data["in0"])) / 2
    pad_nominal = (np.interp(nominal_drive, data["drive"], data["pad"])
                   - np.interp(-nominal_drive, data["drive"], data["pad"])) / 2
    if in0_nominal <= 0:
        raise ValueError("in0 does not follow the drive")
    figures = dict(in0_nominal=float(in0_nominal), pad_nominal=float(pad_nominal),
                   ratio=float(in0_nominal / pad_nominal), paths={})
    for name, _, column in PATHS:
        found = compression(data["in0"], data[column])
        found["multiple"] = None if found["point"] is None else found["point"] / in0_nominal
        found["at"] = {multiple: drop_at(data["in0"], data[column], multiple * in0_nominal)
                       for multiple in (1.0, 1.1, 2.0)}
        figures["paths"][name] = found
    return figures


def run_sweep(corner_name, out):
    workdir = (out / "dc" / corner_name).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    corner = own_corner(corner_name, workdir)
    corner.delay_trim = delay.code_for(corner)
    (workdir / "swing.txt").unlink(missing_ok=True)
    run(sweep_deck(corner), workdir, "swing")
    figures = sweep_figures(read_sweep(workdir / "swing.txt"))
    figures["cpu"] = sum(cpu_seconds(workdir).values())
    return figures


def own_corner(name, workdir):
    """A corner with our own header and netlist, as for work outside signoff, without touching the
    environment that the threads share."""
    workdir = Path(workdir)
    header = workdir / "header.spice"
    write_header(header, name)
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in cell_files()))
    return Corner(name, header, netlist, dict(CORNER_SETTINGS[name], **BENCH_PARAMS))


# signoff runs

def timed(command, log_path):
    """Runs a command with its output in a log, and returns (exit status, CPU seconds of it and its children)."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def lane_point(multiple, out):
    """The lane at tt with the transmitter's swing at `multiple` times the specification's."""
    vppd = SPEC_VPPD * multiple
    folder = out / f"lane_{multiple:.2f}"
    command = ["signoff", "sim", CONFIG, "lane", "--corner", "tt", "-j", "1", "--at", f"tx_vppd={vppd:.4f}",
               "--out", str(folder)]
    status, cpu = timed(command, f"{folder}.log")
    return dict(multiple=multiple, vppd=vppd, status=status, cpu=cpu, **lane_figures(folder))


def lane_figures(folder):
    """The lane's printed figures from its one run folder; a missing figure fails."""
    logs = sorted(Path(folder).glob("spec/lane/*/command.log"))
    if len(logs) != 1:
        raise SpiceError(f"{folder}: {len(logs)} lane run logs, not one")
    printed = parse_figures(logs[0].read_text(errors="replace"))
    missing = [name for name in LANE_FIGURES if name not in printed]
    if missing:
        raise SpiceError(f"{logs[0]}: no {', '.join(missing)}")
    return {name: printed[name][-1] for name in LANE_FIGURES}


def return_loss_margin(out):
    """Return loss at 8 GHz and below against the pad capacitance, worst of the termination's spread, and the
    capacitance a side that can be added at the pad before it reaches 10 dB.

    Returns ({corner: [(added fF, dB)]}, {corner: added fF or None}, CPU seconds)."""
    folder = out / "rl"
    caps = ",".join(f"{cap:.4g}" for cap in RL_PAD_CAPS)
    command = ["signoff", "sim", CONFIG, "rl", "--corner", ",".join(RL_CORNERS), "-j", "1",
               "--at", f"pad_cap={caps}", "--out", str(folder)]
    _, cpu = timed(command, f"{folder}.log")
    worst = worst_return_loss(folder / "spec" / "values.csv")
    curves, margins = {}, {}
    for corner in RL_CORNERS:
        scale = CORNER_SETTINGS[corner]["cscale"]
        points = sorted((round((cap - RL_PAD_CAPS[0]) * scale * 1e15, 3), loss)
                        for (where, cap), loss in worst.items() if where == corner)
        if len(points) != len(RL_PAD_CAPS):
            raise SpiceError(f"rl at {corner}: {len(points)} pad capacitances of {len(RL_PAD_CAPS)}")
        curves[corner] = points
        margins[corner] = crossing(points, RL_LIMIT_DB)
    return curves, margins, cpu


def worst_return_loss(path):
    """signoff's return_loss values as {(corner, pad_cap): lowest dB over the termination's spread}."""
    if not Path(path).exists():
        raise SpiceError(f"{path} is missing")
    worst = {}
    with open(path) as table:
        for record in csv.DictReader(table):
            if record["row"] != "return_loss":
                continue
            corner, *settings = record["where"].split()
            words = dict(word.split("=", 1) for word in settings)
            if "pad_cap" not in words:
                raise SpiceError(f"{path}: return_loss at {record['where']} has no pad_cap")
            key = (corner, float(words["pad_cap"]))
            worst[key] = min(worst.get(key, math.inf), float(record["value"]))
    if not worst:
        raise SpiceError(f"{path}: no return_loss row")
    return worst


def crossing(points, limit):
    """The first x where the falling y of sorted (x, y) points reaches limit, by linear interpolation, or None."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 >= limit >= y1 and y0 != y1:
            return x0 + (y0 - limit) / (y0 - y1) * (x1 - x0)
    if points and points[0][1] < limit:
        return points[0][0]
    return None


def switch_estimate(corner_name, out):
    """On-resistance and on and off capacitance of a SWITCH_FINS PMOS at the corner, per fin."""
    workdir = (out / "switch" / corner_name).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    corner = own_corner(corner_name, workdir)
    vdd = corner.vdd
    level = TERMINATION_CM * vdd
    fins = SWITCH_FINS
    area = junction_text(fins)
    text = "\n".join([
        f"* switch characterisation at {corner.name}",
        f".include {corner.header}", ".options klu",
        "Vdd vdd 0 {vdd}",
        "* on-resistance, drain swept 10 mV either side of the source",
        f"Vs s 0 {level:.5f}", f"Vd d 0 dc {level:.5f}",
        f"Non d 0 s vdd pmos_slvt l=20n nfin={fins} {area}",
        "* on switch with both ends on the node, off switch with its source held",
        f"Vnode node 0 dc {level:.5f} ac 1",
        f"Nonc node 0 node vdd pmos_slvt l=20n nfin={fins} {area}",
        f"Vnodeoff nodeoff 0 dc {level:.5f} ac 1", f"Vquiet quiet 0 {level:.5f}",
        f"Noff nodeoff vdd quiet vdd pmos_slvt l=20n nfin={fins} {area}",
        ".control",
        f"dc Vd {level - 0.01:.5f} {level + 0.01:.5f} 0.01",
        "wrdata switch_dc.txt i(Vd)",
        "ac lin 1 1e9 1e9",
        "wrdata switch_ac.txt imag(i(Vnode)) imag(i(Vnodeoff))",
        ".endc", ".end"])
    for name in ("switch_dc.txt", "switch_ac.txt"):
        (workdir / name).unlink(missing_ok=True)
    run(text, workdir, "switch")
    current = read_wrdata(workdir / "switch_dc.txt", ["i"])
    if len(current["time"]) != 3:
        raise SpiceError(f"switch deck: {len(current['time'])} DC points, not 3")
    resistance = 0.02 / abs(current["i"][2] - current["i"][0])
    admittance = read_wrdata(workdir / "switch_ac.txt", ["on", "off"])
    omega = 2 * math.pi * 1e9
    on = abs(admittance["on"][0]) / omega
    off = abs(admittance["off"][0]) / omega
    return dict(fin_ohm=resistance * fins, on_ff_per_fin=on * 1e15 / fins, off_ff_per_fin=off * 1e15 / fins,
                cpu=sum(cpu_seconds(workdir).values()))


# the termination from its netlist

def termination(path=ROOT / "spice" / "rx_term.sp"):
    """rx_term's resistors a side above and below in0, in ohm, from its netlist."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(R(?:top|bot)[pn])\s+\S+\s+\S+\s+\{([\d.]+)\*rscale\}", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if set(values) != {"Rtopp", "Rbotp", "Rtopn", "Rbotn"}:
        raise SpiceError(f"{path}: termination resistors {sorted(values)}")
    if values["Rtopp"] != values["Rtopn"] or values["Rbotp"] != values["Rbotn"]:
        raise SpiceError(f"{path}: the two sides differ")
    return values["Rtopp"], values["Rbotp"]


def switch_sizes(top, bottom, switch):
    """Two ways of halving the termination's ratio, each sized at the worst corner's on-resistance.

    The tap select moves in0 between the present tap and one at half the bottom resistor, so its
    switches carry only in0's gate current, and each may add the divider's own source resistance at
    in0. The shorting pair keeps in0 where it is and moves half the bottom resistor into the top, so
    its switches carry the termination's current and get a tenth of the resistor they short.
    Returns {name: dict(budget_ohm, fins, added_ff)} with the capacitance a side of one switch on and
    one off at the corner of the highest per-fin capacitance."""
    source = (50 + top) * bottom / (50 + top + bottom)
    segment = bottom / 2
    fin_ohm = max(figures["fin_ohm"] for figures in switch.values())
    per_fin = max(figures["on_ff_per_fin"] + figures["off_ff_per_fin"] for figures in switch.values())
    sizes = {}
    for name, budget in (("tap select", source), ("shorting pair", segment / 10)):
        fins = math.ceil(fin_ohm / budget)
        sizes[name] = dict(budget_ohm=budget, fins=fins, added_ff=fins * per_fin)
    return sizes


def with_in0_load(deck_text, farads):
    """The composed rl deck with a capacitor from each side of in0 to ground, ahead of its control block."""
    if deck_text.count("\n.control") != 1 or " in0p in0n " not in deck_text:
        raise SpiceError("the rl deck has no single control block or no in0 nets")
    added = f"* switch capacitance at in0\nCswp in0p 0 {farads:.4g}\nCswn in0n 0 {farads:.4g}\n.control"
    return deck_text.replace("\n.control", "\n" + added, 1)


def return_loss_with_in0_load(folder, farads, out):
    """Return loss of each nominal-pad rl run of a folder, rerun unchanged and with `farads` at in0 a side.

    Returns [(run, unchanged dB, loaded dB)]."""
    import shutil
    results = []
    runs = sorted(path for path in (Path(folder) / "spec" / "rl").iterdir()
                  if f"pad_cap_{RL_PAD_CAPS[0]:.4g}_" in path.name)
    if not runs:
        raise SpiceError(f"{folder}: no rl run at the nominal pad capacitance")
    for source in runs:
        figures = {}
        for label, load in (("same", 0.0), ("loaded", farads)):
            target = (out / "rl_in0" / label / source.name).resolve()
            if target.exists():
                shutil.rmtree(target)
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("run.log*"))
            text = (target / "run.sp").read_text()
            log = run(with_in0_load(text, load) if load else text, target, "run")
            printed = parse_figures(log).get("return_loss_db")
            if not printed:
                raise SpiceError(f"{target}: no return_loss_db")
            figures[label] = printed[-1]
        corner, rscale = source.name.split("_")[0], source.name.rsplit("_", 1)[1]
        results.append((f"{corner} at rscale {rscale}", figures["same"], figures["loaded"]))
    return results


# table

def multiple_text(value):
    return "none in the sweep" if value is None else f"{value:.2f}"


def table_rst(corners, lane, rl, switch, sizes, in0_runs, commit, date, cpu_minutes, lane_note):
    """The results as reStructuredText, written for the datasheet to include."""
    lines = [".. Written by python3 -m pufir.swing_range (make swing-range); do not edit.", "",
             f"Run on {date} at commit {commit} by ``make swing-range``, schematic, {cpu_minutes:.1f} CPU-minutes. "
             f"The DC sweep drives the pads through 50 Ω a side up to {SWEEP_MULTIPLE:g} times the "
             "specification's swing with tap 0 at full scale, the other taps at code 0 and each stage's "
             "offset loop held at its zero-input state. A level is an amplitude at in0 (half its "
             "peak-to-peak), and its multiple is of in0's amplitude at the specification's 0.8 Vppd. "
             "Compression is the secant gain over ±level against the slope at zero.", "",
             ".. list-table:: DC compression at each corner's own temperature",
             "   :header-rows: 1", ""]
    header = ["Corner", "Path", "Small-signal gain", "1 dB point at in0", "Times the swing",
              "At 1 times", "At 1.1 times", "At 2 times"]
    lines += [f"   * - {header[0]}"] + [f"     - {name}" for name in header[1:]]
    for corner, figures in corners.items():
        for name, label, _ in PATHS:
            found = figures["paths"][name]
            unit = " mS" if name == "tap0" else ""
            gain = f"{found['gain'] * 1e3:.3f}{unit}" if name == "tap0" else f"{found['gain']:.3f}"
            point = "none" if found["point"] is None else f"±{found['point'] * 1e3:.1f} mV"
            cells = [corner, label, gain, point, multiple_text(found["multiple"])]
            cells += [f"{found['at'][multiple]:.2f} dB" for multiple in (1.0, 1.1, 2.0)]
            lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    lines += ["", "in0's amplitude at the specification's swing is "
              + ", ".join(f"±{figures['in0_nominal'] * 1e3:.1f} mV at {corner}" for corner, figures in corners.items())
              + f" (the pads at ±{corners['tt']['pad_nominal'] * 1e3:.0f} mV at tt and a ratio of "
              f"{corners['tt']['ratio']:.3f}).", ""]

    if lane:
        lines += [".. list-table:: Lane at tt, trained on the model at each swing", "   :header-rows: 1", ""]
        header = ["Times the swing", "Transmitter", "Errors", "Bits", "Eye height", "Eye width",
                  "Model eye", "w0 to w4", "CPU"]
        lines += [f"   * - {header[0]}"] + [f"     - {name}" for name in header[1:]]
        for point in lane:
            codes = ", ".join(str(int(point[f"w{tap}_code"])) for tap in range(deck.TAPS))
            cells = [f"{point['multiple']:.2f}", f"{point['vppd'] * 1e3:.0f} mVppd", f"{point['prbs_errors']:.0f}",
                     f"{point['prbs_bits']:.0f}", f"{point['eye_height_mv']:.1f} mV",
                     f"{point['eye_width_ui']:.3f} UI", f"{point['model_eye_height_mv']:.1f} mV", codes,
                     f"{point['cpu'] / 60:.1f} min"]
            lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
        lines += [""]
    if lane_note:
        lines += [lane_note, ""]

    curves, margins = rl
    lines += [".. list-table:: Return loss to 8 GHz, worst of the termination's spread, against capacitance added at the pad",
              "   :header-rows: 1", ""]
    lines += ["   * - Added a side"] + [f"     - {corner}" for corner in curves]
    for index in range(len(RL_PAD_CAPS)):
        added = next(iter(curves.values()))[index][0]
        lines += [f"   * - {added:.1f} fF"] + [f"     - {curves[corner][index][1]:.2f} dB" for corner in curves]
    lines += ["", "The capacitance that takes the return loss to 10 dB is "
              + ", ".join(f"{'more than the sweep' if margin is None else f'{margin:.1f} fF'} at {corner}"
                          for corner, margin in margins.items()) + ".", ""]

    lines += [".. list-table:: PMOS switch at the termination's common mode (0.86 vdd), gate at vss",
              "   :header-rows: 1", "",
              "   * - Corner", "     - On-resistance of one fin", "     - On, both ends on the node",
              "     - Off, drain on the node"]
    for corner, figures in switch.items():
        lines += [f"   * - {corner}", f"     - {figures['fin_ohm'] / 1e3:.2f} kΩ",
                  f"     - {figures['on_ff_per_fin']:.3f} fF a fin", f"     - {figures['off_ff_per_fin']:.3f} fF a fin"]
    lines += ["", ".. list-table:: Switches to halve the ratio, sized at the worst corner's on-resistance",
              "   :header-rows: 1", "",
              "   * - Arrangement", "     - On-resistance budget", "     - Fins a switch", "     - One on and one off, a side"]
    for name, size in sizes.items():
        lines += [f"   * - {name}", f"     - {size['budget_ohm']:.2f} Ω", f"     - {size['fins']:,}",
                  f"     - {size['added_ff']:.0f} fF"]
    lines += ["", "Return loss with the tap select's capacitance at in0 a side, by a rerun of signoff's composed "
              "rl deck with two capacitors added (unchanged rerun, then loaded): "
              + "; ".join(f"{name} {same:.2f} to {loaded:.2f} dB" for name, same, loaded in in0_runs) + "."]
    return "\n".join(lines) + "\n"


def past_compression(corners, corner="tt"):
    """Paths past 1 dB at the specification's swing at the corner, as text, or an empty list."""
    return [f"{label} {found['at'][1.0]:.2f} dB" for name, label, _ in PATHS if name in ("line", "tap0")
            for found in [corners[corner]["paths"][name]] if found["at"][1.0] > COMPRESSION_DB]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "swing_range")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "swing_range.rst")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, at most 2")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, 2))
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    commit = commit_name()
    started = time.time()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        corners = dict(zip(CORNERS, pool.map(lambda name: run_sweep(name, out), CORNERS)))
    for corner, figures in corners.items():
        for name, label, _ in PATHS:
            found = figures["paths"][name]
            point = "none" if found["point"] is None else f"{found['point'] * 1e3:.2f} mV"
            print(f"{corner} {name}: gain {found['gain']:.5g}, 1 dB point at in0 {point} "
                  f"({multiple_text(found['multiple'])} times), at 1x {found['at'][1.0]:.2f} dB, "
                  f"at 2x {found['at'][2.0]:.2f} dB, most {found['reached']:.2f} dB over ±{found['span'] * 1e3:.0f} mV")

    past = past_compression(corners)
    lane_note = ""
    if past:
        lane_note = ("At tt and the specification's swing the DC sweep finds " + " and ".join(past)
                     + " of compression, past 1 dB.")
        print(lane_note, file=sys.stderr)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        lane = list(pool.map(lambda multiple: lane_point(multiple, out), MULTIPLES))
    for point in lane:
        print(f"lane {point['multiple']:.2f}x ({point['vppd'] * 1e3:.0f} mVppd): errors {point['prbs_errors']:.0f} "
              f"in {point['prbs_bits']:.0f}, eye {point['eye_height_mv']:.2f} mV {point['eye_width_ui']:.3f} UI, "
              f"signoff exit {point['status']}, {point['cpu']:.0f} CPU s")

    curves, margins, _ = return_loss_margin(out)
    for corner, margin in margins.items():
        print(f"rl {corner}: 10 dB at {margin} fF added a side, {curves[corner][0][1]:.2f} dB as drawn")
    switch = {name: switch_estimate(name, out) for name in CORNERS}
    top, bottom = termination()
    sizes = switch_sizes(top, bottom, switch)
    for name, size in sizes.items():
        print(f"{name}: {size['budget_ohm']:.3f} ohm, {size['fins']} fins, {size['added_ff']:.1f} fF a side")
    in0_runs = return_loss_with_in0_load(out / "rl", sizes["tap select"]["added_ff"] * 1e-15, out)
    for name, same, loaded in in0_runs:
        print(f"rl {name}: {same:.3f} dB unchanged, {loaded:.3f} dB with the tap select at in0")

    self_usage = os.times()
    cpu = self_usage.user + self_usage.system + self_usage.children_user + self_usage.children_system
    print(f"cpu {cpu:.0f} s, wall {time.time() - started:.0f} s", file=sys.stderr)
    args.table.write_text(table_rst(corners, lane, (curves, margins), switch, sizes, in0_runs, commit,
                                    datetime.date.today().isoformat(), cpu / 60, lane_note))
    return 0


if __name__ == "__main__":
    sys.exit(main())

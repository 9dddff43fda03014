"""Delay of one dly_stage at the corner's trim code: python -m pufir.delay prints tap_delay_ps, stage_gain,
stage_loss_8g_db, and with --stages each stage's delay on the whole line."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

from pufir import spice
from pufir.deck import tap_dummy, tap_size
from pufir.waveform import signed_crossings

TABLE = Path(__file__).resolve().parent / "trim_table.csv"
SETTLE_NS = 0.15
EDGES_NS = (0.4, 0.9, 1.4)
STOP_NS = 1.8
PROBES = ("in1p", "in1n", "in2p", "in2n")
LINE_PROBES = tuple(f"in{node}{side}" for node in range(5) for side in "pn")

# Gain-loop control voltage of a stage at each corner, a starting guess for the operating point only
CONTROL_GUESS = {"tt": 0.37, "ss": 0.46, "ff": 0.35}


# Measurement

def midpoint(time, value, start):
    """Halfway between the settled low and high of a waveform after start."""
    window = value[time >= start]
    low, high = np.percentile(window, 2), np.percentile(window, 98)
    if high - low <= 0:
        raise ValueError("waveform never switches")
    return 0.5 * (low + high), high - low


def stage_delay(time, source, sink, start=0.0):
    """Mean delay from each 50% crossing of source to the next crossing of sink, which must go the same way.

    Both are differential waveforms. Raises when the sink edge goes the other way (inverted or swapped),
    when an edge has no partner, or when the inputs are not usable waveforms.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    sink = np.asarray(sink, dtype=float)
    if time.ndim != 1 or len(time) < 3 or source.shape != time.shape or sink.shape != time.shape:
        raise ValueError("time, source and sink must be 1-D arrays of one length, at least 3 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(source)) and np.all(np.isfinite(sink))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")

    source_level, source_swing = midpoint(time, source, start)
    sink_level, sink_swing = midpoint(time, sink, start)
    edges_in = [edge for edge in signed_crossings(time, source, source_level) if edge[0] >= start]
    edges_out = [edge for edge in signed_crossings(time, sink, sink_level) if edge[0] >= start]
    if not edges_in:
        raise ValueError("no source edge after the start")

    delays = []
    for when, direction in edges_in:
        later = [edge for edge in edges_out if edge[0] > when]
        if not later:
            raise ValueError(f"source edge at {when:.4g} has no sink edge after it")
        if later[0][1] != direction:
            raise ValueError(f"sink edge after {when:.4g} goes the other way")
        delays.append(later[0][0] - when)
    if len(edges_out) != len(edges_in):
        raise ValueError(f"{len(edges_in)} source edges but {len(edges_out)} sink edges")
    return float(np.mean(delays)), sink_swing / source_swing


# Trim table

def read_table(path=TABLE):
    """Chosen code of each corner, from the committed table."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no trim table at {path}")
    chosen = {}
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row.get("chosen") == "1":
                if row["corner"] in chosen:
                    raise ValueError(f"{path}: two codes chosen for {row['corner']}")
                chosen[row["corner"]] = int(row["code"])
    if not chosen:
        raise ValueError(f"{path}: no code chosen")
    return chosen


def code_for(corner, table=TABLE):
    chosen = read_table(table)
    if corner.name in chosen:
        return chosen[corner.name]
    raise KeyError(f"trim table has no code for corner {corner.name}")


# Deck

def deck(corner, code, workdir, whole_line=False):
    """The stage under test (in1 to in2) driven by a stage behind the termination and loaded by the next
    stage, with a tap on every line node. The whole line adds the fourth stage and tap 4, and runs the
    transient alone."""
    stages = ["xdrive", "xdut", "xload"] + (["xlast"] if whole_line else [])
    lines = [
        "* delay: " + ("the whole line" if whole_line else "one dly_stage between its neighbours")
        + ", a tap on every line node",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* Some corners miss the operating point without a shunt, 1 Tohm on every node.",
        ".option rshunt=1e12",
        "* With the default sparse solver the ff transient stalls within the first 25 ps.",
        ".options klu",
        "",
        "* supply and bias",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref {20u/rscale}",
        "Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias",
        "* an ideal current into a diode gate can run away in gmin stepping, so start it near its level",
        ".nodeset v(iref)=0.33 v(nb_dly)=0.33 v(nb_tap)=0.33 v(nb_clk)=0.33 v(pb_sum)=0.38",
        "",
    ]
    lines += [
        "",
        "* transmitter behind 50 ohm a side, 100 nF coupling and pad capacitance",
        f"Vtxp txp 0 dc 0 ac 0.5 pwl({pwl_text(corner, 1)})",
        f"Vtxn txn 0 dc 0 ac 0.5 180 pwl({pwl_text(corner, -1)})",
        "Rtxp txp txap 50",
        "Rtxn txn txan 50",
        "Cacp txap padp 100n",
        "Cacn txan padn 100n",
        "Cpadp padp 0 {pad_cap*cscale}",
        "Cpadn padn 0 {pad_cap*cscale}",
        "Xterm padp padn in0p in0n vtt vdd 0 rx_term",
        "",
        "* line: driver stage, stage under test, load stage" + (", last stage" if whole_line else ""),
        "Xdrive in0p in0n in1p in1n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage",
        "Xdut in1p in1n in2p in2n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage",
        "Xload in2p in2n in3p in3n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage",
    ]
    if whole_line:
        lines.append("Xlast in3p in3n in4p in4n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage")
    lines += [
        "",
        "* The loops' operating point is hard to find from scratch, so start them near it.",
        ".nodeset " + " ".join(f"v({stage}.vctl)={CONTROL_GUESS.get(corner.name, 0.4)} "
                               f"v({stage}.oe1p)=0.5 v({stage}.oe1n)=0.5 v({stage}.oe2p)=0.46 v({stage}.oe2n)=0.46"
                               for stage in stages),
        "",
        "* taps at weight zero into a resistive stand-in for the summer",
        "Vweight wmid 0 {0.65*vdd}",
        "Rweight wmid wz 1k",
        "Rsump vdd sump 200",
        "Rsumn vdd sumn 200",
    ]
    for tap in range(len(stages) + 1):
        lines.append(f"Xtap{tap} in{tap}p in{tap}n wz wz sump sumn nb_tap vdd 0 ffe_tap {tap_size(tap)}")
        lines += tap_dummy(tap, f"in{tap}p", f"in{tap}n")
    lines += ["", "* trim code"]
    for bit in range(4):
        lines.append(f"Vtrim{bit} trim{bit} 0 {corner.vdd if code >> bit & 1 else 0.0}")
    if whole_line:
        vectors = " ".join(f"v({probe})" for probe in LINE_PROBES)
        lines += ["", ".control", f"tran 0.5p {STOP_NS}n 0 1p", f"wrdata {workdir}/line_{code}.txt {vectors}",
                  ".endc", ".end", ""]
        return "\n".join(lines)
    vectors = " ".join(f"v({probe})" for probe in PROBES)
    lines += [
        "",
        ".control",
        "ac dec 20 1e7 1e10",
        "let hdut = (v(in2p)-v(in2n))/(v(in1p)-v(in1n))",
        "let hmag = abs(hdut)",
        "* 100 MHz, far above the offset loops' corners",
        "meas ac low find hmag at=1e8",
        "meas ac high find hmag at=8e9",
        "echo stage_low = $&low",
        "echo stage_high = $&high",
        f"tran 0.5p {STOP_NS}n 0 1p",
        f"wrdata {workdir}/delay_{code}.txt {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pwl_text(corner, sign):
    """One side of the open-circuit swing tx_vppd with tx_edge edges. It starts at zero and steps low
    first, because the coupling capacitors charge to the starting level."""
    swing = sign * corner["tx_vppd"] / 4
    edge = corner["tx_edge"]
    points = [(0.0, 0.0), (SETTLE_NS * 1e-9, 0.0), (SETTLE_NS * 1e-9 + edge, -swing)]
    level = -swing
    for when in EDGES_NS:
        points.append((when * 1e-9, level))
        level = -level
        points.append((when * 1e-9 + edge, level))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def measure(corner, codes, workdir, name="delay"):
    """Runs one deck a code, each from a fresh operating point, and returns {code: (delay_ps, gain, loss_8g_db)}."""
    workdir = Path(workdir)
    results = {}
    for code in codes:
        log = spice.run(deck(corner, code, workdir), workdir, f"{name}_{code}")
        figures = {}
        for line in log.splitlines():
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in ("stage_low", "stage_high"):
                figures[parts[0].strip()] = float(parts[1])
        if len(figures) != 2 or not (figures["stage_low"] > 0 and figures["stage_high"] > 0):
            raise spice.SpiceError(f"{name}_{code}: no AC gain in the log")
        data = spice.read_wrdata(workdir / f"delay_{code}.txt", list(PROBES))
        delay, _ = stage_delay(data["time"], data["in1p"] - data["in1n"], data["in2p"] - data["in2n"],
                               start=(EDGES_NS[0] - 0.1) * 1e-9)
        low, high = figures["stage_low"], figures["stage_high"]
        results[code] = (delay * 1e12, low, 20 * math.log10(low / high))
    return results


def stage_delays(time, line):
    """Delay of each stage from one line node's differential waveform to the next, in order."""
    nodes = sorted(line)
    if nodes != list(range(len(nodes))) or len(nodes) < 2:
        raise ValueError(f"line nodes {nodes} are not in0 onwards without a gap")
    return [stage_delay(time, line[node], line[node + 1], start=(EDGES_NS[0] - 0.1) * 1e-9)[0]
            for node in nodes[:-1]]


def measure_line(corner, code, workdir):
    """Each stage's delay in ps on the whole line at one code."""
    workdir = Path(workdir)
    spice.run(deck(corner, code, workdir, whole_line=True), workdir, f"line_{code}")
    data = spice.read_wrdata(workdir / f"line_{code}.txt", list(LINE_PROBES))
    line = {node: data[f"in{node}p"] - data[f"in{node}n"] for node in range(5)}
    return [value * 1e12 for value in stage_delays(data["time"], line)]


def main():
    corner = spice.corner_from_env()
    workdir = spice.work_dir("delay")
    code = code_for(corner)
    if sys.argv[1:] == ["--stages"]:
        delays = measure_line(corner, code, workdir)
        for stage, value in enumerate(delays, 1):
            print(f"stage{stage}_delay_ps = {value:.3f}")
        print(f"stage_delay_spread_ps = {max(delays) - min(delays):.3f}")
        print(f"trim code {code} at corner {corner.name}", file=sys.stderr)
        return
    if sys.argv[1:]:
        raise ValueError(f"unknown arguments {sys.argv[1:]}, only --stages")
    delay, gain, loss = measure(corner, [code], workdir)[code]
    print(f"tap_delay_ps = {delay:.3f}")
    print(f"stage_gain = {gain:.4f}")
    print(f"stage_loss_8g_db = {loss:.3f}")
    print(f"trim code {code} at corner {corner.name}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        print(f"delay: {error}", file=sys.stderr)
        sys.exit(1)

"""Offset and gain of the four-stage line with threshold mismatch on every transistor: python -m pufir.line_mismatch."""

import re
import sys

import numpy as np

from pufir import delay, spice

SEEDS = (1, 2, 3)
SWEEP = 0.25          # V differential at the pads, each way
DEVICE = re.compile(r"^(N\S+ .*?nfin=\d+)", re.M)


def mismatched(body, name, rng, sigma):
    """A copy of a subcircuit under a new name with a fixed random threshold shift on each transistor."""
    copy = DEVICE.sub(lambda match: f"{match.group(1)} delvtrand={rng.normal(0, sigma):.6f}", body)
    return copy.replace(f".subckt {name} ", f".subckt {name}_mm ").replace(f".ends {name}", f".ends {name}_mm")


def subcircuit(netlist, name):
    start = netlist.index(f".subckt {name} ")
    end = netlist.index(f".ends {name}", start) + len(f".ends {name}")
    return netlist[start:end]


def deck(corner, seed, code):
    netlist = corner.netlist.read_text()
    rng = np.random.default_rng(seed)
    stages = []
    for stage in range(1, 5):
        body = mismatched(subcircuit(netlist, "dly_stage"), "dly_stage", rng, corner["vt_sigma"])
        stages.append(body.replace("dly_stage_mm", f"dly_stage_mm{stage}"))
    trims = {f"trim{bit}": (code >> bit) & 1 for bit in range(4)}
    lines = [
        f"* line with mismatch, seed {seed}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "\n".join(stages),
        ".option rshunt=1e12",
        ".options klu",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref {20u/rscale}",
        "Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias",
        ".nodeset v(iref)=0.33 v(nb_dly)=0.33 v(nb_tap)=0.33 v(nb_clk)=0.33 v(pb_sum)=0.38",
        "* pads driven around vtt through 50 ohm a side",
        "Vdif dif 0 0",
        "Ep sp vtt dif 0 0.5",
        "En sn vtt dif 0 -0.5",
        "Rsp sp padp 50",
        "Rsn sn padn 50",
        "Xterm padp padn in0p in0n vtt vdd 0 rx_term",
    ]
    for name, level in trims.items():
        lines.append(f"V{name} {name} 0 {{{level}*vdd}}")
    for stage in range(1, 5):
        lines.append(f"Xs{stage} in{stage - 1}p in{stage - 1}n in{stage}p in{stage}n trim3 trim2 trim1 trim0 "
                     f"nb_dly vdd 0 dly_stage_mm{stage}")
    lines += ["* taps at weight zero as the line's load", "Vw wz 0 {0.65*vdd}",
              "Rsp1 vdd sump 1k", "Rsn1 vdd sumn 1k"]
    for tap in range(5):
        lines.append(f"Xt{tap} in{tap}p in{tap}n wz wz sump sumn nb_tap vdd 0 ffe_tap")
    lines += [".control", f"dc Vdif {-SWEEP} {SWEEP} 0.0125",
              f"wrdata line_mm{seed}.txt " + " ".join(f"v(in{k}p)-v(in{k}n)" for k in range(5)),
              ".endc", ".end"]
    return "\n".join(lines)


def figures(sweep, nodes):
    """Offset at in4 with no input, and the line's gain to in4 over in0's +-50 mV, against the sweep."""
    sweep = np.asarray(sweep, dtype=float)
    nodes = [np.asarray(node, dtype=float) for node in nodes]
    if len(nodes) != 5 or any(node.shape != sweep.shape for node in nodes) or len(sweep) < 5:
        raise ValueError("need the sweep and five line nodes of equal length")
    if not all(np.all(np.isfinite(node)) for node in nodes):
        raise ValueError("line nodes hold NaN or inf")
    centre = int(np.argmin(np.abs(sweep)))
    offset = nodes[4][centre]
    low = int(np.argmin(np.abs(nodes[0] + 0.05)))
    high = int(np.argmin(np.abs(nodes[0] - 0.05)))
    if nodes[0][high] - nodes[0][low] <= 0:
        raise ValueError("in0 does not follow the pads")
    gain = (nodes[4][high] - nodes[4][low]) / (nodes[0][high] - nodes[0][low])
    return offset, gain


def main():
    corner = spice.corner_from_env()
    workdir = spice.work_dir("line_mismatch")
    code = delay.code_for(corner)
    offsets, gains = [], []
    for seed in SEEDS:
        spice.run(deck(corner, seed, code), workdir, f"line_mm{seed}")
        data = spice.read_wrdata(workdir / f"line_mm{seed}.txt", [f"in{k}" for k in range(5)])
        offset, gain = figures(data["time"], [data[f"in{k}"] for k in range(5)])
        offsets.append(offset)
        gains.append(gain)
        print(f"seed {seed}: in4 offset {offset * 1e3:.1f} mV, line gain {gain:.3f}", file=sys.stderr)
    print(f"in4_offset_mv = {max(abs(value) for value in offsets) * 1e3:.2f}")
    print(f"line_gain_min = {min(gains):.4f}")
    print(f"seeds = {len(SEEDS)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        print(f"line_mismatch: {error}", file=sys.stderr)
        sys.exit(1)

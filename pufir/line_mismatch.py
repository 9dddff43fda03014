"""Offset, gain and gain-loop margins of the four-stage line with threshold mismatch on every transistor:
python -m pufir.line_mismatch."""

import resource
import sys

import numpy as np

from pufir import delay, gain_loop, spice
from pufir.deck import tap_dummy, tap_size

SEEDS = (1, 2, 3)
NODES = [f"in{k}" for k in range(5)]

# in0 steps by +-50 mV at every corner. Each level is read over its last 50 ps, more than twice the
# line's settling time at ss after the edge, and three orders of magnitude before the offset loops
# move. The ripple is read over the last 300 ps of each hold, most of a period of the gain loops'
# oscillation at ff.
IN0_STEP = 0.05
HOLD_NS = 0.6
EDGE_NS = 0.02
READ_NS = 0.05
RIPPLE_NS = 0.3


def termination_ratio(netlist):
    """Share of the pad swing that rx_term passes to in0, from its resistors padp-inp and inp-vtt."""
    cells = spice.subcircuits(netlist)
    if "rx_term" not in cells:
        raise ValueError("no rx_term in the netlist")
    ports, _, body = cells["rx_term"]
    pad, tap, vtt = ports[0], ports[2], ports[4]
    top = bottom = None
    for line in body:
        words = line.split()
        if words[0][0].lower() != "r" or len(words) < 4:
            continue
        nodes = {words[1], words[2]}
        value = float(eval(words[3].strip("{}"), {"__builtins__": {}}, {"rscale": 1.0}))
        if nodes == {pad, tap}:
            top = value
        elif nodes == {tap, vtt}:
            bottom = value
    if top is None or bottom is None or not top > 0 or not bottom > 0:
        raise ValueError("rx_term lacks a resistor from the pad to the tap or from the tap to vtt")
    return bottom / (top + bottom)


def pad_step(rscale, ratio):
    """Open-circuit step across the pads that moves in0 by IN0_STEP, behind 50 ohm a side into the
    termination's 50*rscale, which passes `ratio` of the pad swing to in0."""
    if not rscale > 0:
        raise ValueError(f"rscale must be positive, not {rscale}")
    if not 0 < ratio < 1:
        raise ValueError(f"the termination's ratio must lie between 0 and 1, not {ratio}")
    return IN0_STEP / ratio * (1 + 1 / rscale)


def step_pwl(step):
    """Quiet at the operating point, then -step, then +step."""
    first = EDGE_NS
    second = first + EDGE_NS + HOLD_NS
    points = [(0, 0), (first, 0), (first + EDGE_NS, -step), (second, -step), (second + EDGE_NS, step),
              (second + EDGE_NS + HOLD_NS, step)]
    return " ".join(f"{when * 1e-9:.4g} {level:.4g}" for when, level in points)


def read_windows():
    """End of the low and the high hold, in seconds."""
    low_end = 2 * EDGE_NS + HOLD_NS
    high_end = low_end + EDGE_NS + HOLD_NS
    return [(end - READ_NS) * 1e-9 for end in (low_end, high_end)], [end * 1e-9 for end in (low_end, high_end)]


def deck(corner, seed, code, workdir, sigma=None, edit=None, commands=None):
    """The line with seed's draws on its four stages. sigma overrides the corner's vt_sigma, edit
    rewrites each stage's subcircuit text, and commands replace the transient's control block."""
    netlist = corner.netlist.read_text()
    rng = np.random.default_rng(seed)
    sigma = corner["vt_sigma"] if sigma is None else sigma
    stages = []
    for stage in range(1, 5):
        text = spice.mismatched(netlist, "dly_stage", rng, sigma, name=f"dly_stage_mm{stage}")
        stages.append(edit(text) if edit else text)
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
        "",
        "* pads driven around vtt through 50 ohm a side",
        f"Vdif dif 0 pwl({step_pwl(pad_step(corner['rscale'], termination_ratio(netlist)))})",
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
    lines += ["", "* taps at weight zero into the summer, trim at zero", "Vw wz 0 {0.65*vdd}",
              "Rzero lo 0 100", "Xload sump sumn pb_sum lo lo lo lo lo lo lo vdd 0 ffe_load"]
    for tap in range(5):
        lines.append(f"Xt{tap} in{tap}p in{tap}n wz wz sump sumn nb_tap vdd 0 ffe_tap {tap_size(tap)}")
        lines += tap_dummy(tap, f"in{tap}p", f"in{tap}n")
    # With the taps at weight zero the summer's outputs are equal, and at a threshold of zero the
    # four latches are balanced exactly, where the operating point of seed 2 failed at ff.
    lines += ["", "* four slicers as the summer's load, clock high as on the summer bench, threshold at half scale",
              "Vck ck 0 {vdd}", "Vtsign tsign 0 {vdd}", "Vone one 0 {vdd}", "Rone one hi 100",
              "Xthr lo hi lo lo lo lo lo thp thn vdd 0 thr_dac"]
    for slicer in range(4):
        lines.append(f"Xsl{slicer} sump sumn thp thn ck sl{slicer}p sl{slicer}n tsign lo lo lo lo lo lo lo vdd 0 slicer")

    lines += ["", "* the loops' operating point is hard to find from scratch, so start them near it"]
    control = delay.CONTROL_GUESS[corner.name]
    for stage in range(1, 5):
        lines.append(f".nodeset v(xs{stage}.vctl)={control} v(xs{stage}.oe1p)=0.5 v(xs{stage}.oe1n)=0.5 "
                     f"v(xs{stage}.oe2p)=0.46 v(xs{stage}.oe2n)=0.46")

    if commands is None:
        commands = step_commands(workdir, f"line_mm{seed}")
    return "\n".join(lines + commands)


def step_commands(workdir, label):
    """The transient of the steps, from the operating point, which is read from its first sample."""
    stop = read_windows()[1][-1]
    vectors = [f"v({node}p)-v({node}n)" for node in NODES] + [f"v(xs{stage}.vctl)" for stage in range(1, 5)]
    return [".control", f"tran 1p {stop:.4e} 0 2p", f"wrdata {workdir}/{label}.txt " + " ".join(vectors),
            ".endc", ".end"]


def operating_point(columns, stages=4):
    """vctl of each stage and the offset at each line node, from the first sample of the transient."""
    wanted = [f"vctl{stage}" for stage in range(1, stages + 1)] + NODES
    missing = [name for name in wanted if name not in columns or len(columns[name]) == 0]
    if missing:
        raise ValueError(f"operating point lacks {', '.join(missing)}")
    controls = [float(columns[f"vctl{stage}"][0]) for stage in range(1, stages + 1)]
    offsets = [float(columns[node][0]) for node in NODES]
    if not all(np.isfinite(controls + offsets)):
        raise ValueError("operating point holds NaN or inf")
    return controls, offsets


def step_gains(time, nodes, starts, ends):
    """Each stage's gain and the line's gain from in0 to the last node, from the low and high levels.

    nodes are the differential line nodes in order; starts and ends bound the low then the high window."""
    time = np.asarray(time, dtype=float)
    nodes = [np.asarray(node, dtype=float) for node in nodes]
    if len(nodes) < 2 or any(node.shape != time.shape for node in nodes) or len(time) < 5:
        raise ValueError("need a time axis and two or more line nodes of equal length")
    if not all(np.all(np.isfinite(node)) for node in [time] + nodes):
        raise ValueError("line nodes hold NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    levels = []
    for start, end in zip(starts, ends):
        window = (time >= start) & (time <= end)
        if window.sum() < 2:
            raise ValueError(f"no samples between {start:.3g} and {end:.3g} s")
        levels.append([float(np.mean(node[window])) for node in nodes])
    swings = [high - low for low, high in zip(*levels)]
    if swings[0] <= 0:
        raise ValueError("in0 does not follow the pads")
    stages = [later / earlier if earlier != 0 else 0.0 for earlier, later in zip(swings, swings[1:])]
    return stages, swings[-1] / swings[0], swings[0]


def ripple(time, nodes, ends, span=RIPPLE_NS * 1e-9):
    """Largest peak-to-peak of any node over the last span of each hold, with the index of that node."""
    time = np.asarray(time, dtype=float)
    nodes = [np.asarray(node, dtype=float) for node in nodes]
    if not nodes or any(node.shape != time.shape for node in nodes):
        raise ValueError("need a time axis and line nodes of equal length")
    if not all(np.all(np.isfinite(node)) for node in [time] + nodes):
        raise ValueError("line nodes hold NaN or inf")
    worst = (-1.0, -1)
    for end in ends:
        window = (time >= end - span) & (time <= end)
        if window.sum() < 2:
            raise ValueError(f"no samples in the {span:.3g} s before {end:.3g} s")
        for index, node in enumerate(nodes):
            worst = max(worst, (float(np.ptp(node[window])), index))
    return worst


def summarise(seeds):
    """The worst figures over the seeds, each seed given as (offsets in0..in4, stage gains, line gain)."""
    if not seeds:
        raise ValueError("no seeds to summarise")
    return {
        "in4_offset_mv": max(abs(offsets[-1]) for offsets, _, _ in seeds) * 1e3,
        "tap_offset_max_mv": max(max(abs(value) for value in offsets) for offsets, _, _ in seeds) * 1e3,
        "line_gain_min": min(gain for _, _, gain in seeds),
        "stage_gain_mismatch_min": min(min(stages) for _, stages, _ in seeds),
        "stage_gain_mismatch_max": max(max(stages) for _, stages, _ in seeds),
    }


def loop_rows(corner, seed, code, workdir, solution):
    """Every stage's gain loop opened at its control and swept, from the closed loop's solution. Seed 0
    is the line without mismatch."""
    sigma = 0.0 if seed == 0 else None
    text = deck(corner, max(seed, 1), code, workdir, sigma=sigma, edit=gain_loop.open_loop,
                commands=gain_loop.nodesets(solution) + gain_loop.ac_commands(workdir, seed))
    spice.run(text, workdir, f"loop_{seed}")
    return gain_loop.read_loops(workdir, seed, solution)


def main():
    corner = spice.corner_from_env()
    workdir = spice.work_dir("line_mismatch")
    code = delay.code_for(corner)
    starts, ends = read_windows()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    seeds = []
    ripples = []

    # The line without mismatch takes the same steps, so the row's own step is seen apart from the
    # mismatch. Every line's loops start from the first step of its own transient.
    nominal = deck(corner, 1, code, workdir, sigma=0.0, commands=step_commands(workdir, "line_mm0"))
    loops = loop_rows(corner, 0, code, workdir, gain_loop.initial_solution(spice.run(nominal, workdir, "line_mm0")))
    data = spice.read_wrdata(workdir / "line_mm0.txt", NODES + [f"vctl{stage}" for stage in range(1, 5)])
    stages, nominal_gain, swing = step_gains(data["time"], [data[node] for node in NODES], starts, ends)
    if abs(swing - 2 * IN0_STEP) > 0.02 * 2 * IN0_STEP:
        raise ValueError(f"line without mismatch: in0 steps by {swing * 1e3:.1f} mV, not {2 * IN0_STEP * 1e3:.0f} mV")
    print("without mismatch: stage gain " + " ".join(f"{value:.3f}" for value in stages)
          + f", line gain {nominal_gain:.3f} over {swing * 1e3:.1f} mV at in0", file=sys.stderr)

    for seed in SEEDS:
        log = spice.run(deck(corner, seed, code, workdir), workdir, f"line_mm{seed}")
        loops += loop_rows(corner, seed, code, workdir, gain_loop.initial_solution(log))
        data = spice.read_wrdata(workdir / f"line_mm{seed}.txt", NODES + [f"vctl{stage}" for stage in range(1, 5)])
        controls, offsets = operating_point(data)
        stages, line_gain, swing = step_gains(data["time"], [data[node] for node in NODES], starts, ends)
        if abs(swing - 2 * IN0_STEP) > 0.02 * 2 * IN0_STEP:
            raise ValueError(f"seed {seed}: in0 steps by {swing * 1e3:.1f} mV, not {2 * IN0_STEP * 1e3:.0f} mV")
        wobble, node = ripple(data["time"], [data[name] for name in NODES], ends)
        seeds.append((offsets, stages, line_gain))
        ripples.append(wobble)
        print(f"seed {seed}: vctl " + " ".join(f"{value:.3f}" for value in controls)
              + " V, offset in0..in4 " + " ".join(f"{value * 1e3:.1f}" for value in offsets)
              + " mV, stage gain " + " ".join(f"{value:.3f}" for value in stages)
              + f", line gain {line_gain:.3f} over {swing * 1e3:.1f} mV at in0"
              + f", ripple {wobble * 1e3:.2f} mV p-p at {NODES[node]}", file=sys.stderr)
    for row in loops:
        print(gain_loop.describe("ac", row), file=sys.stderr)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"line_mismatch at {corner.name}: {seconds:.1f} CPU seconds", file=sys.stderr)

    for name, value in summarise(seeds).items():
        print(f"{name} = {value:.4f}")
    print(f"line_gain_nominal = {nominal_gain:.4f}")
    print(f"line_ripple_max_mv = {max(ripples) * 1e3:.4f}")
    print(f"seeds = {len(SEEDS)}")
    worst, railed = gain_loop.judge([row[4:] for row in loops])
    print(f"loops = {len(loops)}")
    print(f"loops_railed = {railed}")
    if worst is None:
        print("a gain loop away from its rails has no crossover, or none crosses over, so no margin is given",
              file=sys.stderr)
    else:
        print(f"loop_margin_min_deg = {worst:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        print(f"line_mismatch: {error}", file=sys.stderr)
        sys.exit(1)

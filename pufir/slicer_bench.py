"""Slicer offset after trim over fixed mismatch seeds, and the trim's reach against the raw sigma."""

import re
import resource
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pufir import delay, junctions
from pufir.deck import tap_dummy, tap_size
from pufir.spice import SpiceError, corner_from_env, mismatched, run, work_dir

SEEDS = tuple(range(1, 33))
TRIM_MAX = 127
SOURCE_OHMS = 1e3

# A transient stops once the latch has decided, that is once xa and xb and the outputs all stand at
# least 0.9 vdd apart and agree, and outp is read there. A decision that is not made before ck falls
# is read from outp at 130 ps, 22 ps after ck falls at the slicer at ss, and counted as open if the
# outputs are less than 0.9 vdd apart even there.
READ_TIME = 130e-12
SETTLED = 0.9

# the StrongARM's regenerating nodes inside the slicer cell
LATCH = ("xa", "xb")

# Every step's operating point starts from the one at the window's centre with outp and outn tied,
# and its output latch must stay undecided, because a held decision moves the trip point by about
# 0.9 mV at tt. Gmin stepping alone lands on a held decision now and then.
UNDECIDED = 0.1

# The raw window reaches past the trim at every corner (284 mV at ff), and a seed at its edge fails
# the bench, because leaving it out would read the sigma low. Its 5 mV cells only have to predict a
# code inside the trim window.
RAW_WINDOW = 0.32
RAW_STEPS = 7
NOMINAL_WINDOW = 0.4
NOMINAL_STEPS = 8

# The first try at a seed's code is bisected in three times the 8 mV limit. A later try only looks
# for a better code than one whose figure is already known, so it searches a quarter of that window
# in cells of the same size, and a bracket at its edge leaves the known figure standing.
TRIM_WINDOW = 0.024
TRIM_STEPS = 8
RETRY_WINDOW = 0.006
RETRY_STEPS = 6
RETRIES = 3


# mismatched copies

Cells = namedtuple("Cells", "slicer dac definitions")
NOMINAL = Cells("slicer", "thr_dac", "")


def seed_cells(netlist_text, seed, sigma):
    """The seed's own slicer and threshold DAC, drawn from fixed generators."""
    slicer = f"slicer_s{seed}"
    dac = f"thr_dac_s{seed}"
    definitions = [mismatched(netlist_text, "slicer", np.random.default_rng(seed), sigma, name=slicer),
                   mismatched(netlist_text, "thr_dac", np.random.default_rng(10_000 + seed), sigma, name=dac)]
    return Cells(slicer, dac, "\n".join(definitions))


# summer operating point

def summer_deck(corner, delay_trim):
    """The summer with its bias, line, taps, load and four slicers, wired as in pufir_rx."""
    # Every weight sits at code 0, the signed DAC's midscale, because offset calibration sets the
    # slicer trims there. A tap's tail current does not depend on its weight, so the trained codes
    # move the common mode by less than a millivolt (0.8 mV at ss).
    lines = [
        "* summer operating point, the slicers' input common mode",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "* Some corners miss the operating point without a shunt, 1 Tohm on every node.",
        ".option rshunt=1e12",
        "* The default solver fails its gmin and source stepping here, KLU does not.",
        ".options klu",
        "",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref {20u/rscale}",
        "Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias",
        ".nodeset v(iref)=0.33 v(nb_dly)=0.33 v(nb_tap)=0.33 v(nb_clk)=0.33 v(pb_sum)=0.38",
        "",
        "* pads open behind the board's coupling capacitors, line at the corner's delay trim",
        "Xterm padp padn in0p in0n vtt vdd 0 rx_term",
    ]
    for bit in range(3, -1, -1):
        lines.append(f"Vdt{bit} dt{bit} 0 {{{(delay_trim >> bit) & 1}*vdd}}")
    for stage in range(1, 5):
        lines.append(f"Xd{stage} in{stage - 1}p in{stage - 1}n in{stage}p in{stage}n dt3 dt2 dt1 dt0 "
                     f"nb_dly vdd 0 dly_stage")
        lines.append(f".nodeset v(xd{stage}.vctl)=0.4 v(xd{stage}.oe1p)=0.5 v(xd{stage}.oe1n)=0.5 "
                     f"v(xd{stage}.oe2p)=0.46 v(xd{stage}.oe2n)=0.46")

    lines += ["", "* taps at weight code 0 into the load, summer trim at 0"]
    for tap in range(5):
        lines.append(f"Xw{tap} 0 0 0 0 0 0 w{tap}p w{tap}n vdd 0 wdac")
        lines.append(f"Xt{tap} in{tap}p in{tap}n w{tap}p w{tap}n sump sumn nb_tap vdd 0 ffe_tap {tap_size(tap)}")
        lines += tap_dummy(tap, f"in{tap}p", f"in{tap}n")
    lines.append("Xload sump sumn pb_sum 0 0 0 0 0 0 0 vdd 0 ffe_load")

    lines += ["", "* slicers in reset, threshold and trims at code 0",
              "Xthr 0 0 0 0 0 0 0 thp thn vdd 0 thr_dac",
              "Xthz vdd 0 0 0 0 0 0 thz thz vdd 0 thr_dac"]
    trims = " ".join(["0"] * 8)
    for name, threshold in (("sd0", "thz thz"), ("se0", "thp thn"), ("sd1", "thz thz"), ("se1", "thp thn")):
        lines.append(f"X{name} sump sumn {threshold} 0 {name}p {name}n {trims} vdd 0 slicer")

    lines += ["", ".control", "op", "let common = (v(sump)+v(sumn))/2", 'echo "input_cm = $&common"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, name, what=None):
    """The number that a run printed as `name = value`. A missing or garbled value fails."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise SpiceError(f"the run printed no {what or name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise SpiceError(f"garbled {what or name}: {match.group(0)}") from None


def read_common_mode(log, vdd):
    """The summer's common mode that the operating point printed. A missing or garbled value fails."""
    value = printed(log, "input_cm", "common mode")
    if not 0 < value < vdd:
        raise SpiceError(f"common mode {value} V lies outside the supply")
    return value


def summer_common_mode(corner, workdir):
    log = run(summer_deck(corner, delay.code_for(corner)), workdir / "summer", "summer_op")
    return read_common_mode(log, corner.vdd)


# codes

def trim_code(offset, step):
    """The signed code whose shift cancels offset. A positive code raises the trip point by step a count."""
    if not step > 0:
        raise ValueError(f"trim step {step} is not positive")
    return int(np.clip(np.rint(-offset / step), -TRIM_MAX, TRIM_MAX))


def trim_levels(code, vdd):
    """Levels of trm7..trm0 for a signed code: trm7 high lowers the trip point."""
    if abs(code) > TRIM_MAX or code != int(code):
        raise ValueError(f"trim code {code} out of range")
    magnitude = abs(int(code))
    bits = [(magnitude >> bit) & 1 for bit in range(6, -1, -1)]
    return [vdd if code < 0 else 0.0] + [vdd * bit for bit in bits]


def next_code(code, trip, step):
    """The code that moves a trip point of `trip` at `code` to zero, at least one count away."""
    if not step > 0:
        raise ValueError(f"trim step {step} is not positive")
    if trip == 0:
        return code
    move = max(1, int(np.rint(abs(trip) / step)))
    return int(np.clip(code - np.sign(trip) * move, -TRIM_MAX, TRIM_MAX))


def own_step(tried, nominal_step):
    """The seed's step from its two latest codes with a figure, or the nominal step."""
    measured = [(code, trip.value) for code, trip in tried if trip.inside]
    if len(measured) >= 2:
        (code_a, trip_a), (code_b, trip_b) = measured[-2:]
        if code_a != code_b:
            step = (trip_b - trip_a) / (code_b - code_a)
            if step > 0:
                return step
    return nominal_step


def best(tried):
    """The try with a figure and the smallest trip point, or None when no try has a figure."""
    measured = [(code, trip) for code, trip in tried if trip.inside]
    return min(measured, key=lambda entry: abs(entry[1].value)) if measured else None


# bisection

Trip = namedtuple("Trip", "value inside")


class Bisection:
    def __init__(self, centre, half_width, steps):
        self.edges = (centre - half_width, centre + half_width)
        self.low, self.high = self.edges
        self.steps = steps

    @property
    def middle(self):
        return (self.low + self.high) / 2

    @property
    def cell(self):
        return (self.edges[1] - self.edges[0]) / 2 ** self.steps

    def update(self, outp_high):
        """outp high at the middle means the trip point is below it."""
        if outp_high:
            self.high = self.middle
        else:
            self.low = self.middle

    def settle(self, low, high):
        """Takes the bracket a search run ended with, which must be one cell of this window."""
        tolerance = self.cell / 4
        if not (self.edges[0] - tolerance <= low <= high <= self.edges[1] + tolerance
                and abs(high - low - self.cell) < tolerance):
            raise SpiceError(f"bracket {low:.6g} to {high:.6g} is not one cell of {self.edges}")
        self.low, self.high = low, high

    def result(self):
        """The middle of the bracket, inside only where the bracket does not touch the window's edge,
        because the trip point may then lie anywhere beyond it."""
        tolerance = self.cell / 4
        inside = self.low - self.edges[0] > tolerance and self.edges[1] - self.high > tolerance
        return Trip(self.middle, inside)


# deck

def instance(index, vdd, vin, code, cells, common_mode):
    k = index
    def device(name, d, g, s, b, model, n):
        return f"N{name}_{k} {d} {g} {s} {b} {model} l=20n nfin={n} " + junctions.junction_text(n)

    levels = trim_levels(code, vdd)
    trims = " ".join(f"t{bit}_{k}" for bit in range(7, -1, -1))
    lines = [
        f"* seed instance {k}",
        f"Rck_{k} cks c0_{k} 200",
        device(f"c1p", f"c1_{k}", f"c0_{k}", "vdd", "vdd", "pmos_lvt", 2),
        device(f"c1n", f"c1_{k}", f"c0_{k}", "vss", "vss", "nmos_lvt", 1),
        device(f"c2p", f"c2_{k}", f"c1_{k}", "vdd", "vdd", "pmos_lvt", 4),
        device(f"c2n", f"c2_{k}", f"c1_{k}", "vss", "vss", "nmos_lvt", 3),
        device(f"c3p", f"c3_{k}", f"c2_{k}", "vdd", "vdd", "pmos_lvt", 8),
        device(f"c3n", f"c3_{k}", f"c2_{k}", "vss", "vss", "nmos_lvt", 6),
        device(f"c4p", f"ck_{k}", f"c3_{k}", "vdd", "vdd", "pmos_lvt", 16),
        device(f"c4n", f"ck_{k}", f"c3_{k}", "vss", "vss", "nmos_lvt", 12),
        f"Cck_{k} ck_{k} vss {{6f*cscale}}",
        f"Vip_{k} ip_{k} 0 dc {common_mode + vin / 2:.9g}",
        f"Vin_{k} in_{k} 0 dc {common_mode - vin / 2:.9g}",
        f"Rip_{k} ip_{k} inp_{k} {{{SOURCE_OHMS:g}*rscale}}",
        f"Rin_{k} in_{k} inn_{k} {{{SOURCE_OHMS:g}*rscale}}",
    ]
    for bit, level in zip(range(7, -1, -1), levels):
        lines.append(f"Vt{bit}_{k} t{bit}_{k} 0 dc {level:.6g}")
    lines += [
        f"Xthr_{k} vss vss vss vss vss vss vss thp_{k} thn_{k} vdd vss {cells.dac}",
        f"Xs_{k} inp_{k} inn_{k} thp_{k} thn_{k} ck_{k} outp_{k} outn_{k} {trims} vdd vss {cells.slicer}",
        device(f"lpp", f"lp_{k}", f"outp_{k}", "vdd", "vdd", "pmos_lvt", 2),
        device(f"lpn", f"lp_{k}", f"outp_{k}", "vss", "vss", "nmos_lvt", 2),
        device(f"lnp", f"ln_{k}", f"outn_{k}", "vdd", "vdd", "pmos_lvt", 2),
        device(f"lnn", f"ln_{k}", f"outn_{k}", "vss", "vss", "nmos_lvt", 2),
    ]
    return lines


def deck(corner, common_mode, cases, nodesets=None):
    """Instances for one run, each case being (input, code, cells), with starting values where given."""
    vdd = corner.vdd
    lines = ["* slicer mismatch step", f".include {corner.header}", f".include {corner.netlist}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vck cks 0 PULSE(0 {vdd} 0 15p 15p 47.5p 125p)"]
    for index, (vin, code, cells) in enumerate(cases):
        if cells.definitions:
            lines.append(cells.definitions)
        lines += instance(index, vdd, vin, code, cells, common_mode)
    if nodesets:
        items = [f"v({name})={value:.10g}" for name, value in nodesets.items()]
        lines += [".nodeset " + " ".join(items[start:start + 6]) for start in range(0, len(items), 6)]
    return "\n".join(lines) + "\n"


# statistics

def raw_figures(raw):
    """Sigma and worst of the raw offsets in volts, every seed counted. A seed whose bracket ends at the
    raw window's edge fails, because its offset is unknown and leaving it out reads the sigma low."""
    if len(raw) < 2:
        raise ValueError("fewer than two seeds have a raw offset")
    edge = [index for index, trip in enumerate(raw) if not trip.inside]
    if edge:
        raise ValueError(f"raw offset at the ±{RAW_WINDOW * 1e3:g} mV window's edge for seed indices {edge}")
    values = np.array([trip.value for trip in raw], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("raw offsets are not finite")
    return float(np.std(values, ddof=1)), float(np.max(np.abs(values)))


def trim_reach(top, bottom, nominal):
    """The smaller trip-point shift of the nominal slicer from code 0 to code +TRIM_MAX (which raises
    it) and to -TRIM_MAX (which lowers it), in volts. A swapped sign gives a negative reach."""
    ends = (top, bottom, nominal)
    if any(trip is None or not trip.inside for trip in ends):
        raise ValueError(f"the nominal slicer's trip point lies at the search window's edge: {ends}")
    if not all(np.isfinite(trip.value) for trip in ends):
        raise ValueError(f"the nominal slicer's trip points are not finite: {ends}")
    return float(min(top.value - nominal.value, nominal.value - bottom.value))


def summarize(raw, trimmed, ends):
    """Figures in volts from each seed's raw Trip, its best trimmed Trip (None where it has none) and
    the nominal slicer's Trips at codes +TRIM_MAX, -TRIM_MAX and 0.

    A seed with no trimmed figure is not counted and holds the offset at the trim window's edge or
    above. The reach ratio is the trim's reach over the raw sigma.
    """
    if len(raw) != len(trimmed) or not raw:
        raise ValueError("raw and trimmed offsets do not match seed for seed")
    raw_sigma, raw_worst = raw_figures(raw)
    reach = trim_reach(*ends)
    trimmed_values = np.array([abs(trip.value) for trip in trimmed if trip is not None and trip.inside],
                              dtype=float)
    if not np.all(np.isfinite(trimmed_values)):
        raise ValueError("offsets are not finite")
    offset = max(trimmed_values, default=0.0)
    if trimmed_values.size < len(trimmed):
        offset = max(offset, TRIM_WINDOW)
    return dict(offset=float(offset), seeds=int(trimmed_values.size), raw_sigma=raw_sigma,
                raw_worst=raw_worst, reach=reach, reach_ratio=reach / raw_sigma)


# operating point

# nodes held by sources, which take no nodeset
DRIVEN = {"vdd", "vss", "cks", "ip_0", "in_0"} | {f"t{bit}_0" for bit in range(8)}


def op_deck(corner, common_mode, case, vin):
    """The instance's operating point at one input with its outputs tied, every node printed between
    two marks."""
    lines = deck(corner, common_mode, [(vin, *case)]).splitlines()
    lines += ["Rtie_0 outp_0 outn_0 1", ".control", "op", 'echo "nodes begin"', "print all",
              'echo "nodes end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_nodesets(log, vdd):
    """The node voltages an operating point run printed, less the devices' inner nodes (named with #)
    and the nodes held by sources. A missing, empty or garbled listing fails, and so does an output
    latch that holds a decision."""
    match = re.search(r"^nodes begin\s*$(.*?)^nodes end\s*$", log, re.M | re.S)
    if not match:
        raise SpiceError("the operating point printed no node voltages")
    nodesets = {}
    for line in match.group(1).splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"(\S+)\s*=\s*(\S+)", line.strip())
        if not found:
            raise SpiceError(f"garbled node voltage: {line.strip()}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"garbled node voltage: {line.strip()}") from None
        if not np.isfinite(value):
            raise SpiceError(f"node voltage is not finite: {line.strip()}")
        if "#" not in name and name.lower() not in DRIVEN:
            nodesets[name.lower()] = value
    for name in ("outp_0", "outn_0"):
        if name not in nodesets:
            raise SpiceError(f"the operating point printed no {name}")
    if abs(nodesets["outp_0"] - nodesets["outn_0"]) > UNDECIDED * vdd:
        raise SpiceError(f"the output latch holds a decision at the operating point: outp "
                         f"{nodesets['outp_0']:.4f} V, outn {nodesets['outn_0']:.4f} V")
    return nodesets


# search

def search_deck(corner, common_mode, case, search, nodesets):
    """One run that bisects the trip point of one instance, tran by tran, and prints it."""
    lines = deck(corner, common_mode, [(search.middle, *case)], nodesets).splitlines()
    return "\n".join(lines + search_control(common_mode, search, corner.vdd)) + "\n"


def search_control(common_mode, search, vdd):
    """The settling detector and the bisection of instance 0, which print the bracket, the counts of
    decisions read at READ_TIME and of those still open there, the latest settling time and the
    widest output split at the start of a step."""
    a, b = (f"v(xs_0.{node})" for node in LATCH)
    threshold = f"{SETTLED * vdd:.6g}"
    settle = f"max(min({b}-{a}, v(outp_0)-v(outn_0)), min({a}-{b}, v(outn_0)-v(outp_0)))"
    return [f"Bsettle_0 settle_0 0 v={settle}",
            ".control",
            f"stop when v(settle_0) > {threshold}",
            f"let low = {search.low:.9g}",
            f"let high = {search.high:.9g}",
            "let step = 0",
            "let late = 0",
            "let open = 0",
            "let latest = 0",
            "let start = 0",
            f"while step < {search.steps}",
            "  let middle = (low + high)/2",
            f"  let vp = {common_mode:.9g} + middle/2",
            f"  let vn = {common_mode:.9g} - middle/2",
            "  alter vip_0 dc = $&vp",
            "  alter vin_0 dc = $&vn",
            f"  tran 2p {READ_TIME:.6g}",
            "  let last = length(time) - 1",
            "  let split = abs(v(outp_0)[0] - v(outn_0)[0])",
            "  if split > start",
            "    let start = split",
            "  end",
            "  let settled = v(settle_0)[last]",
            "  let decision = v(outp_0)[last]",
            "  let apart = abs(v(outp_0)[last] - v(outn_0)[last])",
            f"  if settled > {threshold}",
            "    if time[last] > latest",
            "      let latest = time[last]",
            "    end",
            "  else",
            "    let late = late + 1",
            f"    if apart < {threshold}",
            "      let open = open + 1",
            "    end",
            "  end",
            f"  if decision > {vdd / 2:.6g}",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "  destroy all",
            "  let step = step + 1",
            "end",
            'echo "low = $&low"',
            'echo "high = $&high"',
            'echo "late = $&late"',
            'echo "open = $&open"',
            'echo "latest = $&latest"',
            'echo "start = $&start"',
            ".endc", ".end"]


def read_bounds(log):
    """The last bracket that a search run printed. A missing or garbled value fails."""
    found = {name: printed(log, name, f"{name} bound") for name in ("low", "high")}
    if not found["low"] <= found["high"]:
        raise SpiceError(f"bounds out of order: {found}")
    return found["low"], found["high"]


Reads = namedtuple("Reads", "decisions late open latest start")

STOPPED = re.compile(r"condition met: stop\s+when v\(settle_0\)")
INTERRUPTED = re.compile(r".*\btran simulation interrupted")


def read_reads(log, steps, vdd):
    """How the search run read its decisions. Every interruption must be the settling stop, and every
    step must start with the output latch undecided. A missing or garbled value fails."""
    found = {name: printed(log, name) for name in ("late", "open", "latest", "start")}
    stops = len(STOPPED.findall(log))
    interruptions = len(re.findall(r"tran simulation interrupted", log))
    if stops != interruptions or stops > steps:
        raise SpiceError(f"{interruptions} interrupted transients for {stops} settling stops in {steps} "
                         f"steps")
    late, still_open = found["late"], found["open"]
    if late != int(late) or still_open != int(still_open) or not 0 <= still_open <= late <= steps:
        raise SpiceError(f"{late} decisions read at {READ_TIME * 1e12:.0f} ps and {still_open} open "
                         f"in {steps} steps")
    if not 0 <= found["latest"] <= READ_TIME * (1 + 1e-6):
        raise SpiceError(f"settling time {found['latest']} s lies outside the transient")
    if not 0 <= found["start"] <= UNDECIDED * vdd:
        raise SpiceError(f"the output latch started a step {found['start']:.4f} V apart")
    return Reads(steps, int(late), int(still_open), found["latest"], found["start"])


def search(corner, workdir, name, common_mode, case, bracket):
    log = run(op_deck(corner, common_mode, case, bracket.middle), workdir, f"{name}_op")
    nodesets = read_nodesets(log, corner.vdd)
    log = run(search_deck(corner, common_mode, case, bracket, nodesets), workdir, name,
              allowed=INTERRUPTED)
    reads = read_reads(log, bracket.steps, corner.vdd)
    bracket.settle(*read_bounds(log))
    return bracket.result(), reads


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bisect(corner, workdir, name, common_mode, cases, searches):
    # One instance a run, two runs at a time: a deck of many instances solves its operating point far
    # more slowly than the same instances one by one. Each run does all its steps with alter, so that
    # ngspice starts and reads the models once a search, and every step's operating point starts from
    # nodesets, which takes 5 to 8 Newton iterations where gmin stepping took about 160 to 370.
    before = children_cpu()
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(search, corner, workdir / f"i{index}", name, common_mode, case, bracket)
                for index, (bracket, case) in enumerate(zip(searches, cases))]
        results = [job.result() for job in jobs]
    trips = [trip for trip, _ in results]
    reads = [entry for _, entry in results]
    steps = sum(bracket.steps for bracket in searches)
    print(f"{name}: {len(trips)} searches, {steps} steps, {children_cpu() - before:.1f} CPU seconds, "
          f"{sum(entry.late for entry in reads)} decisions read at {READ_TIME * 1e12:.0f} ps "
          f"({sum(entry.open for entry in reads)} open), "
          f"latest settling {max(entry.latest for entry in reads) * 1e12:.1f} ps, "
          f"outputs at most {max(entry.start for entry in reads) * 1e3:.1f} mV apart at the start",
          file=sys.stderr)
    return trips


# trim

def trim_seeds(measure, raw, nominal_step):
    """Every try of each seed as (code, Trip), the seeds with no raw figure left untried.

    measure(name, requests) takes (seed index, code, window, steps) and returns one Trip a request.
    """
    cell = 2 * TRIM_WINDOW / 2 ** TRIM_STEPS
    tried = {index: [] for index, trip in enumerate(raw) if trip.inside}
    requests = [(index, trim_code(raw[index].value, nominal_step), TRIM_WINDOW, TRIM_STEPS) for index in tried]
    for attempt in range(1 + RETRIES):
        if not requests:
            break
        for (index, code, _, _), trip in zip(requests, measure(f"trim{attempt + 1}", requests)):
            tried[index].append((code, trip))

        # Move from the best figure, or from the last try while none has one. A code tried before
        # gives nothing new, which also stops a seed whose neighbouring codes straddle zero.
        requests = []
        for index, tries in tried.items():
            found = best(tries)
            if found and abs(found[1].value) <= nominal_step / 2 + cell / 2:
                continue
            code, trip = found or tries[-1]
            moved = next_code(code, trip.value, own_step(tries, nominal_step))
            if moved not in [code for code, _ in tries]:
                window = (RETRY_WINDOW, RETRY_STEPS) if found else (TRIM_WINDOW, TRIM_STEPS)
                requests.append((index, moved, *window))
    return tried


def main():
    start = children_cpu()
    corner = corner_from_env()
    workdir = work_dir("slicer_bench")
    common_mode = summer_common_mode(corner, workdir)
    print(f"summer common mode {common_mode:.4f} V", file=sys.stderr)
    text = corner.netlist.read_text()
    draws = [seed_cells(text, seed, corner["vt_sigma"]) for seed in SEEDS]

    # raw offsets at code 0, and the nominal slicer at both ends of the trim
    cases = [(0, cells) for cells in draws]
    cases += [(TRIM_MAX, NOMINAL), (-TRIM_MAX, NOMINAL), (0, NOMINAL)]
    searches = [Bisection(0.0, RAW_WINDOW, RAW_STEPS) for _ in SEEDS]
    searches += [Bisection(0.0, NOMINAL_WINDOW, NOMINAL_STEPS) for _ in range(3)]
    trips = bisect(corner, workdir, "raw", common_mode, cases, searches)
    raw = trips[:len(SEEDS)]
    ends = trips[len(SEEDS):]

    # stop before trimming on a seed at the raw window's edge or a nominal end without a figure
    for seed, trip in zip(SEEDS, raw):
        if not trip.inside:
            print(f"seed {seed}: raw offset at the ±{RAW_WINDOW * 1e3:g} mV window's edge", file=sys.stderr)
    raw_figures(raw)
    trim_reach(*ends)
    step = (ends[0].value - ends[1].value) / (2 * TRIM_MAX)

    def measure(name, requests):
        cases = [(code, draws[index]) for index, code, _, _ in requests]
        searches = [Bisection(0.0, window, steps) for _, _, window, steps in requests]
        return bisect(corner, workdir, name, common_mode, cases, searches)

    tried = trim_seeds(measure, raw, step)
    trimmed = [None] * len(SEEDS)
    for index, tries in tried.items():
        found = best(tries)
        trimmed[index] = found[1] if found else None
    for index, seed in enumerate(SEEDS):
        tries = ", ".join(f"{code} {trip.value * 1e3:.3f}" + ("" if trip.inside else " (edge)")
                          for code, trip in tried[index])
        result = "no figure" if trimmed[index] is None else f"{trimmed[index].value * 1e3:.3f} mV"
        print(f"seed {seed}: raw {raw[index].value * 1e3:.2f} mV, code and mV {tries}, trimmed {result}",
              file=sys.stderr)

    figures = summarize(raw, trimmed, ends)
    print(f"offset_mv = {figures['offset'] * 1e3:.3f}")
    print(f"seeds = {figures['seeds']}")
    print(f"raw_sigma_mv = {figures['raw_sigma'] * 1e3:.3f}")
    print(f"raw_worst_mv = {figures['raw_worst'] * 1e3:.3f}")
    print(f"trim_reach_mv = {figures['reach'] * 1e3:.3f}")
    print(f"trim_reach_ratio = {figures['reach_ratio']:.3f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"input_cm_v = {common_mode:.4f}")
    print(f"cpu slicer_bench {children_cpu() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, KeyError, OSError) as error:
        print(f"slicer_bench: {error}", file=sys.stderr)
        sys.exit(1)

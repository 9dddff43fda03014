"""Slicer offset after trim over fixed mismatch seeds.

Every seed has its own flattened copies of the slicer (its trim DAC included) and of the threshold DAC
at code 0, with a delvtrand draw on each transistor.
The trip point at trim code 0 is found by bisection on the first decision of a constant input, in one
run a search with the input altered between steps. The code that cancels it is predicted from the
nominal trim step, and while a code misses by more than half a step, up to three more are tried from
the seed's own step, keeping the best.
"""

import re
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pufir.spice import SpiceError, corner_from_env, mismatched, run, work_dir

SEEDS = tuple(range(1, 33))
TRIM_MAX = 63
COMMON_MODE = 0.53
SOURCE_OHMS = 1e3
RAW_WINDOW = 0.12
RAW_STEPS = 6
NOMINAL_WINDOW = 0.2
TRIM_WINDOW = 0.008
TRIM_STEPS = 5
RETRIES = 3
READ_TIME = 140e-12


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


# codes

def trim_code(offset, step):
    """The signed code whose shift cancels offset. A positive code raises the trip point by step a count."""
    if not step > 0:
        raise ValueError(f"trim step {step} is not positive")
    return int(np.clip(np.rint(-offset / step), -TRIM_MAX, TRIM_MAX))


def trim_levels(code, vdd):
    """Levels of trm6..trm0 for a signed code: trm6 high lowers the trip point."""
    if abs(code) > TRIM_MAX or code != int(code):
        raise ValueError(f"trim code {code} out of range")
    magnitude = abs(int(code))
    bits = [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]
    return [vdd if code < 0 else 0.0] + [vdd * bit for bit in bits]


def second_code(code, offset, trip, nominal_step):
    """The neighbouring code on the other side of zero, from the seed's own step where it has one."""
    step = (trip - offset) / code if code else nominal_step
    if not step > 0:
        step = nominal_step
    move = max(1, int(np.rint(abs(trip) / step)))
    return int(np.clip(code - np.sign(trip) * move, -TRIM_MAX, TRIM_MAX)) if trip else code


# bisection

class Bisection:
    def __init__(self, centre, half_width):
        self.low = centre - half_width
        self.high = centre + half_width

    @property
    def middle(self):
        return (self.low + self.high) / 2

    def update(self, outp_high):
        """outp high at the middle means the trip point is below it."""
        if outp_high:
            self.high = self.middle
        else:
            self.low = self.middle


# deck

def instance(index, vdd, vin, code, cells):
    k = index
    junction = "asej={{{n}*1.46e-15}} adej={{{n}*1.46e-15}} psej={{{n}*1.08e-7}} pdej={{{n}*1.08e-7}}"

    def device(name, d, g, s, b, model, n):
        return f"N{name}_{k} {d} {g} {s} {b} {model} l=20n nfin={n} " + junction.format(n=n)

    levels = trim_levels(code, vdd)
    trims = " ".join(f"t{bit}_{k}" for bit in range(6, -1, -1))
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
        f"Vip_{k} ip_{k} 0 dc {COMMON_MODE + vin / 2:.9g}",
        f"Vin_{k} in_{k} 0 dc {COMMON_MODE - vin / 2:.9g}",
        f"Rip_{k} ip_{k} inp_{k} {{{SOURCE_OHMS:g}*rscale}}",
        f"Rin_{k} in_{k} inn_{k} {{{SOURCE_OHMS:g}*rscale}}",
    ]
    for bit, level in zip(range(6, -1, -1), levels):
        lines.append(f"Vt{bit}_{k} t{bit}_{k} 0 dc {level:.6g}")
    lines += [
        f"Xthr_{k} vss vss vss vss vss vss vss thp_{k} thn_{k} vdd vss {cells.dac}",
        f"Xs_{k} inp_{k} inn_{k} thp_{k} thn_{k} ck_{k} outp_{k} outn_{k} {trims} vdd vss {cells.slicer}",
        device(f"lpp", f"lp_{k}", f"outp_{k}", "vdd", "vdd", "pmos_lvt", 2),
        device(f"lpn", f"lp_{k}", f"outp_{k}", "vss", "vss", "nmos_lvt", 2),
        device(f"lnp", f"ln_{k}", f"outn_{k}", "vdd", "vdd", "pmos_lvt", 2),
        device(f"lnn", f"ln_{k}", f"outn_{k}", "vss", "vss", "nmos_lvt", 2),
        f".nodeset v(outp_{k})=0 v(outn_{k})={vdd:.6g}",
    ]
    return lines


def deck(corner, cases):
    """Instances for one run, each case being (input, code, cells)."""
    vdd = corner.vdd
    lines = ["* slicer mismatch step", f".include {corner.header}", f".include {corner.netlist}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vck cks 0 PULSE(0 {vdd} 10p 15p 15p 47.5p 125p)"]
    for index, (vin, code, cells) in enumerate(cases):
        if cells.definitions:
            lines.append(cells.definitions)
        lines += instance(index, vdd, vin, code, cells)
    return "\n".join(lines) + "\n"


# statistics

def summarize(raw, residual):
    """Worst residual, raw sigma and worst raw offset, all in volts."""
    raw = np.asarray(raw, dtype=float)
    residual = np.asarray(residual, dtype=float)
    if raw.size < 2 or raw.size != residual.size or not np.all(np.isfinite(raw)) \
            or not np.all(np.isfinite(residual)):
        raise ValueError("offsets are missing or not finite")
    return dict(offset=float(np.max(np.abs(residual))), raw_sigma=float(np.std(raw, ddof=1)),
                raw_worst=float(np.max(np.abs(raw))))


# search

def search_deck(corner, case, search, steps):
    """One run that bisects the trip point of one instance, tran by tran, and prints it."""
    lines = deck(corner, [(search.middle, *case)]).splitlines()
    half = corner.vdd / 2
    lines += [".control",
              f"let low = {search.low:.9g}",
              f"let high = {search.high:.9g}",
              "let step = 0",
              f"while step < {steps}",
              "  let middle = (low + high)/2",
              f"  let vp = {COMMON_MODE} + middle/2",
              f"  let vn = {COMMON_MODE} - middle/2",
              "  alter vip_0 dc = $&vp",
              "  alter vin_0 dc = $&vn",
              f"  tran 2p {READ_TIME + 5e-12:.6g}",
              f"  meas tran decision find v(outp_0) at={READ_TIME:.6g}",
              f"  if decision > {half:.6g}",
              "    let high = middle",
              "  else",
              "    let low = middle",
              "  end",
              "  destroy all",
              "  let step = step + 1",
              "end",
              'echo "low = $&low"',
              'echo "high = $&high"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_bounds(log):
    """The last bracket that a search run printed. A missing or garbled value fails."""
    found = {}
    for name in ("low", "high"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SpiceError(f"the search printed no {name} bound")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise SpiceError(f"garbled bound: {match.group(0)}") from None
    if not found["low"] <= found["high"]:
        raise SpiceError(f"bounds out of order: {found}")
    return found["low"], found["high"]


def search(corner, workdir, name, case, bracket, steps):
    log = run(search_deck(corner, case, bracket, steps), workdir, name)
    bracket.low, bracket.high = read_bounds(log)
    return bracket.middle


def bisect(corner, workdir, name, cases, searches, steps):
    # One instance a run, two runs at a time: a deck of many instances solves its operating point far
    # more slowly than the same instances one by one. Each run does all its steps with alter, so that
    # ngspice starts and reads the models once a search.
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(search, corner, workdir / f"i{index}", name, case, bracket, steps)
                for index, (bracket, case) in enumerate(zip(searches, cases))]
        trips = [job.result() for job in jobs]
    print(f"{name}: {len(trips)} searches of {steps} steps", file=sys.stderr)
    return trips


def main():
    corner = corner_from_env()
    workdir = work_dir("slicer_bench")
    text = corner.netlist.read_text()
    draws = [seed_cells(text, seed, corner["vt_sigma"]) for seed in SEEDS]

    # raw offsets at code 0, and the nominal slicer at both ends of the trim
    cases = [(0, cells) for cells in draws]
    cases += [(TRIM_MAX, NOMINAL), (-TRIM_MAX, NOMINAL), (0, NOMINAL)]
    searches = [Bisection(0.0, RAW_WINDOW) for _ in SEEDS]
    searches += [Bisection(0.0, NOMINAL_WINDOW) for _ in range(3)]
    trips = bisect(corner, workdir, "raw", cases, searches, RAW_STEPS)
    raw = trips[:len(SEEDS)]
    top, bottom, nominal = trips[len(SEEDS):]
    step = (top - bottom) / (2 * TRIM_MAX)
    trim_range = min(top - nominal, nominal - bottom)

    # predicted code, then corrections from the seed's own step
    first = [trim_code(offset, step) for offset in raw]
    cases = [(code, cells) for code, cells in zip(first, draws)]
    first_trips = bisect(corner, workdir, "trim1", cases, [Bisection(0.0, TRIM_WINDOW) for _ in cases],
                         TRIM_STEPS)
    codes, trips = list(first), list(first_trips)
    open_seeds = [index for index, trip in enumerate(trips) if abs(trip) > step / 2]
    for attempt in range(RETRIES):
        if not open_seeds:
            break
        moved = [second_code(codes[index], raw[index], trips[index], step) for index in open_seeds]
        cases = [(code, draws[index]) for code, index in zip(moved, open_seeds)]
        moved_trips = bisect(corner, workdir, f"trim{attempt + 2}", cases,
                             [Bisection(0.0, TRIM_WINDOW) for _ in cases], TRIM_STEPS)
        still_open = []
        for index, code, trip in zip(open_seeds, moved, moved_trips):
            if abs(trip) < abs(trips[index]):
                codes[index], trips[index] = code, trip
                if abs(trip) > step / 2:
                    still_open.append(index)
        open_seeds = still_open
    residual = [abs(trip) for trip in trips]

    figures = summarize(raw, residual)
    print(f"offset_mv = {figures['offset'] * 1e3:.3f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"raw_sigma_mv = {figures['raw_sigma'] * 1e3:.3f}")
    print(f"raw_worst_mv = {figures['raw_worst'] * 1e3:.3f}")
    print(f"trim_range_mv = {trim_range * 1e3:.3f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")


if __name__ == "__main__":
    main()

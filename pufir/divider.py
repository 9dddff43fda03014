"""Start-up of the deserialiser's divide-by-4 from every state of its two flops."""

import itertools
import sys

import numpy as np

from pufir import junctions, spice
from pufir.waveform import crossings

DRIVER_JUNCTIONS = junctions.junction_text(4)

PERIOD = 125e-12
# Thirteen cycles show settling within four, with two whole periods of ck2g after it. A state that
# settles later reads as a bad start, so the short run can fail a good divider but never pass a bad one.
CYCLES = 13
# Every state runs 11 cycles first, which show settling within three (2.28 at worst), and only a
# state that shows none there runs the whole 13. The first 11 cycles of both runs are the same.
FIRST_CYCLES = 11
TOLERANCE = 0.3
GOOD_PERIODS = 2
# 15 and 20 ps stop on a too-small time step at the clock driver
MAX_STEP = "10p"
FLOPS = ("dv1", "dv2")


def settle_cycles(time, ck2g, vdd, period=PERIOD):
    """Clock cycles from the start to the first ck2g edge after which every half period lasts two
    clock cycles. None if fewer than GOOD_PERIODS whole periods of ck2g follow that edge."""
    time = np.asarray(time, dtype=float)
    ck2g = np.asarray(ck2g, dtype=float)
    if time.ndim != 1 or time.shape != ck2g.shape or len(time) < 2 or not np.all(np.isfinite(ck2g)):
        raise ValueError("time and ck2g must be finite vectors of one length")
    edges = crossings(time, ck2g, vdd / 2, rising=None)
    halves = np.diff(edges) / period
    good = np.abs(halves - 2) <= TOLERANCE
    first = len(edges) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    if len(edges) - 1 - first < 2 * GOOD_PERIODS:
        return None
    return (edges[first] - time[0]) / period


def start_states():
    """Every state of the two flops' master and slave latches, then both all at mid-rail."""
    for bits in itertools.product((0.0, 1.0), repeat=2 * len(FLOPS)):
        yield dict(zip([f"{flop}_{latch}" for flop in FLOPS for latch in ("m", "s")], bits))
    yield {f"{flop}_{latch}": 0.5 for flop in FLOPS for latch in ("m", "s")}


def initial_conditions(state):
    """The state's latch nodes and their inverted partners, as fractions of vdd."""
    nodes = {}
    for flop in FLOPS:
        master, slave = state[f"{flop}_m"], state[f"{flop}_s"]
        nodes[f"x{flop}.m"] = master
        nodes[f"x{flop}.mb"] = 1 - master
        nodes[f"x{flop}.s"] = slave
        nodes[flop] = 1 - slave
    nodes["dv2b"] = state["dv2_s"]
    return " ".join(f"v(xdut.{node})={{{value}*vdd}}" for node, value in nodes.items())


def deck(corner, state, cycles=CYCLES):
    return f"""* divider start-up
.include {corner.header}
.include {corner.netlist}

* The default solver, because KLU stopped on a too-small time step at the clock driver from one
* start state at ff.
Vdd vdd 0 {{vdd}}
Vlow low 0 0

* 8 GHz clock behind 50 ohm and a CMOS driver
Vck src 0 PULSE(0 {{vdd}} 0 15p 15p 47.5p 125p)
Rck src drive 50
Nnck ck drive 0 0 nmos_lvt l=20n nfin=4 {DRIVER_JUNCTIONS}
Npck ck drive vdd vdd pmos_lvt l=20n nfin=4 {DRIVER_JUNCTIONS}

Xdut low low ck q3 q2 q1 q0 r3 r2 r1 r0 ck2g vdd vdd 0 des_1to4
.ic {initial_conditions(state)}

* ck2g load: the trailing half's two inputs (2 fF stand-in) and the logic
Cck2g ck2g 0 3f
Cq q0 0 1f

.control
tran 1p {cycles * PERIOD * 1e9:.3f}n 0 {MAX_STEP}
wrdata divider.txt v(ck) v(ck2g)
.endc
.end
"""


def settle_with_rerun(simulate, vdd):
    """Settling of one state from a run of FIRST_CYCLES, or of CYCLES where the first shows none.

    simulate(cycles) returns the run's time and ck2g."""
    cycles = settle_cycles(*simulate(FIRST_CYCLES), vdd)
    if cycles is None:
        cycles = settle_cycles(*simulate(CYCLES), vdd)
    return cycles


def main():
    corner = spice.corner_from_env()
    workdir = spice.work_dir("divider")
    bad, worst = 0, 0.0
    with open(workdir / "divider_states.txt", "w") as table:
        for number, state in enumerate(start_states()):

            def simulate(cycles, number=number, state=state):
                name = f"divider{number}_{cycles}"
                spice.run(deck(corner, state, cycles), workdir, name)
                (workdir / "divider.txt").rename(workdir / f"{name}.txt")
                wave = spice.read_wrdata(workdir / f"{name}.txt", ["ck", "ck2g"])
                return wave["time"], wave["ck2g"]

            cycles = settle_with_rerun(simulate, corner.vdd)
            if cycles is None or cycles > 8:
                bad += 1
            worst = max(worst, CYCLES if cycles is None else cycles)
            table.write(f"{state} {cycles}\n")
    print(f"divider_bad_starts = {bad}")
    print(f"divider_settle_cycles = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)

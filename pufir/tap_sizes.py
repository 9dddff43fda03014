"""Tap tails chosen by the reference eye, with the sizes as variables of its linear program."""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

from pufir import deck, eye, lane, pole_sweep
from pufir.spice import CORNERS, ROOT

# A tap of 190 tail fins draws about 0.6 mW at tt, and a trained code of 28 of 31 leaves the
# sign-sign dither and the eye search a few steps short of the end stop.
MOST_FINS = 190
LEAST_FINS = 8
CODE_ROOM = 28 / 31
FIN_STEP = 4
POLES_GHZ = (12, 10, 9, 8)


def sized_eye(time, unit_pulses, instant, bits, total, cursor_weight, cursor_tap=lane.CURSOR_TAP,
              least=LEAST_FINS, most=MOST_FINS, room=CODE_ROOM):
    """Tallest inner eye at one instant over the tails and the weights together.

    unit_pulses is (taps, points), each tap's pulse response at full scale for one tail fin. The
    tails add up to `total` fins, each between `least` and `most`; the cursor carries cursor_weight
    of its full scale, and every other tap at most `room` of its own. Returns dict(height, tails,
    weights), the weights relative to each tap's full scale."""
    unit_pulses = np.asarray(unit_pulses, dtype=float)
    taps = unit_pulses.shape[0]
    if not np.all(np.isfinite(unit_pulses)):
        raise ValueError("pulses hold NaN or inf")
    if not (least * taps <= total <= most * taps):
        raise ValueError(f"{total} fins cannot be shared between {taps} taps of {least} to {most}")
    if not 0 < room <= 1 or abs(cursor_weight) > 1:
        raise ValueError("code room or cursor weight out of range")
    levels = []
    for tap in range(taps):
        pattern, level = eye.pattern_levels(time, unit_pulses[tap], [instant], bits, deck.UI)
        levels.append(level[0])
    levels = np.array(levels)
    ones = pattern == 1
    others = [tap for tap in range(taps) if tap != cursor_tap]

    # variables: tails (taps), the other taps' products of weight and tail, then a and b
    count = taps + len(others) + 2
    a_index, b_index = count - 2, count - 1

    def summed(rows):
        block = np.zeros((rows.sum(), count))
        block[:, cursor_tap] = cursor_weight * levels[cursor_tap][rows]
        for place, tap in enumerate(others):
            block[:, taps + place] = levels[tap][rows]
        return block

    upper_ones = -summed(ones)
    upper_ones[:, a_index] = 1
    upper_zeros = summed(~ones)
    upper_zeros[:, b_index] = -1
    reach = []
    for place, tap in enumerate(others):
        for sign in (1, -1):
            row = np.zeros(count)
            row[taps + place] = sign
            row[tap] = -room
            reach.append(row)
    total_row = np.zeros(count)
    total_row[:taps] = 1
    cost = np.zeros(count)
    cost[a_index], cost[b_index] = -1, 1
    result = linprog(c=cost, A_ub=np.vstack([upper_ones, upper_zeros, np.array(reach)]),
                     b_ub=np.zeros(ones.size + len(reach)), A_eq=total_row[None, :], b_eq=[total],
                     bounds=[(least, most)] * taps + [(None, None)] * (len(others) + 2), method="highs")
    if result.status != 0:
        raise RuntimeError(f"sized eye: {result.message}")
    tails = result.x[:taps]
    weights = np.empty(taps)
    weights[cursor_tap] = cursor_weight
    weights[others] = result.x[taps:taps + len(others)] / tails[others]
    return dict(height=float(result.x[a_index] - result.x[b_index]), tails=tails, weights=weights)


def tallest_sized(time, unit_pulses, bits, total, cursor_weight, points=32, **limits):
    """sized_eye at the instant within a UI of the cursor's peak where it is tallest."""
    peak = time[np.argmax(unit_pulses[lane.CURSOR_TAP])]
    best = None
    for instant in peak + np.arange(-points, points + 1) * deck.UI / points:
        found = sized_eye(time, unit_pulses, instant, bits, total, cursor_weight, **limits)
        if best is None or found["height"] > best["height"]:
            best = dict(found, instant=float(instant))
    return best


def rounded(tails, total, step=FIN_STEP):
    """Tails on multiples of `step` fins that still add up to `total`, nearest first."""
    tails = np.asarray(tails, dtype=float)
    if total % step:
        raise ValueError(f"{total} fins is not a multiple of {step}")
    units = np.floor(tails / step).astype(int)
    short = total // step - units.sum()
    for index in np.argsort(-(tails / step - units))[:short]:
        units[index] += 1
    return units * step


def instance_fins(tail):
    """(tail, lower pair, quad) with the pair and quad in the first cut's proportion to the tail, the
    quad on a multiple of four fins for its four units a device."""
    return (int(tail), max(1, round(tail * deck.PAIR_PER_TAIL)), max(4, 4 * round(tail * deck.QUAD_PER_TAIL / 4)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    parser.add_argument("--inputs", required=True, type=Path,
                        help="folder holding signoff's composed header and netlist for the corner")
    parser.add_argument("--out", type=Path, help="run folder, build/tap_sizes/CORNER by default")
    parser.add_argument("--gbw", type=float, help="gain-bandwidth in GHz, the measured g0*p0 by default")
    parser.add_argument("--poles", type=float, nargs="+", default=POLES_GHZ, help="poles in GHz")
    args = parser.parse_args(argv)
    out = (args.out or ROOT / "build" / "tap_sizes" / args.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)

    front, gains, _, pattern, gain, pole = pole_sweep.corner_front_end(args.corner, args.inputs, out)
    bandwidth = args.gbw * 1e9 if args.gbw else gain * pole
    tails = np.array([fins[0] for fins in deck.TAP_FINS], dtype=float)
    # the same total current, on the grid of FIN_STEP
    total = FIN_STEP * int(round(tails.sum() / FIN_STEP))
    cursor_weight = gains[lane.CURSOR_CODE]
    print(f"g0 = {gain:.5f}  p0_ghz = {pole / 1e9:.3f}  swept at gbw_ghz = {bandwidth / 1e9:.3f}  tails {total} fins")

    for new_pole in sorted({value * 1e9 for value in args.poles}, reverse=True):
        pulses = pole_sweep.moved_pulses(front.time, front.pulses, gain, pole, new_pole, bandwidth)
        present = eye.tallest_instant(front.time, pulses.T, pattern, deck.UI, lane.CURSOR_TAP, cursor_weight)
        unit = pulses / tails[:, None]
        best = tallest_sized(front.time, unit, pattern, total, cursor_weight)
        if best["height"] <= 0:
            raise RuntimeError(f"no open eye at {new_pole / 1e9:.2f} GHz")
        kept = rounded(best["tails"], total)
        resized = eye.tallest_instant(front.time, (unit * kept[:, None]).T, pattern, deck.UI, lane.CURSOR_TAP,
                                      cursor_weight)
        print(f"pole {new_pole / 1e9:5.2f} GHz  present {present['height'] * 1e3:6.2f} mV "
              f"weights {np.round(present['weights'], 3)}")
        print(f"   sized {best['height'] * 1e3:6.2f} mV  tails {np.round(best['tails'], 1)} "
              f"weights {np.round(best['weights'], 3)}")
        print(f"   rounded tails {[int(tail) for tail in kept]} {[instance_fins(tail) for tail in kept]}: reference "
              f"{resized['height'] * 1e3:6.2f} mV  weights {np.round(resized['weights'], 3)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Margins of each delay stage's gain loop on the line mismatch bench's line: python -m pufir.gain_loop."""

import argparse
import os
import resource
import sys

import numpy as np

from pufir import delay, spice

NODE = "vctl"
START_HZ = 1e3
STOP_HZ = 1e11
STEP_MV = 1.0
STEP_AT_NS = 0.2
STEP_STOP_NS = 60.0
SETTLE_BAND = 0.02
START_BAND_MV = 1.0

# An output device with less than about kT/q across it has left saturation. On the line mismatch
# bench the amplifier's node sits 0 to 15 mV from a rail on the stages that have lost their loop
# gain, against 31 to 240 mV on those in control.
RAIL_V = 0.025


# Deck

def open_loop(text, node=NODE):
    """The stage's subcircuit with a voltage source in series with the control, between the output
    amplifier and the gates it drives. The source is 0 V at DC, so the operating point is the closed
    loop's, and its AC or step drives the gates while the amplifier's own node returns the loop."""
    drive = f"{node}_drive"
    lines = []
    gates = others = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith((".", "*")):
            lines.append(line)
            continue
        kind = words[0][0].lower()
        count = {"n": 4, "r": 2, "c": 2}.get(kind)
        if count is None:
            if node in words[1:]:
                raise ValueError(f"{words[0]} touches {node} and is of a kind that open_loop does not split")
            lines.append(line)
            continue
        for index in range(1, count + 1):
            if words[index] != node:
                continue
            if kind == "n" and index == 2:
                gates += 1
            else:
                words[index] = drive
                others += 1
        lines.append(" ".join(words))
    if not gates or not others:
        raise ValueError(f"{node} has {gates} gates and {others} other terminals, so there is no loop to open")
    closing = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    step = f"pwl(0 0 {STEP_AT_NS}n 0 {STEP_AT_NS + 0.001}n {STEP_MV * 1e-3})"
    lines.insert(closing, f"Vloop {node} {drive} dc 0 ac 0 {step}")
    return "\n".join(lines)


def initial_solution(log):
    """Node voltages of the table that ngspice prints at the start of a transient, branch currents left out."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if not starts:
        raise ValueError("the log has no initial transient solution")
    voltages = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words:
            if voltages:
                break
            continue
        if set(words[0]) <= {"-"} or words == ["Node", "Voltage"]:
            continue
        if len(words) != 2:
            break
        try:
            value = float(words[1])
        except ValueError:
            raise ValueError(f"unreadable line in the initial solution: {line.strip()}") from None
        if not np.isfinite(value):
            raise ValueError(f"{words[0]} is {words[1]} in the initial solution")
        if not words[0].endswith("#branch"):
            voltages[words[0]] = value
    if not voltages:
        raise ValueError("the initial transient solution is empty")
    return voltages


def nodesets(voltages, node=NODE):
    """Every node of a closed-loop solution as a nodeset, with the opened control's own side beside it."""
    lines = []
    for name, value in voltages.items():
        lines.append(f".nodeset v({name})={value:.6g}")
        if name.endswith(f".{node}"):
            lines.append(f".nodeset v({name}_drive)={value:.6g}")
    return lines


def ac_commands(workdir, seed):
    """Operating point, then one AC sweep for each stage with only that stage's source driven."""
    commands = [".control", "op"]
    for stage in range(1, 5):
        commands += [f"let control{stage} = v(xs{stage}.{NODE})", f"echo vctl{stage} = $&control{stage}"]
    for stage in range(1, 5):
        others = [f"alter @v.xs{other}.vloop[acmag] = {int(other == stage)}" for other in range(1, 5)]
        commands += others + [
            f"ac dec 20 {START_HZ:g} {STOP_HZ:g}",
            f"let loop = -v(xs{stage}.{NODE}_drive) / v(xs{stage}.{NODE})",
            "let loop_re = real(loop)",
            "let loop_im = imag(loop)",
            f"wrdata {workdir}/loop_{seed}_{stage}.txt loop_re loop_im",
        ]
    return commands + [".endc", ".end"]


def step_commands(workdir, seed, stop_ns):
    """Every stage's source steps by STEP_MV at once, and the amplifier's node follows in the closed loop."""
    vectors = " ".join(f"v(xs{stage}.{NODE}_drive)" for stage in range(1, 5))
    return [".control", f"tran 5p {stop_ns}n 0 {stop_ns / 2000:.4g}n", f"wrdata {workdir}/step_{seed}.txt {vectors}",
            ".endc", ".end"]


def start_commands(workdir, seed, stop_ns):
    """Every stage's control held at ground for the operating point and let go at the start, as after
    power-up with its capacitor empty."""
    vectors = " ".join(f"v(xs{stage}.{NODE})" for stage in range(1, 5))
    return [".ic " + " ".join(f"v(xs{stage}.{NODE})=0" for stage in range(1, 5)), ".control",
            f"tran 10p {stop_ns}n 0 {stop_ns / 4000:.4g}n", f"wrdata {workdir}/start_{seed}.txt {vectors}",
            ".endc", ".end"]


# Measurement

def margins(frequency, loop):
    """Low-frequency gain, and the crossover and phase margin of the loop gain T (positive at DC for
    negative feedback). Where |T| falls through one more than once, the crossing with the least margin
    is given. The crossover is None where |T| never reaches one in the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 3 or loop.shape != frequency.shape:
        raise ValueError("need a 1-D frequency axis and a loop gain of the same length, at least 3 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError("loop gain holds NaN or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and increase")
    if np.any(loop == 0):
        raise ValueError("loop gain is zero at some frequency")
    if loop[0].real <= 0:
        raise ValueError("loop gain at the lowest frequency is not positive, so the feedback is not negative")

    magnitude = np.log(np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    crossings = []
    for index in np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        where = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((180.0 + np.degrees(angle), float(where)))
    gain = float(abs(loop[0]))
    if not crossings:
        return gain, None, None
    margin, crossover = min(crossings)
    return gain, crossover, float(margin)


def rail(solution, stage, node=NODE):
    """The rail that a stage's output amplifier sits at in the closed loop's solution: supply where it
    leaves less than RAIL_V across its PMOS output device (to vdd), floor where it leaves less across
    its NMOS output device (to errtail), and None between."""
    names = ["vdd", f"xs{stage}.{node}", f"xs{stage}.errtail"]
    missing = [name for name in names if name not in solution]
    if missing:
        raise ValueError(f"the solution lacks {', '.join(missing)}")
    supply, control, tail = (float(solution[name]) for name in names)
    if not all(np.isfinite([supply, control, tail])):
        raise ValueError(f"stage {stage}: the solution holds NaN or inf")
    if supply - control < RAIL_V:
        return "supply"
    if control - tail < RAIL_V:
        return "floor"
    return None


def judge(loops):
    """Worst phase margin over every loop that crosses over, those at a rail included, and the count
    of loops at a rail. Each loop is (crossover, margin, rail). The worst is None, which leaves the
    row without a figure, when a loop away from its rails has no crossover or when none crosses over."""
    if not loops:
        raise ValueError("no loops to judge")
    margins_seen = [margin for crossover, margin, _ in loops if crossover is not None]
    railed = sum(1 for _, _, where in loops if where is not None)
    lost = [index for index, (crossover, _, where) in enumerate(loops) if crossover is None and where is None]
    if any(margin is None or not np.isfinite(margin) for margin in margins_seen):
        raise ValueError("a loop crosses over without a finite phase margin")
    if lost or not margins_seen:
        return None, railed
    return min(margins_seen), railed


def settling_time(time, value, band, final):
    """First time after which the waveform stays within band of final, or inf where the record ends outside."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not band > 0:
        raise ValueError(f"band must be positive, not {band}")
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(value) - 1:
        return float("inf")
    return float(time[outside[-1] + 1])


def check_record(time, value, points=10):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or len(time) < points or value.shape != time.shape:
        raise ValueError(f"need a 1-D time axis and a waveform of the same length, at least {points} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, value


def final_value(time, value):
    """Mean over the last tenth of the record."""
    return float(np.mean(value[time >= time[-1] - 0.1 * (time[-1] - time[0])]))


def step_response(time, value, start):
    """The step, read from the mean before start to the mean over the last tenth of the record, the
    overshoot as a share of it and the settling time after start into SETTLE_BAND of it. The settling
    time is inf where the record ends outside the band."""
    time, value = check_record(time, value)
    before = time < start
    if before.sum() < 2 or np.sum(~before) < 10:
        raise ValueError("the record needs samples before and after the step")
    initial = float(np.mean(value[before]))
    final = final_value(time[~before], value[~before])
    step = final - initial
    if step == 0:
        raise ValueError("the waveform does not step")
    after = ~before
    overshoot = max(0.0, float(np.max((value[after] - final) / step)))
    return step, overshoot, settling_time(time[after], value[after], SETTLE_BAND * abs(step), final) - start


def start_up(time, value, band=START_BAND_MV * 1e-3):
    """Final value and the time from the start of the record until the waveform stays within band of it."""
    time, value = check_record(time, value)
    final = final_value(time, value)
    return final, settling_time(time, value, band, final) - time[0]


# Runs

def read_loops(workdir, seed, solution):
    """Each stage's row from the AC run of ac_commands: seed, stage, control, low-frequency gain,
    crossover, phase margin and rail."""
    rows = []
    for stage in range(1, 5):
        data = spice.read_wrdata(workdir / f"loop_{seed}_{stage}.txt", ["real", "imaginary"])
        gain, crossover, margin = margins(data["time"], data["real"] + 1j * data["imaginary"])
        rows.append((seed, stage, solution[f"xs{stage}.{NODE}"], gain, crossover, margin,
                     rail(solution, stage)))
    return rows


def run_corner(corner, workdir, mode, stop_ns, seeds):
    """Figures of every stage for the nominal line (seed 0) and each mismatch seed: the open loop's
    margins, the closed loop's step, or its start from an empty capacitor."""
    # The line mismatch bench measures its loops with this module, so it is imported here.
    from pufir import line_mismatch

    code = delay.code_for(corner)
    rows = []
    for seed in seeds or (0,) + line_mismatch.SEEDS:
        # The opened loops miss the operating point where the bench's closed ones find it, so the
        # bench's own deck is solved first and its solution starts the opened one.
        sigma = 0.0 if seed == 0 else None
        closed = line_mismatch.deck(corner, max(seed, 1), code, workdir, sigma=sigma,
                                    commands=[".control", "tran 1p 2p", ".endc", ".end"])
        solution = initial_solution(spice.run(closed, workdir, f"closed_{seed}"))
        controls = [solution.get(f"xs{stage}.{NODE}") for stage in range(1, 5)]
        if None in controls:
            raise spice.SpiceError(f"closed_{seed}: no control voltage in the operating point")
        start = nodesets(solution)

        if mode == "start":
            text = line_mismatch.deck(corner, max(seed, 1), code, workdir, sigma=sigma,
                                      commands=start_commands(workdir, seed, stop_ns))
            spice.run(text, workdir, f"start_{seed}")
            data = spice.read_wrdata(workdir / f"start_{seed}.txt", [f"control{stage}" for stage in range(1, 5)])
            for stage in range(1, 5):
                final, settle = start_up(data["time"], data[f"control{stage}"])
                rows.append((seed, stage, controls[stage - 1], final, settle))
            continue

        commands = step_commands(workdir, seed, stop_ns) if mode == "step" else ac_commands(workdir, seed)
        text = line_mismatch.deck(corner, max(seed, 1), code, workdir, sigma=sigma, edit=open_loop,
                                  commands=start + commands)
        spice.run(text, workdir, f"{mode}_{seed}")
        if mode == "step":
            data = spice.read_wrdata(workdir / f"step_{seed}.txt", [f"drive{stage}" for stage in range(1, 5)])
            for stage in range(1, 5):
                step, overshoot, settle = step_response(data["time"], data[f"drive{stage}"], STEP_AT_NS * 1e-9)
                rows.append((seed, stage, controls[stage - 1], step / (STEP_MV * 1e-3), overshoot, settle))
            continue
        rows += read_loops(workdir, seed, solution)
    return rows


def describe(mode, row):
    seed, stage, control = row[:3]
    label = "nominal" if seed == 0 else f"seed {seed}"
    text = f"{label} stage {stage}: vctl {control:.3f} V, "
    if mode == "step":
        # A loop in control moves the amplifier's node by minus the injected step.
        share, overshoot, settle = row[3:]
        if share > -0.5:
            return text + f"the amplifier's node moves by {share * 100:.1f} % of the step, so the loop is at a rail"
        settled = "not settled" if settle == float("inf") else f"settles in {settle * 1e9:.2f} ns"
        return text + f"step overshoot {overshoot * 100:.1f} %, {settled} to {SETTLE_BAND * 100:g} %"
    if mode == "start":
        final, settle = row[3:]
        settled = "not settled" if settle == float("inf") else f"within {START_BAND_MV:g} mV after {settle * 1e9:.0f} ns"
        return text + f"from 0 V ends at {final:.3f} V, {settled}"
    gain, crossover, margin, where = row[3:]
    text += f"at its {where} rail, " if where else ""
    if crossover is None:
        return text + f"no crossover, |T| {gain:.3g} at {START_HZ:g} Hz"
    return text + f"T {gain:.3g} at {START_HZ:g} Hz, crossover {crossover / 1e6:.1f} MHz, phase margin {margin:.1f} deg"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", action="store_true", help="closed-loop step of the control in place of AC")
    parser.add_argument("--start", action="store_true", help="closed-loop start with the control at 0 V")
    parser.add_argument("--stop", type=float, default=STEP_STOP_NS, help="length of the transient in ns")
    parser.add_argument("--seeds", type=int, nargs="+", help="0 for the line without mismatch, default 0 and the bench's seeds")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's own, outside signoff only")
    args = parser.parse_args()
    mode = "step" if args.step else "start" if args.start else "ac"
    corner = spice.corner_from_env()
    if args.temp is not None:
        if os.environ.get("SIGNOFF_HEADER"):
            raise ValueError("--temp works on the corner's own header, outside signoff")
        lines = [f".temp {args.temp:g}" if line.startswith(".temp") else line
                 for line in corner.header.read_text().splitlines()]
        corner.header.write_text("\n".join(lines) + "\n")
    workdir = spice.work_dir(f"gain_loop_{corner.name}").resolve()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rows = run_corner(corner, workdir, mode, args.stop, args.seeds)
    where = corner.name if args.temp is None else f"{corner.name} at {args.temp:g} C"
    for row in rows:
        print(f"{where} {describe(mode, row)}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"gain_loop at {where}: {seconds:.1f} CPU seconds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        print(f"gain_loop: {error}", file=sys.stderr)
        sys.exit(1)

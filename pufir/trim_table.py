"""Sweeps the delay trim over all 16 codes at tt, ss and ff and writes the committed table: python -m pufir.trim_table."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from pufir import delay, spice

TARGET_PS = 31.25
CODES = range(16)
SPARE = 2
MAX_STEP_PS = 2.5


def sweep(name, workroot):
    # Each corner runs in its own process, so setting the environment here touches no other sweep.
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        os.environ.pop(key, None)
    os.environ["SIGNOFF_CORNER"] = name
    corner = spice.corner_from_env(Path(workroot) / name)
    return name, delay.measure(corner, list(CODES), Path(workroot) / name, name=f"trim_{name}")


def choose(results):
    """Code nearest the target, and the problems that the table shows at this corner."""
    code = min(results, key=lambda key: abs(results[key][0] - TARGET_PS))
    problems = []
    delays = [results[key][0] for key in CODES]
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    if min(steps) <= 0:
        problems.append("delay is not monotonic in the code")
    if max(steps) > MAX_STEP_PS:
        problems.append(f"largest step {max(steps):.2f} ps")
    if not SPARE <= code <= max(CODES) - SPARE:
        problems.append(f"code {code} leaves fewer than {SPARE} codes spare")
    return code, problems


def write(path, tables):
    lines = ["# Delay of one dly_stage against its trim code, from python -m pufir.trim_table",
             "corner,code,delay_ps,gain,loss_8g_db,chosen"]
    for name, results in tables.items():
        code, _ = choose(results)
        for key in CODES:
            delay_ps, gain, loss = results[key]
            lines.append(f"{name},{key},{delay_ps:.3f},{gain:.4f},{loss:.3f},{int(key == code)}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(delay.TABLE))
    parser.add_argument("--work", default=str(spice.ROOT / "build" / "work" / "trim_table"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    names = ["tt", "ss", "ff"]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        tables = dict(pool.map(sweep, names, [args.work] * len(names)))
    failed = False
    for name, results in tables.items():
        code, problems = choose(results)
        print(f"{name}: code {code}, {results[code][0]:.2f} ps", file=sys.stderr)
        for problem in problems:
            print(f"{name}: {problem}", file=sys.stderr)
            failed = True
    write(args.out, tables)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

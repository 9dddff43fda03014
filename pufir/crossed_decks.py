"""The clock bench at the crossings of the passives, outside CI.

signoff sim refuses rscale and cscale on the clock deck, whose own text never names them though its
cells use both. The deck that signoff composes at ss and ff is rerun here with resistors and
capacitors 15 % low at ss and 15 % high at ff, and once unchanged to show that the rerun gives
signoff's figures. The deserialiser bench composes its own decks and is not rerun here.

    python3 -m pufir.crossed_decks [--jobs N] [--out build/crossed/decks]
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pufir.spice import ROOT
from pufir.wire_loads import agrees, limit_text, load_config, margin, read_values, rerun_deck, signoff_sim, worst

BENCHES = ("clock",)
CROSSINGS = {"ss": 0.85, "ff": 1.15}


def judge(rows, bench, figures):
    """Each row of the bench against its limit, as (row, worst value or None, met)."""
    results = []
    for row in rows:
        name, figure = row["figure"].split(".", 1)
        if name != bench or row.get("stretch"):
            continue
        values = figures.get(figure)
        if not values:
            results.append((row, None, False))
            continue
        value = worst(values, row)
        results.append((row, value, margin(value, row)[0] >= 0))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossed" / "decks")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    benches, rows = load_config()
    signoff_sim(list(BENCHES), out / "nominal", args.jobs, corners=tuple(CROSSINGS))
    nominal = read_values(out / "nominal" / "spec" / "values.csv")

    jobs = [(bench, corner) for bench in BENCHES for corner in CROSSINGS]

    def one(job):
        bench, corner = job
        folder = out / "nominal" / "spec" / bench / corner
        scale = CROSSINGS[corner]
        same, same_error = rerun_deck(folder, out / "same" / bench / corner, {}, benches[bench])
        crossed, crossed_error = rerun_deck(folder, out / "crossed" / bench / corner,
                                            {"rscale": scale, "cscale": scale}, benches[bench])
        return job, same, same_error, crossed, crossed_error

    failed = False
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for (bench, corner), same, same_error, crossed, crossed_error in pool.map(one, jobs):
            scale = CROSSINGS[corner]
            for error in (same_error, crossed_error):
                if error:
                    print(f"{bench} {corner}: {error}")
                    failed = True
            for row, value, met in judge(rows, bench, same):
                signoff_value = [found for where, found in nominal.get(row["name"], []) if where == corner]
                if value is None or not signoff_value or not agrees(value, signoff_value[0]):
                    print(f"{bench} {corner}: the unchanged rerun gave {row['name']} = {value}, signoff {signoff_value}")
                    failed = True
            for row, value, met in judge(rows, bench, crossed):
                state = "met" if met else "missed"
                print(f"{bench} {corner}, R and C x{scale}: {row['name']} = {value} ({limit_text(row)}), {state}")
                failed = failed or not met
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

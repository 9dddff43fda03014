"""Every row's margin at the specification's wire loads and with every wire load doubled.

The slice has no drawn analog layout, so doubled wire loads stand in for it. Both sets run at tt, ss
and ff. signoff sim takes the doubled load on command benches, but refuses it on a deck bench whose
own text never names cwire, though its cells do. Each deck bench is therefore rerun here from the
deck that signoff composed for the nominal run, with only the header's cwire changed, and once more
unchanged to show that the rerun gives signoff's figures.

    python3 -m pufir.wire_loads [--jobs N] [--out build/wire_loads] [--table doc/margins.rst]
"""

import argparse
import csv
import datetime
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pufir.spice import ROOT, SpiceError, run

CONFIG = "signoff/pufir.toml"
CORNERS = ("tt", "ss", "ff")
NOMINAL = 0.15e-15
DOUBLED = 0.3e-15
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+\S.*)?$")


# configuration

def load_config(root=ROOT):
    """Benches and rows of the configuration and of every file it includes."""
    config = tomllib.loads((root / CONFIG).read_text())
    parts = [config]
    include = config.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        parts.append(tomllib.loads((root / path).read_text()))
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    rows = [row for part in parts for row in part.get("spec", [])]
    return benches, rows


def corner_benches(benches):
    """Benches that run at corners, split into command benches and deck benches."""
    commands = [name for name, bench in benches.items() if "command" in bench and "no_corners" not in bench]
    decks = [name for name, bench in benches.items() if "deck" in bench]
    return commands, decks


# figures

def parse_figures(text):
    """Every 'name = number' line of a log, as {name: [values in order]}."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def with_params(deck_text, values):
    """The deck with every setting of each named parameter at its new value. signoff repeats the
    header's parameters at the end of the deck it composes, so a name may be set more than once, but
    always to one value."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.M)
        found = pattern.findall(deck_text)
        if not found or len(set(found)) != 1:
            raise SpiceError(f"the deck sets {name} {len(found)} times to {len(set(found))} values, not to one")
        deck_text = pattern.sub(f".param {name}={value:.4g}", deck_text)
    return deck_text


def worst(values, row):
    """The value of a row's figure that lies nearest its limit (or beyond it)."""
    if not values:
        raise ValueError(f"no value for row {row['name']}")
    if "min" in row and "max" in row:
        return min(values, key=lambda value: min(value - row["min"], row["max"] - value))
    if "min" in row:
        return min(values)
    if "max" in row:
        return max(values)
    raise ValueError(f"row {row['name']} has no limit")


def margin(value, row):
    """Distance inside the limit (negative outside it), and the same as a fraction of the limit, or
    of half the window for a row with both bounds. A limit of zero gives no fraction."""
    if "min" in row and "max" in row:
        distance = min(value - row["min"], row["max"] - value)
        return distance, distance / ((row["max"] - row["min"]) / 2)
    if "min" in row:
        distance, limit = value - row["min"], row["min"]
    elif "max" in row:
        distance, limit = row["max"] - value, row["max"]
    else:
        raise ValueError(f"row {row['name']} has no limit")
    return distance, (distance / abs(limit) if limit else None)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def read_values(path, units=None):
    """signoff's values.csv as {row: [(where, value)]}, each row's unit into `units` if given."""
    if not Path(path).exists():
        raise FileNotFoundError(f"{path} is missing")
    values = {}
    with open(path) as table:
        for record in csv.DictReader(table):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            if units is not None:
                units[record["row"]] = record["unit"]
    return values


# runs

def signoff_sim(benches, out, jobs, corners=CORNERS, at=None):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(jobs), "--out", str(out)]
    if at:
        command += ["--at", at]
    with open(f"{out}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return result.returncode


def rerun_deck(folder, target, values, bench):
    """Reruns signoff's composed deck of one run folder with parameters changed, and the bench's
    post script.

    Returns ({figure: [values]}, error text or None)."""
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(folder, target, ignore=shutil.ignore_patterns("run.log*", "*.txt", "*.raw"))
    deck_text = (target / "run.sp").read_text()
    try:
        run(with_params(deck_text, values), target, "run")
    except (SpiceError, subprocess.TimeoutExpired) as error:
        return {}, str(error)
    if "post" in bench:
        vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", deck_text, re.M)
        environment = dict(os.environ, SIGNOFF_DIR=str(target), SIGNOFF_VDD=vdd.group(1) if vdd else "")
        result = subprocess.run(bench["post"].split(), cwd=ROOT, env=environment, capture_output=True, text=True)
        (target / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            return read_figures(target), f"post script exit {result.returncode}"
    return read_figures(target), None


def read_figures(target):
    """The figures of one rerun folder, from its deck's log and its post script's log."""
    figures = parse_figures((target / "run.log").read_text(errors="replace"))
    if (target / "post.log").exists():
        for name, values in parse_figures((target / "post.log").read_text()).items():
            figures.setdefault(name, []).extend(values)
    return figures


def agrees(value, reference):
    """Whether an unchanged rerun's figure is signoff's own, to half a percent."""
    return abs(value - reference) <= 0.005 * max(abs(reference), 1e-9) + 1e-9


def deck_figures(nominal_spec, decks, out, jobs):
    """Every deck bench's run folders rerun unchanged and doubled.

    Returns {(bench, folder): {"same": figures, "doubled": figures, "errors": [...]}}."""
    benches, _ = load_config()
    jobs_list = []
    for name in decks:
        for folder in sorted((nominal_spec / name).iterdir()):
            if (folder / "run.sp").exists():
                jobs_list.append((name, folder))
    if not jobs_list:
        raise FileNotFoundError(f"no deck runs under {nominal_spec}")

    def one(job):
        name, folder = job
        result = {"errors": []}
        for label, cwire in (("same", NOMINAL), ("doubled", DOUBLED)):
            figures, error = rerun_deck(folder, out / label / name / folder.name, {"cwire": cwire}, benches[name])
            result[label] = figures
            if error:
                result["errors"].append(f"{label}: {error}")
        return job, result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return {(name, folder.name): result for (name, folder), result in pool.map(one, jobs_list)}


def read_deck_reruns(nominal_spec, decks, out):
    """The deck reruns of an earlier run, read back from their logs, in the form deck_figures returns."""
    reruns = {}
    for name in decks:
        for folder in sorted((nominal_spec / name).iterdir()):
            if not (folder / "run.sp").exists():
                continue
            result = {"errors": []}
            for label in ("same", "doubled"):
                target = out / label / name / folder.name
                result[label] = read_figures(target) if (target / "run.log").exists() else {}
                if not result[label]:
                    result["errors"].append(f"{label}: no rerun log")
            reruns[(name, folder.name)] = result
    return reruns


def merged(values, again, benches, rows):
    """values with every row of the named benches taken from the second run instead."""
    names = {row["name"] for row in rows if row["figure"].split(".", 1)[0] in benches}
    kept = {row: pairs for row, pairs in values.items() if row not in names}
    kept.update({row: pairs for row, pairs in again.items() if row in names})
    return kept


def folder_of(where):
    """signoff's run folder name for a 'where' of values.csv ('tt temp=0' is tt_temp_0)."""
    return where.replace("=", "_").replace(" ", "_")


# table

def at_own_corners(pairs, row):
    """The (where, value) pairs at the row's own corners. --corner puts every row at every corner."""
    corners = row.get("corners")
    return [(where, value) for where, value in pairs if not corners or where.split()[0] in corners]


def row_table(rows, nominal, doubled, reruns, units=None, decks=None):
    """One record a row: limit, worst nominal figure and margin, worst doubled figure and margin."""
    units = units or {}
    table = []
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if row["name"] not in nominal or ("min" not in row and "max" not in row):
            continue
        where_nominal = at_own_corners(nominal[row["name"]], row)
        if not where_nominal:
            continue
        value = worst([value for _, value in where_nominal], row)
        where = [where for where, found in where_nominal if found == value][0]
        record = dict(row=row["name"], figure=row["figure"], limit=limit_text(row),
                      stretch=bool(row.get("stretch")), nominal=value, nominal_where=where,
                      unit=units.get(row["name"], ""), note="")
        record["nominal_margin"], record["nominal_fraction"] = margin(value, row)
        if row["name"] in doubled:
            pairs = at_own_corners(doubled[row["name"]], row)
        elif decks is not None and bench not in decks:
            pairs = []
            record["note"] = "signoff sim printed no figure with the loads doubled"
        else:
            pairs, notes = [], []
            for where_name, _ in where_nominal:
                key = (bench, folder_of(where_name))
                if key not in reruns:
                    notes.append(f"no rerun of {key[1]}")
                    continue
                rerun = reruns[key]
                same = rerun["same"].get(figure)
                twice = rerun["doubled"].get(figure)
                if rerun["errors"] or not same or not twice:
                    notes.append(f"{key[1]}: " + ("; ".join(rerun["errors"]) or f"{figure} not printed"))
                    continue
                check = worst(same, row)
                nominal_here = [found for place, found in where_nominal if place == where_name][0]
                if not agrees(check, nominal_here):
                    notes.append(f"{key[1]}: unchanged rerun gave {check:.6g} against {nominal_here:.6g}")
                pairs.append((where_name, worst(twice, row)))
            record["note"] = "; ".join(notes)
        if pairs:
            value = worst([found for _, found in pairs], row)
            record["doubled"] = value
            record["doubled_where"] = [where for where, found in pairs if found == value][0]
            record["doubled_margin"], record["doubled_fraction"] = margin(value, row)
        else:
            record["doubled"] = None
            record["note"] = record["note"] or "no doubled figure"
        table.append(record)
    return table


def percent(fraction):
    return "" if fraction is None else f"{fraction * 100:.0f} %"


def table_rst(table, commit, date, corners=CORNERS):
    """The margins as a reStructuredText list-table with its notes."""
    lines = [".. Written by python3 -m pufir.wire_loads (make wire-loads); do not edit.", "",
             f"Run on {date} at commit {commit}, schematic, ``signoff sim`` at {', '.join(corners)} with cwire at "
             f"{NOMINAL * 1e15:g} fF and at {DOUBLED * 1e15:g} fF. Each figure is the row's worst over the "
             "corners and its own settings, with the corner named. A margin is the distance inside the limit "
             "over the limit, or over half the window for a row with two bounds, and for a limit of zero it "
             "is given in the row's unit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ["Row", "Limit", "Figure", "Margin", "Doubled wire loads", "Margin", "Moved"]
    lines += [f"   * - {header[0]}"] + [f"     - {name}" for name in header[1:]]
    notes = []
    for record in table:
        unit = f" {record['unit']}" if record.get("unit") else ""

        def margin_text(distance, fraction):
            return percent(fraction) if fraction is not None else f"{distance:.3g}{unit}"
        name = record["row"] + (" (stretch)" if record["stretch"] else "")
        cells = [name, record["limit"] + unit,
                 f"{record['nominal']:.4g}{unit} at {record['nominal_where']}",
                 margin_text(record["nominal_margin"], record["nominal_fraction"])]
        if record["doubled"] is None:
            cells += ["not run", "", ""]
        else:
            moved = ""
            if record["nominal_fraction"] is not None:
                moved = f"{(record['doubled_fraction'] - record['nominal_fraction']) * 100:+.1f} points"
            else:
                moved = f"{record['doubled_margin'] - record['nominal_margin']:+.3g}{unit}"
            cells += [f"{record['doubled']:.4g}{unit} at {record['doubled_where']}",
                      margin_text(record["doubled_margin"], record["doubled_fraction"]), moved]
        if record["note"]:
            notes.append(f"- {record['row']}: {record['note']}")
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    if notes:
        lines += ["", "Notes from the run:", ""] + notes
    return "\n".join(lines) + "\n"


def commit_name():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if result.returncode != 0:
        raise RuntimeError("not a git checkout")
    return result.stdout.strip() + ("+changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "wire_loads")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "margins.rst")
    parser.add_argument("--benches", nargs="*", help="a subset, for a trial run")
    parser.add_argument("--corners", default=",".join(CORNERS), help="a subset, for a trial run")
    parser.add_argument("--again", nargs="*", default=[],
                        help="command benches to run again into the run in --out, after a change to them alone")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    out = args.out.resolve()
    commit = commit_name()
    benches, rows = load_config()
    commands, decks = corner_benches(benches)
    if args.benches:
        commands = [name for name in commands if name in args.benches]
        decks = [name for name in decks if name in args.benches]
    doubled_at = f"cwire={DOUBLED:g}"

    status = {}
    if args.again:
        unknown = [name for name in args.again if name not in commands]
        if unknown or not (out / "commit.txt").exists():
            raise SystemExit(f"--again takes command benches of an earlier run in {out}: {unknown}")
        label = f"{(out / 'commit.txt').read_text().strip()}, {', '.join(args.again)} again at {commit}"
        half = max(1, args.jobs // 2)
        with ThreadPoolExecutor(max_workers=2) as pool:
            nominal_run = pool.submit(signoff_sim, args.again, out / "nominal_again", half, corners)
            doubled_run = pool.submit(signoff_sim, args.again, out / "doubled_again", half, corners, doubled_at)
            status["nominal again"], status["doubled again"] = nominal_run.result(), doubled_run.result()
    else:
        if out.exists():
            shutil.rmtree(out)
        out.mkdir(parents=True)
        (out / "commit.txt").write_text(commit + "\n")
        label = commit
        status["nominal"] = signoff_sim(commands + decks, out / "nominal", args.jobs, corners)
        if commands:
            status["doubled"] = signoff_sim(commands, out / "doubled", args.jobs, corners, at=doubled_at)

    units = {}
    nominal = read_values(out / "nominal" / "spec" / "values.csv", units)
    doubled = read_values(out / "doubled" / "spec" / "values.csv") if commands else {}
    if args.again:
        nominal = merged(nominal, read_values(out / "nominal_again" / "spec" / "values.csv", units), args.again, rows)
        doubled = merged(doubled, read_values(out / "doubled_again" / "spec" / "values.csv"), args.again, rows)
        reruns = read_deck_reruns(out / "nominal" / "spec", decks, out / "decks")
    else:
        reruns = deck_figures(out / "nominal" / "spec", decks, out / "decks", args.jobs)
    # the doubled command runs are named by 'where' with the cwire setting; drop it
    doubled = {row: [(re.sub(r"\s*cwire=\S+", "", where), value) for where, value in pairs]
               for row, pairs in doubled.items()}
    table = row_table(rows, nominal, doubled, reruns, units, decks)
    args.table.write_text(table_rst(table, label, datetime.date.today().isoformat(), corners))
    for name, code in status.items():
        print(f"signoff sim {name}: exit {code} (a missed row exits non-zero)")
    for record in table:
        print(f"{record['row']}: {record['nominal']:.5g} -> "
              f"{'none' if record['doubled'] is None else format(record['doubled'], '.5g')} {record['note']}")
    missing = [record["row"] for record in table if record["doubled"] is None]
    if missing:
        print("no doubled figure for " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

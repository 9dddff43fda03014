"""Running ngspice decks at a sign-off corner."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"

CORNERS = {
    "tt": dict(process="tt", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(process="ss", vdd=0.665, temp=100, rscale=1.15, cscale=1.15),
    "ff": dict(process="ff", vdd=0.735, temp=0, rscale=0.85, cscale=0.85),
}
BENCH_PARAMS = dict(cwire=0.15e-15, vt_sigma=0.011, tx_vppd=0.8, tx_edge=20e-12, pad_cap=150e-15)


class SpiceError(RuntimeError):
    pass


class Corner:
    """The corner a bench runs at: signoff's header and netlist, or our own for work outside signoff."""

    def __init__(self, name, header, netlist, params):
        self.name = name
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.params = params

    @property
    def vdd(self):
        return self.params["vdd"]

    def __getitem__(self, key):
        return self.params[key]


def cell_files():
    return sorted((ROOT / "spice").glob("*.sp"))


def write_header(path, name):
    """A header like signoff's, for running a bench by hand outside signoff."""
    corner = CORNERS[name]
    lines = [f"* {name}", f".include {MODELS}/7nm_{corner['process'].upper()}.pm", ".option seed=1",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    for key in ("rscale", "cscale"):
        lines.append(f".param {key}={corner[key]}")
    for key, value in BENCH_PARAMS.items():
        lines.append(f".param {key}={value}")
    Path(path).write_text("\n".join(lines) + "\n")


def corner_from_env(workdir=None):
    """Reads the corner that signoff set, or builds one from SIGNOFF_CORNER (default tt) when run by hand."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    params = {}
    if header:
        for line in Path(header).read_text().splitlines():
            match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
            if match:
                params[match.group(1)] = float(match.group(2))
            match = re.match(r"\.temp\s+(\S+)", line)
            if match:
                params["temp"] = float(match.group(1))
    else:
        if name not in CORNERS:
            raise SpiceError(f"unknown corner {name}")
        workdir = Path(workdir or ROOT / "build" / "work" / name)
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        write_header(header, name)
        netlist = workdir / "cells.spice"
        netlist.write_text("".join(path.read_text() + "\n" for path in cell_files()))
        params = dict(CORNERS[name], **BENCH_PARAMS)
    for key, value in BENCH_PARAMS.items():
        params.setdefault(key, value)
    if "vdd" not in params:
        raise SpiceError(f"header {header} has no vdd")
    return Corner(name, header, netlist, params)


def work_dir(default_name):
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / default_name)
    path.mkdir(parents=True, exist_ok=True)
    return path


FATAL = re.compile(r"(?i)(timestep too small|singular matrix|error:|error on line|simulation interrupted|"
                   r"unknown subckt|could not find|no such|aborted|cannot open|fatal)")


def spiceinit():
    return f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {OSDI}\n"


def run(deck_text, workdir, name, timeout=3600, allowed=None):
    """Runs one deck in batch mode with one thread, and fails on any sign of an aborted run.

    A line that matches `allowed` exactly, such as the notice of a deck's own stop condition, is not
    taken as a sign; the caller must then check those lines itself."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=output,
                                stderr=subprocess.STDOUT, timeout=timeout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(workdir / "cpu.txt", "a") as record:
        print(f"{name} {seconds:.1f}", file=record)
    print(f"deck {name}: {seconds:.1f} CPU seconds", file=sys.stderr)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FATAL.search(line) and "warning" not in line.lower()
           and not (allowed and allowed.fullmatch(line.strip()))]
    if result.returncode != 0 or bad:
        raise SpiceError(f"{deck}: ngspice exit {result.returncode}: " + "; ".join(bad[:5]))
    return text


def cpu_seconds(workdir):
    """CPU seconds of every deck run in workdir so far, by deck name."""
    path = Path(workdir) / "cpu.txt"
    if not path.exists():
        return {}
    totals = {}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            name, value = words
            seconds = float(value)
        except ValueError:
            raise SpiceError(f"{path}: garbled line {line!r}") from None
        totals[name] = totals.get(name, 0.0) + seconds
    return totals


def read_wrdata(path, columns):
    """Reads an ngspice wrdata file as {name: array}, the first column being the sweep."""
    import numpy as np
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SpiceError(f"{path}: {data.shape[1]} columns for {len(columns)} vectors")
    out = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        out[column] = data[:, 2 * index + 1]
    return out


# Subcircuits for mismatch

def _logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt in a netlist as {name: (ports, default parameters, body lines)}."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SpiceError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = (words[1].lower(), ports, defaults, [])
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(".ends with no open subcircuit")
            found[current[0]] = tuple(current[1:])
            current = None
        elif current is not None:
            current[3].append(line)
    if current is not None:
        raise SpiceError(f"subcircuit {current[0]} has no .ends")
    return found


def _with_parameters(line, values):
    """The line with each parameter name inside a {...} expression replaced by its value."""
    values = {name: str(value).strip().strip("{}") for name, value in values.items()}

    def expression(match):
        text = match.group(0)
        for name, value in values.items():
            text = re.sub(rf"(?<![\w.]){re.escape(name)}(?![\w(])", f"({value})", text)
        return text
    return re.sub(r"\{[^}]*\}", expression, line)


def flatten(text, cell):
    """The devices of subcircuit `cell` with every instance of a subcircuit of the same netlist
    expanded in place, its inner nets and devices named after the instance (xa_net, name_xa)."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise SpiceError(f"no subcircuit {cell} in the netlist")

    def expand(name, values, nodes, suffix, depth):
        if depth > 10:
            raise SpiceError(f"subcircuit {name} nests more than ten deep")
        ports, defaults, body = cells[name]
        parameters = {**defaults, **values}
        out = []
        for line in body:
            line = _with_parameters(line, parameters)
            words = line.split()
            if words[0][0].lower() == "x":
                positional = [word for word in words[1:] if "=" not in word]
                child = positional[-1].lower()
                if child in cells:
                    child_values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                    child_nodes = [_net(node, nodes, suffix) for node in positional[:-1]]
                    child_ports = cells[child][0]
                    if len(child_nodes) != len(child_ports):
                        raise SpiceError(f"{words[0]} gives {len(child_nodes)} nodes to {child}, "
                                         f"which has {len(child_ports)} ports")
                    inner = expand(child, child_values, dict(zip(child_ports, child_nodes)),
                                   f"{suffix}_{words[0].lower()}", depth + 1)
                    out += inner
                    continue
            out.append(_renamed(line, nodes, suffix))
        return out

    def _renamed(line, nodes, suffix):
        words = line.split()
        count = _node_count(words)
        renamed = [words[0] + suffix]
        for node in words[1:1 + count]:
            renamed.append(_net(node, nodes, suffix))
        return " ".join(renamed + words[1 + count:])

    def _net(node, nodes, suffix):
        return nodes.get(node, node if node == "0" or not suffix else f"{suffix[1:]}_{node}")

    ports = cells[cell.lower()][0]
    return expand(cell.lower(), {}, {port: port for port in ports}, "", 0)


def _node_count(words):
    """How many nodes a device line carries, from its first letter."""
    kind = words[0][0].lower()
    if kind in "rcldvi":
        return 2
    if kind in "eg":
        return 4
    if kind == "n":
        return 4
    if kind == "x":
        return len([word for word in words[1:] if "=" not in word]) - 1
    raise SpiceError(f"device {words[0]} is of a kind that flatten does not know")


def mismatched(text, cell, rng, sigma, name=None):
    """A copy of subcircuit `cell`, flattened, under `name`, with a random threshold shift of
    `sigma` V rms on each transistor drawn in netlist order."""
    ports = subcircuits(text)[cell.lower()][0]
    lines = []
    for line in flatten(text, cell):
        if line[0].lower() == "n":
            line += f" delvtrand={rng.normal(0.0, sigma):.6f}"
        lines.append(line)
    name = name or f"{cell}_mm"
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}"])


# parallel units

JUNCTIONS = ("asej", "adej", "psej", "pdej")


def _scaled_device(line, count):
    """A transistor line with its fins and junction areas and perimeters times count."""
    words = line.split()
    fins = [index for index, word in enumerate(words) if word.lower().startswith("nfin=")]
    if len(fins) != 1 or any(word.lower().startswith(("m=", "delvtrand=")) for word in words):
        return None
    value = words[fins[0]].split("=", 1)[1].strip("{}")
    words[fins[0]] = f"nfin={{{count}*({value})}}"
    for index, word in enumerate(words):
        key = word.split("=", 1)[0].lower()
        if key in JUNCTIONS:
            words[index] = f"{key}={{{count}*({word.split('=', 1)[1].strip('{}')})}}"
    return " ".join(words)


def merged_units(text):
    """The netlist with each group of identical parallel units drawn as one device or instance of n times
    the fins.

    A group is either transistor lines of one subcircuit that differ only in their names, or instances
    of one subcircuit with the same nodes and no parameters, whose body holds only transistors. Parallel
    units and one device of the summed fins and junctions solve the same equations, and the simulator
    then evaluates the model once instead of n times. Decks that shift each transistor's threshold keep
    every unit, because the units average their own mismatch."""
    lines = text.split("\n")
    cells = subcircuits(text)
    if any(line.startswith("+") for line in lines):
        raise SpiceError("merged_units reads one line a device, and the netlist has continuation lines")

    def unit_body(name):
        if name not in cells or cells[name][1]:
            return None
        body = cells[name][2]
        scaled = [line for line in body if line[0].lower() == "n"]
        return body if body and len(scaled) == len(body) else None

    # A netlist may define a subcircuit twice (ngspice keeps the first), so groups are kept within
    # one definition.
    groups = {}
    current = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1].lower(), number)
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "nx":
            if keyword[0] == "x" and ("=" in line or unit_body(words[-1].lower()) is None):
                continue
            if keyword[0] == "n" and _scaled_device(line, 2) is None:
                continue
            groups.setdefault((current, keyword[0], " ".join(words[1:]).lower()), []).append(number)

    copies = {}
    dropped = set()
    for (cell, kind, _), numbers in groups.items():
        count = len(numbers)
        if count < 2:
            continue
        first = lines[numbers[0]].split()
        if kind == "n":
            lines[numbers[0]] = _scaled_device(lines[numbers[0]], count)
        else:
            child = first[-1].lower()
            copy_name = f"{child}_x{count}"
            if copy_name not in copies:
                ports = " ".join(cells[child][0])
                body = [_scaled_device(line, count) for line in unit_body(child)]
                copies[copy_name] = "\n".join([f".subckt {copy_name} {ports}"] + body + [f".ends {copy_name}"])
            lines[numbers[0]] = " ".join(first[:-1] + [copy_name])
        dropped.update(numbers[1:])

    kept = [line for number, line in enumerate(lines) if number not in dropped]
    if copies:
        kept += ["", "* units merged for nominal decks"] + list(copies.values()) + [""]
    return "\n".join(kept)

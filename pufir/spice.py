"""Running ngspice decks at a sign-off corner."""

import fcntl
import functools
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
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
    """CPU seconds of every deck run in workdir so far, by deck name, and None for a deck that was
    only taken from the run's store."""
    path = Path(workdir) / "cpu.txt"
    if not path.exists():
        return {}
    totals = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise SpiceError(f"{path}: garbled line {line!r}")
        name, value = words
        if value == TAKEN:
            totals.setdefault(name, None)
            continue
        try:
            seconds = float(value)
        except ValueError:
            raise SpiceError(f"{path}: garbled line {line!r}") from None
        totals[name] = (totals.get(name) or 0.0) + seconds
    return totals


# Store of block deck results shared by the benches of one run and its fault runs

STORE = "block_store"
TAKEN = "taken"
MANIFEST = "manifest.json"
INCLUDE = re.compile(r"(?i)^\s*\.(include|inc|lib)\s+(\"[^\"]*\"|'[^']*'|\S+)(?:\s+(\S+))?\s*$")
# anything else through which a deck could read a file, which the key would not see
UNKEYED = re.compile(r"(?i)(\bfile\s*=|^\s*\.?(source|osdi|pre_osdi|codemodel|incdir)\b|d_cosim)")
WRDATA = re.compile(r"(?i)^\s*wrdata\s+(\S+)")


@functools.lru_cache(maxsize=None)
def ngspice_version():
    """ngspice's banner from -v, whose version line is part of every store key."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice -v: {error}") from None
    if result.returncode != 0 or not re.search(r"ngspice-\S+", result.stdout):
        raise SpiceError(f"ngspice -v gave no version line (exit {result.returncode})")
    return result.stdout


def wrdata_files(deck_text):
    """Names of the files that the deck's wrdata commands write, in order."""
    names = [match.group(1) for match in map(WRDATA.match, deck_text.splitlines()) if match]
    for name in names:
        if Path(name).name != name:
            raise SpiceError(f"wrdata file {name} is not a plain name in the run folder")
    return names


def expanded(text, folder, workdir=None, depth=0):
    """The deck's text with every .include and .lib file put in place by its content, recursively.
    A relative path is looked for beside the file that names it, then in the run folder.

    The text is latin-1, so that every byte of every file maps to one character and back."""
    workdir = Path(workdir or folder)
    if depth > 20:
        raise SpiceError("includes nest more than twenty deep")
    lines = []
    for line in text.split("\n"):
        match = INCLUDE.match(line)
        # a .lib with one word opens a section inside a library file
        if not match or (match.group(1).lower() == "lib" and match.group(3) is None):
            if UNKEYED.search(line) and not line.lstrip().startswith("*"):
                raise SpiceError(f"the store cannot key a deck line that may read a file: {line.strip()}")
            lines.append(line)
            continue
        path = include_path(match.group(2).strip("'\""), folder, workdir)
        content = path.read_bytes().decode("latin-1")
        # the marks carry no length, because the key keeps only part of a netlist's text
        lines += [f"*<{match.group(1).lower()} {match.group(3) or ''}>",
                  expanded(content, path.parent, workdir, depth + 1), "*</include>"]
    return "\n".join(lines)


def _statements(lines):
    """(first line, last line, text) of each statement, with its '+' continuations joined, skipping
    comments and the title line."""
    statements = []
    for number, line in enumerate(lines[1:], start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise SpiceError(f"continuation line with nothing to continue: {stripped}")
            statements[-1][1] = number
            statements[-1][2] += " " + stripped[1:]
        else:
            statements.append([number, number, stripped])
    return statements


def _called(statement):
    """The subcircuit that an instance line names, its last word that is no parameter."""
    statement = re.sub(r"(\s[$;]|//).*$", "", statement)
    statement = re.sub(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"", "value", statement)
    words = re.sub(r"\s*=\s*", "=", statement).split()
    positional = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not positional:
        raise SpiceError(f"instance names no subcircuit: {statement}")
    return positional[-1].lower()


def reachable(text):
    """The deck's expanded text with only what its instances can reach.

    A subcircuit definition stays whole where an instance at the top level reaches it, directly
    or through other subcircuits. ngspice uses the first definition of a name and ignores the
    others with a warning. Every line outside a definition stays. Of a definition that nothing
    reaches, or a repeated one, only the dot lines stay (.subckt, .param, .model, .option, .ends).
    ngspice ignored such lines in the cases we tried, but we keep them so that no setting can
    slip past the key."""
    lines = text.split("\n")
    definitions = []
    top = []
    current = None
    control = False
    for first, last, statement in _statements(lines):
        keyword = statement.split()[0].lower()
        if control:
            control = keyword != ".endc"
        elif keyword == ".control":
            control = True
        elif keyword == ".subckt":
            if current is not None:
                raise SpiceError(f"subcircuit {statement.split()[1]} is defined inside {current[0]}")
            if len(statement.split()) < 2:
                raise SpiceError(".subckt with no name")
            current = [statement.split()[1].lower(), first, []]
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(".ends with no open subcircuit")
            definitions.append((current[0], current[1], last, current[2]))
            current = None
        elif keyword in (".lib", ".endl"):
            raise SpiceError(f"the store cannot tell which library sections a deck reads: {statement}")
        elif keyword.startswith("x"):
            (top if current is None else current[2]).append(_called(statement))
    if current is not None:
        raise SpiceError(f"subcircuit {current[0]} has no .ends")
    if control:
        raise SpiceError(".control with no .endc")

    first_definitions = {}
    for definition in definitions:
        first_definitions.setdefault(definition[0], definition)
    reached = set()
    pending = list(top)
    while pending:
        name = pending.pop()
        if name in reached:
            continue
        if name not in first_definitions:
            raise SpiceError(f"an instance calls subcircuit {name}, which the deck does not define")
        reached.add(name)
        pending += first_definitions[name][3]

    kept = [first_definitions[name] for name in reached]
    dropped = set()
    for definition in definitions:
        if definition not in kept:
            _, first, last, _ = definition
            dropped.update(number for number in range(first, last + 1)
                           if not lines[number].lstrip().startswith("."))
    return "\n".join(line for number, line in enumerate(lines) if number not in dropped)


def include_path(name, folder, workdir):
    path = Path(os.path.expanduser(name))
    candidates = [path] if path.is_absolute() else [Path(folder) / path, Path(workdir) / path]
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    raise SpiceError(f"included file {name} not found from {folder}")


def deck_key(deck_text, workdir, name):
    """SHA-256 of all that decides a deck's results: ngspice's version, the .spiceinit and the
    model library it loads, the deck's name and output files, and its text with every include,
    less the subcircuits that it cannot reach.

    We prune the key rather than write each deck a netlist of only what it reaches, because then
    ngspice reads exactly the decks it read before and no result can move. The hazard of a pruned
    key is an instance that the pruning misreads, whose subcircuit would then be left out of the
    key, so any instance that names no defined subcircuit fails the deck."""
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("format", b"2")
    add("ngspice", ngspice_version().encode())
    add("spiceinit", spiceinit().encode())
    add("osdi", OSDI.read_bytes())
    add("name", name.encode())
    add("outputs", "\n".join(wrdata_files(deck_text)).encode())
    add("deck", reachable(expanded(deck_text.encode().decode("latin-1"), Path(workdir))).encode("latin-1"))
    return digest.hexdigest()


def store_dir(workdir):
    """The run's store, beside the bench folders of a signoff run (RUN/spec/BENCH/CORNER, with
    signoff's .signoff mark in RUN), or beside the work folder outside signoff.

    A fault run (RUN/faults/NAME/run, a signoff run of its own) uses the store of the run that
    holds it, whose entries for the decks that its patch leaves unchanged have the same keys."""
    workdir = Path(workdir).resolve()
    if not os.environ.get("SIGNOFF_DIR"):
        return workdir.parent / STORE
    corner = os.environ.get("SIGNOFF_CORNER", "")
    benches = workdir.parent.parent
    run_folder = benches.parent
    if (workdir != Path(os.environ["SIGNOFF_DIR"]).resolve() or benches.name != "spec"
            or not (run_folder / ".signoff").is_file() or not corner
            or not (workdir.name == corner or workdir.name.startswith(corner + "_"))):
        raise SpiceError(f"{workdir} is not the corner folder of a signoff run (RUN/spec/BENCH/"
                         f"{corner or 'CORNER'} with RUN/.signoff), so the run's store has no place")

    # fault run
    if "faults" in (run_folder.parent.name, run_folder.parent.parent.name):
        main = run_folder.parent.parent.parent
        if (run_folder.name != "run" or run_folder.parent.parent.name != "faults"
                or not (main / ".signoff").is_file()):
            raise SpiceError(f"{run_folder} lies in a faults folder but is not the run of a fault "
                             f"(RUN/faults/NAME/run with RUN/.signoff), so the run's store has no place")
        return main / "spec" / STORE
    return benches / STORE


def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class DeckStore:
    """ngspice results of decks that several benches of one run, and its fault runs, simulate alike,
    each computed once.

    An entry holds the deck's wrdata files and its log under the deck's key. A bench that finds
    the entry copies the files into its own folder, so every bench folder holds what it reads."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, deck_text, workdir, name, timeout=3600):
        """As spice.run, but a deck that this run's store holds is copied rather than simulated."""
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        outputs = wrdata_files(deck_text)
        key = deck_key(deck_text, workdir, name)
        entry = self.folder / key

        # a second bench asking for the same deck waits here until the first has stored it
        with open(self.folder / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if entry.exists():
                return self._take(entry, deck_text, workdir, name, outputs)
            for output in outputs:
                (workdir / output).unlink(missing_ok=True)
            text = run(deck_text, workdir, name, timeout)
            self._keep(entry, workdir, outputs + [f"{name}.log"])
            return text

    def _keep(self, entry, workdir, files):
        partial = Path(tempfile.mkdtemp(prefix=f".{entry.name}.", dir=self.folder))
        try:
            digests = {}
            for file_name in files:
                if not (workdir / file_name).is_file():
                    raise SpiceError(f"{workdir / file_name}: the deck ran but wrote no such file")
                shutil.copyfile(workdir / file_name, partial / file_name)
                digests[file_name] = _sha256(partial / file_name)
            (partial / MANIFEST).write_text(json.dumps(digests, indent=1))
            os.rename(partial, entry)
        except BaseException:
            shutil.rmtree(partial, ignore_errors=True)
            raise

    def _take(self, entry, deck_text, workdir, name, outputs):
        try:
            digests = json.loads((entry / MANIFEST).read_text())
        except (OSError, ValueError) as error:
            raise SpiceError(f"store entry {entry} has no readable manifest: {error}") from None
        files = outputs + [f"{name}.log"]
        if not isinstance(digests, dict) or sorted(digests) != sorted(files):
            raise SpiceError(f"store entry {entry} does not list exactly {', '.join(files)}")
        (workdir / ".spiceinit").write_text(spiceinit())
        (workdir / f"{name}.sp").write_text(deck_text)
        for file_name in files:
            target = workdir / file_name
            target.unlink(missing_ok=True)
            if not (entry / file_name).is_file():
                raise SpiceError(f"store entry {entry} has lost {file_name}")
            shutil.copyfile(entry / file_name, target)
            if _sha256(target) != digests[file_name]:
                raise SpiceError(f"store entry {entry}: {file_name} differs from what was stored")
        with open(workdir / "cpu.txt", "a") as record:
            print(f"{name} {TAKEN}", file=record)
        print(f"deck {name}: taken from the run's store", file=sys.stderr)
        return (workdir / f"{name}.log").read_text(errors="replace")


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

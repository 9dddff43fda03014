"""The logic through the kit's stock flow on asap7: floorplan density, global-route overflow, route violations, and slack
at the slow and fast corners with a 5% derate."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
DENSITY_SCRIPT = ROOT / "flow" / "floorplan_density.tcl"
DESIGN = "pufir_logic"
CORNERS = ("slow", "fast")
# an unconstrained design reports a slack of about 1e30 s
LARGEST_SLACK = 1e-6


class FlowError(RuntimeError):
    pass


# Parsers

def parse_slack(text):
    """Worst setup and hold slack in ps from the 'pufir_slack setup|hold SECONDS' lines of flow/slack.tcl."""
    found = {}
    for match in re.finditer(r"^pufir_slack (\w+) (\S+)\s*$", text, re.MULTILINE):
        check, value = match.groups()
        if check not in ("setup", "hold") or check in found:
            raise ValueError(f"unexpected or repeated slack line for {check!r}")
        try:
            seconds = float(value)
        except ValueError:
            raise ValueError(f"slack {value!r} for {check} is not a number") from None
        if not math.isfinite(seconds) or abs(seconds) > LARGEST_SLACK:
            raise ValueError(f"{check} slack {value} s: no constrained path")
        found[check] = seconds * 1e12
    if set(found) != {"setup", "hold"}:
        raise ValueError(f"slack report lacks {sorted({'setup', 'hold'} - set(found))}")
    return found


def parse_drc_report(text):
    """Violations listed in the detailed router's DRC report, one 'violation type:' line each."""
    count = 0
    for line in text.splitlines():
        if line.lstrip().startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ", "srcs:", "bbox", "layer", "comment", "congestion")):
            raise ValueError(f"unexpected line in the DRC report: {line!r}")
    return count


def parse_route_metrics(text):
    """DRC errors that the detailed router reports in its metrics after its last iteration."""
    metrics = json.loads(text)
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"detailedroute__route__drc_errors is {value!r}")
    return value


def route_violations(metrics_text, report_text):
    """The router's final count, which its DRC report must repeat when it writes one."""
    count = parse_route_metrics(metrics_text)
    if report_text is not None and parse_drc_report(report_text) != count:
        raise ValueError(f"the DRC report lists {parse_drc_report(report_text)} violations, the metrics {count}")
    return count


def parse_design_size(text):
    """Cell count and cell area (um2) of the final design from the flow's final metrics."""
    metrics = json.loads(text)
    count = metrics.get("finish__design__instance__count")
    area = metrics.get("finish__design__instance__area")
    if not isinstance(count, int) or count <= 0 or not isinstance(area, (int, float)) or area <= 0:
        raise ValueError(f"final metrics give {count!r} cells and {area!r} um2")
    return count, float(area)


def parse_congestion_report(text):
    """Total overflow, in tracks, of the last congestion report that the global router printed."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.rstrip().endswith("Final congestion report:")]
    if not starts:
        raise ValueError("the log holds no final congestion report of the global router")
    table = lines[starts[-1] + 1:]
    if len(table) < 5 or "Total Overflow" not in table[0] or not re.fullmatch(r"-+", table[1].strip()):
        raise ValueError("the congestion report lacks its header")
    layers = 0
    for line in table[2:]:
        if re.fullmatch(r"-+", line.strip()):
            break
        if not re.fullmatch(r"\S+\s+\d+\s+\d+\s+[\d.]+%\s+\d+\s*/\s*\d+\s*/\s*\d+", line.strip()):
            raise ValueError(f"unexpected layer line in the congestion report: {line!r}")
        layers += 1
    total = table[3 + layers] if len(table) > 3 + layers else ""
    match = re.fullmatch(r"Total\s+\d+\s+\d+\s+[\d.]+%\s+\d+\s*/\s*\d+\s*/\s*(\d+)", total.strip())
    if not layers or not match:
        raise ValueError(f"the congestion report has {layers} layers and the total line {total!r}")
    return int(match.group(1))


def parse_synth_cells(text):
    """Cell count of the top module in Yosys's stat report of the synthesised netlist."""
    section = re.search(rf"^=== {DESIGN} ===$(.*?)(?=^=== |\Z)", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise ValueError(f"the stat report has no section for {DESIGN}")
    match = (re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", section.group(1), re.MULTILINE)
             or re.search(r"^\s*Number of cells:\s+(\d+)\s*$", section.group(1), re.MULTILINE))
    if not match or int(match.group(1)) <= 0:
        raise ValueError(f"the stat report gives no cell count for {DESIGN}")
    return int(match.group(1))


def parse_floorplan_density(text):
    """Density of the floorplan's cells spread evenly over the core's free area, from flow/floorplan_density.tcl."""
    values = re.findall(r"^pufir_floorplan_density (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one floorplan density line, found {len(values)}")
    try:
        density = float(values[0])
    except ValueError:
        raise ValueError(f"floorplan density {values[0]!r} is not a number") from None
    if not math.isfinite(density) or density <= 0:
        raise ValueError(f"floorplan density {values[0]}")
    return density


def parse_make_variable(text, name):
    """Words of a variable from the flow's 'make print-NAME'."""
    for line in text.splitlines():
        if line.startswith(f"{name}: "):
            words = line[len(name) + 2:].split()
            if words:
                return words
    raise ValueError(f"make printed no value for {name}")


def parse_equivalence(text):
    """True when yosys-abc proved the two netlists equal, False when it found them different."""
    equal = "Networks are equivalent" in text
    different = re.search(r"Networks are not equivalent|NOT EQUIVALENT", text, re.IGNORECASE) is not None
    if equal == different:
        raise ValueError("yosys-abc printed no single verdict")
    return equal


# Flow

def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(str(part) for part in command[:3])} ... failed with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def flow_env():
    env = dict(os.environ, TMPDIR="/tmp")
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    return env


def make_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def flow_folders(work):
    return tuple(work / kind / "asap7" / DESIGN / "base" for kind in ("results", "logs", "reports"))


def floorplan_density(work, make, env):
    # The flow's run target pipes OpenROAD through tee, which hides its exit status, so only the
    # density line itself tells that the script ran.
    text = run(make + ["run", f"RUN_SCRIPT={DENSITY_SCRIPT}", "RUN_LOG_NAME_STEM=floorplan_density"],
               work / "floorplan_density.log", work, env)
    return parse_floorplan_density(text)


def corner_slack(work, corner, libraries, env):
    results = flow_folders(work)[0]
    corner_env = dict(env, PUFIR_LIBRARIES=" ".join(libraries), PUFIR_ODB=str(results / "6_final.odb"),
                      PUFIR_SDC=str(results / "6_final.sdc"), PUFIR_SPEF=str(results / "6_final.spef"))
    for name in ("PUFIR_ODB", "PUFIR_SDC", "PUFIR_SPEF"):
        if not Path(corner_env[name]).is_file():
            raise FlowError(f"{corner_env[name]} is missing")
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)], work / f"slack_{corner}.log",
               work, corner_env)
    return parse_slack(text)


def miter_script(libraries, synthesised, routed, aiger):
    reads = "; ".join(f"read_liberty -ignore_miss_func {library}" for library in libraries)
    # The miter pairs the ports by name, since the two netlists list them in different orders. Async
    # resets become synchronous and every register starts at zero, in both netlists alike.
    return (f"{reads}; read_verilog {synthesised}; rename {DESIGN} gold; read_verilog {routed}; rename {DESIGN} gate; "
            f"flatten gold gate; delete gold/t:$scopeinfo gate/t:$scopeinfo; async2sync; dffunmap; setundef -zero -init; "
            f"miter -equiv -flatten gold gate miter; hierarchy -top miter; techmap; aigmap; opt_clean; "
            f"write_aiger -zinit {aiger}")


def equivalence(work, libraries, env):
    """Proves with yosys-abc's dprove on a miter that the routed netlist does what the synthesised one does."""
    results = flow_folders(work)[0]
    synthesised, routed = results / "1_2_yosys.v", results / "6_final.v"
    for netlist in (synthesised, routed):
        if not netlist.is_file():
            raise FlowError(f"{netlist} is missing")
    run(["yosys", "-q", "-p", miter_script(libraries, synthesised, routed, work / "miter.aig")],
        work / "miter.log", work, env)
    text = run(["yosys-abc", "-c", "read miter.aig; dprove"], work / "dprove.log", work, env)
    return parse_equivalence(text)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    env = flow_env()
    make = make_command(work)
    # Placement, the clock tree and global routing gain little from threads and spend more CPU time
    # with them, so only the detailed router gets the configuration's two.
    early = make + ["NUM_CORES=1"]
    _, logs, reports = flow_folders(work)

    # synthesis and floorplan
    try:
        run(early + ["floorplan"], work / "floorplan.log", work, env)
        cells = parse_synth_cells((reports / "synth_stat.txt").read_text())
        name = "PLACE_DENSITY"
        target = float(parse_make_variable(run(make + [f"print-{name}"], work / "place_density.log", work, env),
                                           name)[0])
        density = round(floorplan_density(work, make, env), 3)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"synthesised netlist of {DESIGN}: {cells} cells")
    print(f"synth_cells = {cells}")
    print(f"floorplan_density = {density:.3f}", flush=True)
    if density > target:
        print(f"flow: the floorplan leaves the placer no room for its density of {target}, so the flow stops before "
              "placement and the later rows get no figures")
        return 0

    # clock tree, repair and global routing
    try:
        run(early + ["grt"], work / "grt.log", work, env)
        overflow = parse_congestion_report((logs / "5_1_grt.log").read_text())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"global_route_overflow = {overflow}", flush=True)
    if overflow:
        print("flow: global routing overflows, so the flow stops before detailed routing and the later rows get no "
              "figures")
        return 0

    # detailed routing to the final layout, then its checks
    try:
        run(make + ["finish"], work / "finish.log", work, env)
        drc_report = reports / "5_route_drc.rpt"
        violations = route_violations((logs / "5_2_route.json").read_text(),
                                      drc_report.read_text() if drc_report.is_file() else None)

        slack = {}
        libraries = {}
        for corner in CORNERS:
            name = f"{corner.upper()}_LIB_FILES"
            libraries[corner] = parse_make_variable(run(make + [f"print-{name}"], work / f"libraries_{corner}.log",
                                                        work, env), name)
            slack[corner] = corner_slack(work, corner, libraries[corner], env)

        if not equivalence(work, libraries["slow"], env):
            raise FlowError("the routed netlist is not equivalent to the synthesised one (dprove.log)")
        final_cells, area = parse_design_size((logs / "6_report.json").read_text())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"routed layout of {DESIGN}: {final_cells} cells, {area:.1f} um2 of cells, in {work}")
    print("routed netlist proved equivalent to the synthesised netlist (yosys-abc dprove on a miter)")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ps = {slack[corner]['setup']:.2f}")
        print(f"hold_slack_{corner}_ps = {slack[corner]['hold']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

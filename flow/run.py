# ---------------------------------------------------------------------------
# run.py  Stock ORFS flow of the logic and its figures
# ---------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import cores  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
FLOW     = ROOT / "flow"
CONFIG   = FLOW / "config.mk"
REPORT   = FLOW / "report.tcl"
SDC      = FLOW / "constraint.sdc"
DESIGN   = "ratwake_logic"
PLATFORM = "sky130hd"

CORNERS        = ("slow", "fast", "typical")
GROUPS         = ("clk", "din", "asynchronous")
CLEAR_START    = "v"           # EN's clear pin is active low

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Report sections
# ---------------------------------------------------------------------------

def sections(text):
    """Reports of one session by name, from the '=== NAME' lines of report.tcl."""
    found = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"^=== (\w+)$", line)
        if match:
            name = match.group(1)
            if name in found:
                raise FlowError(f"report section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise FlowError("report session ended early")
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(reports, name):
    if name not in reports:
        raise FlowError(f"report section {name} missing")
    return reports[name]


def check_units(text):
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FlowError("report_units does not give time in ns")


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

GROUP_LINE    = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT_LINE = re.compile(rf"^(\S+)(?: \(\S+\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
HEADING_LINE  = re.compile(r"^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)\s*$")


def group_slacks(text, check):
    """Worst slack of each path group in report_checks -format end."""
    slacks = {}
    group = None
    for line in text.splitlines():
        if not line.strip() or HEADING_LINE.match(line):
            continue
        match = GROUP_LINE.match(line)
        if match:
            if match.group(1) != check:
                raise FlowError(f"{match.group(1)} group in the {check} report")
            group = match.group(2)
            if group in slacks:
                raise FlowError(f"group {group} reported twice")
            slacks[group] = None
            continue
        match = ENDPOINT_LINE.match(line)
        if match and group is not None and slacks[group] is None:
            slacks[group] = float(match.group(4))
            continue
        raise FlowError(f"unparsed line in the {check} report: {line!r}")
    for name in GROUPS:
        if slacks.get(name) is None:
            raise FlowError(f"group {name} missing from the {check} report")
    return slacks


# ---------------------------------------------------------------------------
# Clear pulse
# ---------------------------------------------------------------------------

HOP_LINE        = re.compile(r"^hop (\S+) (\S+)$")
EDGE_LINE       = re.compile(r"^\S+ -> \S+ \S.*$")
DISABLED_LINE   = re.compile(r"^\s+Disabled by \S.*$")
TRANSITION_LINE = re.compile(rf"^\s+([v^]) -> ([v^]) ({NUMBER}):({NUMBER})$")


def hops(text):
    """Edges of report_edges, each as its pins and {(from, to): (min, max)}."""
    edges = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = HOP_LINE.match(line)
        if match:
            edges.append({"pins": match.groups(), "header": False, "arcs": {}})
            continue
        if not edges:
            raise FlowError(f"edge report before its hop: {line!r}")
        edge = edges[-1]
        match = TRANSITION_LINE.match(line)
        if match and edge["header"]:
            edge["arcs"][match.group(1), match.group(2)] = (float(match.group(3)),
                                                            float(match.group(4)))
            continue
        if EDGE_LINE.match(line) and not edge["header"]:
            edge["header"] = True
            continue
        if DISABLED_LINE.match(line) and edge["header"] and not edge["arcs"]:
            continue
        raise FlowError(f"unparsed line in the edge report: {line!r}")
    for edge in edges:
        if not edge["arcs"]:
            raise FlowError(f"no delay for {edge['pins'][0]} to {edge['pins'][1]}")
    return edges


def clear_pulse(text, derate):
    """Early width of the clear pulse, once round the loop from its fall."""
    edges = hops(text)
    if not edges:
        raise FlowError("clear loop report has no edges")
    for first, second in zip(edges, edges[1:]):
        if first["pins"][1] != second["pins"][0]:
            raise FlowError(f"loop broken between {first['pins'][1]} and {second['pins'][0]}")
    if edges[0]["pins"][0] != edges[-1]["pins"][1]:
        raise FlowError(f"loop does not return to {edges[0]['pins'][0]}")

    transition = CLEAR_START
    width = 0.0
    for edge in edges:
        arcs = [(key, value) for key, value in edge["arcs"].items() if key[0] == transition]
        if len(arcs) != 1:
            raise FlowError(f"no single arc from {transition} at {edge['pins'][0]}")
        (_, transition), (early, _) = arcs[0]
        width += early
    if transition == CLEAR_START:
        raise FlowError("the loop returns the clear pin to its asserted level")
    return derate * width


def pulse_minimum(text):
    """Liberty's minimum low pulse on the clear pin, the later of its two."""
    edges = hops(text)
    if len(edges) != 1:
        raise FlowError(f"expected one width check, found {len(edges)}")
    pins = edges[0]["pins"]
    if pins[0] != pins[1]:
        raise FlowError(f"width check between {pins[0]} and {pins[1]}")
    check = edges[0]["arcs"].get((CLEAR_START, "^"))
    if check is None:
        raise FlowError("no low-pulse width check on the clear pin")
    return max(check)


def early_derate(sdc_text):
    match = re.search(rf"^\s*set_timing_derate\s+-early\s+({NUMBER})\s*$", sdc_text, re.M)
    if not match:
        raise FlowError("constraints set no early derate")
    return float(match.group(1))


# ---------------------------------------------------------------------------
# Power, cells and routing
# ---------------------------------------------------------------------------

POWER_ROW     = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")
POWER_HEADING = re.compile(r"^\s*(Group\s+Internal.*|Power\s+Power.*\(Watts\)|-+|(\s+\d+\.\d+%)+)\s*$")


def leakage_nw(text):
    """Total leakage from report_power, in nW."""
    total = None
    for line in text.splitlines():
        if not line.strip() or POWER_HEADING.match(line):
            continue
        match = POWER_ROW.match(line)
        if not match:
            raise FlowError(f"unparsed line in the power report: {line!r}")
        if match.group(1) == "Total":
            if total is not None:
                raise FlowError("two totals in the power report")
            total = float(match.group(4))
    if total is None:
        raise FlowError("no total in the power report")
    return total * 1e9


USAGE_HEADING = re.compile(r"^Cell type report:\s+Count\s+Area$")
USAGE_ROW     = re.compile(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})$")
PHYSICAL      = ("Fill cell", "Tap cell")


def logic_cells(text):
    """Count and area of the cells that are not fill or tap cells."""
    rows = {}
    heading = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if USAGE_HEADING.match(line):
            heading = True
            continue
        match = USAGE_ROW.match(line)
        if not match or not heading:
            raise FlowError(f"unparsed line in the cell usage report: {line!r}")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise FlowError("no total in the cell usage report")
    count, area = rows["Total"]
    for name in PHYSICAL:
        physical = rows.get(name, (0, 0.0))
        count -= physical[0]
        area -= physical[1]
    if count <= 0 or area <= 0:
        raise FlowError("no logic cells in the cell usage report")
    return count, area


def areas(text):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.match(rf"^(core_area_um2|die_area_um2) ({NUMBER})$", line)
        if not match:
            raise FlowError(f"unparsed line in the area report: {line!r}")
        values[match.group(1)] = float(match.group(2))
    for name in ("core_area_um2", "die_area_um2"):
        if name not in values:
            raise FlowError(f"{name} missing from the area report")
    return values


def route_violations(log_text):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    if "Complete detail routing." not in log_text:
        raise FlowError("the detailed route log does not finish")
    return int(counts[-1])


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def run_folder():
    signoff = os.environ.get("SIGNOFF_DIR")
    return Path(signoff) / "flow" if signoff else ROOT / "build" / "flow"


def make(work, arguments, log_name, corner=None):
    """One ORFS make call in the run folder, logged there."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    # Yosys's abc can hang under a long TMPDIR without a terminal.
    environment = dict(os.environ, TMPDIR="/tmp")
    if corner:
        environment["REPORT_CORNER"] = corner
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores.given()}", *arguments]
    log = work / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(arguments)} exited {result.returncode}, see {log}")
    return log.read_text()


def main():
    work = run_folder()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    make(work, [], "flow.log")
    reports = {corner: sections(make(work, ["run", f"RUN_SCRIPT={REPORT}",
                                            f"RUN_LOG_NAME_STEM=figures_{corner}"],
                                     f"figures_{corner}.log", corner))
               for corner in CORNERS}
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    if not route_log.exists():
        raise FlowError(f"{route_log} missing")
    figures = {"route_violations": route_violations(route_log.read_text())}

    # timing
    for corner in ("slow", "fast"):
        check_units(section(reports[corner], "units"))
        setup = group_slacks(section(reports[corner], "setup"), "max_delay/setup")
        hold = group_slacks(section(reports[corner], "hold"), "min_delay/hold")
        figures[f"setup_slack_{corner}_ns"] = min(setup.values())
        figures[f"hold_slack_{corner}_ns"] = min(hold.values())
        figures[f"recovery_slack_{corner}_ns"] = setup["asynchronous"]
        figures[f"removal_slack_{corner}_ns"] = hold["asynchronous"]

    # clear pulse
    pulse = clear_pulse(section(reports["fast"], "clear_loop"), early_derate(SDC.read_text()))
    minimum = pulse_minimum(section(reports["fast"], "clear_width"))
    figures["clear_pulse_ns"] = pulse
    figures["clear_pulse_min_ns"] = minimum
    figures["clear_pulse_margin_ns"] = pulse - minimum

    # power and area
    figures["leakage_nw"] = leakage_nw(section(reports["typical"], "power"))
    count, area = logic_cells(section(reports["typical"], "cell_usage"))
    figures["cell_count"] = count
    figures["cell_area_um2"] = area
    figures.update(areas(section(reports["typical"], "area")))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow and reports took {wall:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU in {work}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, cores.CoresError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)

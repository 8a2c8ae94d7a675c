# ---------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
STEPPING    = re.compile(r"stepping (failed|completed)", re.I)
ERROR_LINE  = re.compile(r"(^\s*error\b|\berror:|fatal|failed|could not find|no such file|"
                         r"timestep too small|singular matrix|aborted|cannot open|not found|"
                         r"transient op)", re.I)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


# The detector holds the drawn ladder and the top holds every block.
PARENTS = ("detector.spice", "ratwake.spice")


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run the bench through signoff")
    return value


def corner_header(temp=None, vdd=None):
    """The corner's model header, with temperature or supply moved for a trim."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    lines = []
    for line in text.splitlines():
        word = line.strip().lower()
        if temp is not None and word.startswith(".temp"):
            line = f".temp {temp}"
        if vdd is not None and word.startswith(".param vdd"):
            line = f".param vdd={vdd}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def corner_netlist():
    return Path(environment("SIGNOFF_NETLIST")).read_text()


def parent_includes():
    """The schematic levels above the listed cells, which the netlist leaves out."""
    spice = Path(__file__).resolve().parent.parent / "spice"
    return "".join(f".include {spice / name}\n" for name in PARENTS)


def corner_vdd():
    return float(environment("SIGNOFF_VDD"))


def corner_temp():
    return float(environment("SIGNOFF_TEMP"))


def run_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/runs")) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ---------------------------------------------------------------------------
# Run and parse
# ---------------------------------------------------------------------------

def parse_figures(text):
    """Figures printed as 'name = number'; any error line voids the run."""
    figures = {}
    stepping_failed = None
    for line in text.splitlines():
        stepping = STEPPING.search(line)
        if stepping:
            # One failed convergence aid is followed by the next. An operating
            # point that no aid completes falls back to a transient op, whose
            # own line voids the run.
            stepping_failed = line.strip() if stepping.group(1) == "failed" else None
            continue
        if ERROR_LINE.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if stepping_failed:
        raise SimulationError(f"operating point not found: {stepping_failed}")
    return figures


def run(deck, folder, name):
    """Run one deck in its own folder and return its figures as lists."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in {folder / name}.sp")
    return parse_figures(log)


def single(figures, name):
    """One figure that a deck must print exactly once."""
    values = figures.get(name)
    if not values:
        raise SimulationError(f"figure {name} missing from the run")
    if len(values) != 1:
        raise SimulationError(f"figure {name} printed {len(values)} times")
    return values[0]


# ---------------------------------------------------------------------------
# Command bench entry
# ---------------------------------------------------------------------------

def bench_main(name, main, *arguments):
    """Run a command bench; a failed simulation or measure exits non-zero."""
    try:
        main(*arguments)
    except (SimulationError, ValueError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)

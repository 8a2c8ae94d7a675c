# ---------------------------------------------------------------------------
# logic_reset.py  Icarus reset test of the logic
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import spice  # noqa: E402

ROOT      = Path(__file__).resolve().parent.parent
SOURCES   = [ROOT / "verif" / "ratwake_reset_tb.sv", ROOT / "rtl" / "ratwake_logic.sv"]
TOP       = "ratwake_reset_tb"
FIGURES   = ("unknown_in_reset", "unknown_after_release", "unknown_outputs")
COUNT_LINE = re.compile(r"^(\w+) = (\d+)$")


def parse_counts(text):
    """The bench's counts; any other line, a repeat or a gap fails."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = COUNT_LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            raise spice.SimulationError(f"unparsed line from the reset test: {line.strip()!r}")
        if match.group(1) in counts:
            raise spice.SimulationError(f"{match.group(1)} printed twice")
        counts[match.group(1)] = int(match.group(2))
    for name in FIGURES:
        if name not in counts:
            raise spice.SimulationError(f"{name} missing from the reset test")
    if counts["unknown_outputs"] != counts["unknown_in_reset"] + counts["unknown_after_release"]:
        raise spice.SimulationError("unknown_outputs is not the sum of its two checks")
    return counts


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / log_name).write_text(result.stdout)
    if result.returncode != 0:
        raise spice.SimulationError(f"{command[0]} exited {result.returncode}: {result.stdout.strip()}")
    return result.stdout


def main():
    folder = spice.run_folder("logic_reset")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", "reset.vvp", *map(str, SOURCES)],
        folder, "compile.log")
    counts = parse_counts(run(["vvp", "-n", "reset.vvp"], folder, "reset.log"))
    for name in FIGURES:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    spice.bench_main("logic_reset", main)

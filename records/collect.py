# ---------------------------------------------------------------------------
# collect.py  Gathers the model records into doc/records
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            stdout=subprocess.PIPE, text=True)
    return result.stdout.strip() or "unknown"


def collect(run_folder, bench, target, command):
    """One table of every corner's record.csv, headed by the run that made it."""
    rows = []
    heading = None
    for corner in CORNERS:
        found = sorted(Path(run_folder).glob(f"spec/{bench}/{corner}/*/record.csv"))
        if len(found) != 1:
            raise SystemExit(f"collect: {len(found)} records of {bench} at {corner} in {run_folder}")
        lines = found[0].read_text().splitlines()
        if len(lines) < 2:
            raise SystemExit(f"collect: {found[0]} holds no rows")
        if heading not in (None, lines[0]):
            raise SystemExit(f"collect: {found[0]} has another heading")
        heading = lines[0]
        rows += [f"{corner},{line}" for line in lines[1:]]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(
        f"# Written by records/collect.py from `{command}` at revision {revision()}.\n"
        "# Behavioural model, parameters from each corner's block benches on the\n"
        "# schematic with the extracted ladder core; noise is a .noise estimate.\n"
        f"corner,{heading}\n" + "\n".join(rows) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: collect.py RUN_FOLDER BENCH TARGET COMMAND", file=sys.stderr)
        sys.exit(2)
    collect(*sys.argv[1:])

# ---------------------------------------------------------------------------
# logic.py  Self-checking logic bench on the model, both rates
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ratwake import model, spice  # noqa: E402

BINARY     = ROOT / "build" / "logic" / "logic_bench"
PARAMETERS = ROOT / "model" / "typical_parameters.txt"
REQUIRED   = ["cases", "checks", "failures"]


def run_rate(rate, folder):
    if not BINARY.exists():
        raise spice.SimulationError(f"{BINARY} is not built; run make logic")
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [str(BINARY), f"+params={PARAMETERS}", f"+rate={rate}"]
    result = subprocess.run(arguments, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "logic.log").write_text(" ".join(arguments) + "\n" + result.stdout)
    if result.returncode != 0:
        raise spice.SimulationError(f"logic bench exited {result.returncode} at rate {rate}")
    for line in result.stdout.splitlines():
        if line.startswith("logic bench:"):
            print(line)
    return model.parse_run(result.stdout, REQUIRED)


def main():
    folder = spice.run_folder("logic")
    totals = {name: 0 for name in REQUIRED}
    for rate in (0, 1):
        figures = run_rate(rate, folder / f"rate{rate}")
        for name in REQUIRED:
            totals[name] += int(figures[name])
    for name in REQUIRED:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    spice.bench_main("logic", main)

# ---------------------------------------------------------------------------
# slicing.py  Comparator and oscillator parameters, printed for runs by hand
# ---------------------------------------------------------------------------
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import slicing, spice  # noqa: E402

PARTS = {"comparator": slicing.comparator_parameters,
         "oscillator": slicing.oscillator_parameters,
         "both":       slicing.parameters}


def figure_lines(figures):
    """One 'name = value' line a scalar, one a list element in order."""
    lines = []
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            if isinstance(item, bool) or not isinstance(item, (int, float)):
                raise ValueError(f"figure {name} holds {item!r}")
            lines.append(f"{name} = {item}" if isinstance(item, int) else f"{name} = {item:.6g}")
    return lines


def main(part):
    start = time.monotonic()
    figures = PARTS[part](spice.corner_header(), spice.corner_netlist(),
                          spice.run_folder("slicing"))
    for line in figure_lines(figures):
        print(line)
    if figures.get("comparator_overdrive_dropped_v"):
        print(f"slicing: DIN does not switch at {figures['comparator_overdrive_dropped_v']} V",
              file=sys.stderr)

    # ngspice runs are children of this process
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"slicing {part}: {time.monotonic() - start:.1f} s wall, "
          f"{used.ru_utime + used.ru_stime:.1f} s CPU in ngspice", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1] not in PARTS):
        sys.exit(f"usage: slicing.py [{'|'.join(PARTS)}]")
    spice.bench_main("slicing", main, sys.argv[1] if len(sys.argv) == 2 else "both")

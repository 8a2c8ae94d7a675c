# ---------------------------------------------------------------------------
# area.py  Area estimate of the macro from its netlists
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Drawn footprint for each device kind, against its W L product
RESISTOR_PITCH   = 0.83     # um across a snaked res_high_po stripe, width and space
CAPACITOR_EDGE   = 1.2      # enclosure and spacing around a MIM plate
TRANSISTOR_SHARE = 4.0      # diffusion, contacts and gate spacing around W L
ROUTING_SHARE    = 1.5      # wiring and guard rings over the placed devices
BLOCKS           = ("ptat", "ladder", "detector", "bba", "comparator", "cdr")

DEVICE = re.compile(r"^X\S+\s.*?(sky130_fd_pr__\S+)\s.*?\bW=([\d.]+)\s+L=([\d.]+)", re.I)


def block_area(text):
    """Device footprints of one netlist, in um2, by kind."""
    kinds = {"capacitor": 0.0, "resistor": 0.0, "transistor": 0.0}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        model, width, length = match.group(1), float(match.group(2)), float(match.group(3))
        if "cap_mim" in model:
            kinds["capacitor"] += (width + CAPACITOR_EDGE) * (length + CAPACITOR_EDGE)
        elif "res_" in model:
            kinds["resistor"] += length * RESISTOR_PITCH
        else:
            kinds["transistor"] += width * length * TRANSISTOR_SHARE
    return kinds


def main(logic_um2):
    total = 0.0
    for block in BLOCKS:
        kinds = block_area((ROOT / "spice" / f"{block}.spice").read_text())
        placed = sum(kinds.values()) * ROUTING_SHARE
        total += placed
        print(f"{block}_um2 = {placed:.0f}")
    print(f"logic_um2 = {logic_um2:.0f}")
    print(f"macro_um2 = {total + logic_um2:.0f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: area.py LOGIC_CORE_UM2", file=sys.stderr)
        sys.exit(2)
    main(float(sys.argv[1]))

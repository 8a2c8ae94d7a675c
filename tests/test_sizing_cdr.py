# ---------------------------------------------------------------------------
# test_sizing_cdr.py  CDR netlist against its gm/ID sizes
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from sizing import cdr, gmid

NETLIST = Path(__file__).resolve().parent.parent / "spice" / "cdr.spice"


def instances():
    found = {}
    for line in NETLIST.read_text().splitlines():
        width = re.search(r"\bW=([0-9.eE+-]+)", line)
        length = re.search(r"\bL=([0-9.eE+-]+)", line)
        if line.startswith("X") and width and length:
            found[line.split()[0]] = (float(width.group(1)), float(length.group(1)))
    return found


SIZES = cdr.sizes(gmid.load())


@pytest.mark.parametrize("name", sorted(SIZES))
def test_instance_matches_sizes(name):
    drawn = instances()
    assert name in drawn, f"{name} missing from {NETLIST.name}"
    for value, target in zip(drawn[name], SIZES[name]):
        assert value == pytest.approx(target, rel=0.05)


def test_no_multiplier_on_any_instance():
    assert not re.search(r"\bm\s*=", NETLIST.read_text(), re.I)

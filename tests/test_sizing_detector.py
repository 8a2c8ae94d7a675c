# ---------------------------------------------------------------------------
# test_sizing_detector.py  Sizes in spice/detector.spice against sizing/detector.py
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from sizing import gmid, detector

NETLIST   = Path(__file__).resolve().parent.parent / "spice" / "detector.spice"
TOLERANCE = 0.05


def drawn_sizes(text):
    sizes = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line.lower()))
        if "w" in values and "l" in values:
            sizes[words[0].lower()] = (float(values["w"]), float(values["l"]))
    return sizes


@pytest.fixture(scope="module")
def computed():
    return detector.sizes(gmid.load())


def test_every_sized_instance_is_drawn(computed):
    drawn = drawn_sizes(NETLIST.read_text())
    assert set(computed) <= set(drawn)


def test_drawn_sizes_follow_the_script(computed):
    drawn = drawn_sizes(NETLIST.read_text())
    for name, (width, length) in computed.items():
        assert drawn[name][0] == pytest.approx(width, rel=TOLERANCE), name
        assert drawn[name][1] == pytest.approx(length, rel=TOLERANCE), name


def test_ladder_devices_are_32_replica_units():
    drawn = drawn_sizes(NETLIST.read_text())
    unit = drawn["xreplica"]
    for name in detector.LADDER_DEVICES:
        assert drawn[name][0] / unit[0] == pytest.approx(32, rel=1e-3), name
        assert drawn[name][1] == unit[1], name

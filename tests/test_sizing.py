# ---------------------------------------------------------------------------
# test_sizing.py  Drawn block sizes against the gm/ID sizing scripts
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from sizing import bba, cdr, comparator, detector, gmid, ladder, ptat

SPICE     = Path(__file__).resolve().parent.parent / "spice"
TOLERANCE = 0.05
BLOCKS    = {"bba": bba, "cdr": cdr, "comparator": comparator, "detector": detector,
             "ladder": ladder, "ptat": ptat}

# The cdr's Schmitt output stages and gate loads are drawn at fixed sizes,
# not sized from the tables.
FULLY_SIZED = ["bba", "comparator", "detector", "ladder", "ptat"]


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
def table():
    return gmid.load()


def computed(table, block):
    return {name.lower(): size for name, size in BLOCKS[block].sizes(table).items()}


def drawn(block):
    return drawn_sizes((SPICE / f"{block}.spice").read_text())


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_drawn_sizes_follow_the_script(table, block):
    netlist = drawn(block)
    for name, (width, length) in computed(table, block).items():
        assert name in netlist, f"{name} missing from {block}.spice"
        assert netlist[name][0] == pytest.approx(width, rel=TOLERANCE), name
        assert netlist[name][1] == pytest.approx(length, rel=TOLERANCE), name


@pytest.mark.parametrize("block", FULLY_SIZED)
def test_every_drawn_instance_is_sized(table, block):
    assert set(drawn(block)) <= set(computed(table, block))


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_no_multiplier_on_any_instance(block):
    assert not re.search(r"\bm\s*=", (SPICE / f"{block}.spice").read_text(), re.I)


def test_ladder_devices_are_32_replica_units():
    netlist = drawn("ladder")
    unit = netlist["xrep_00"]
    for device in ladder.LADDER_DEVICES:
        fingers = [name for name in netlist if name.startswith(device + "_")]
        assert len(fingers) == 32, device
        assert {netlist[name] for name in fingers} == {unit}, device


def test_replica_units_match_each_other():
    netlist = drawn("ladder")
    units = {netlist[name] for name in ladder.replica_units()}
    assert len(units) == 1
    assert len(ladder.replica_units()) == ladder.REPLICA_DEPTH ** 2


def test_parser_reads_sizes_and_skips_unsized_lines():
    text = "XM1 d g s b nfet W=2 L=0.5\nXR1 a b res\nC1 a b 1f\n"
    assert drawn_sizes(text) == {"xm1": (2.0, 0.5)}


def test_frontend_match_is_the_sized_inductor():
    from ratwake import frontend
    from sizing import match
    assert frontend.MATCH_INDUCTOR_H == pytest.approx(match.inductor(), rel=1e-3)
    assert frontend.PAD_CAP_F == match.PAD_CAP_F
    assert frontend.INDUCTOR_Q == match.INDUCTOR_Q


def test_match_peaks_at_the_sized_inductor():
    from sizing import match
    best = match.inductor()
    for step in (-10e-9, 10e-9):
        assert match.delivered_fraction(best) > match.delivered_fraction(best + step)

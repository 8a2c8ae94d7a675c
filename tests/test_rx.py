# ---------------------------------------------------------------------------
# test_rx.py  Packet schedule of the whole-receiver bench
# ---------------------------------------------------------------------------
import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CHIP  = 1 / 16384

specification = importlib.util.spec_from_file_location("rx", ROOT / "benches" / "rx.py")
rx = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rx)


def table(mode):
    cases = tomllib.loads((CASES / "rx_packets.toml").read_text())
    return dict(cases[mode], length=cases["length"]), cases[mode].get("threshold",
                                                                      cases["threshold"])


def test_level_packets_two_bits_apart():
    cases, threshold = table("level")
    plan, stop = rx.schedule(cases, CHIP, threshold, cases["gap_ms"] * 1e-3)
    assert [packet["start"] for packet in plan] == pytest.approx([rx.SILENCE,
                                                                  rx.SILENCE + 38 * CHIP])
    assert len(plan[0]["chips"]) == 34
    assert stop == pytest.approx(rx.SILENCE + 76 * CHIP)


def test_level_packets_at_and_beyond_threshold():
    cases, threshold = table("level")
    plan, _ = rx.schedule(cases, CHIP, threshold, 0.0)
    assert threshold == 14
    assert [packet["wakes"] for packet in plan] == [True, False]
    assert plan[0]["codeword"] == plan[1]["codeword"]
    assert plan[0]["chips"] != plan[1]["chips"]


def test_corner_packets_keep_their_gap_and_roles():
    cases, threshold = table("corners")
    plan, stop = rx.schedule(cases, CHIP, threshold)
    assert [packet["wakes"] for packet in plan] == [True, True, False]
    assert plan[1]["start"] - plan[0]["start"] == pytest.approx(38 * CHIP + rx.GAP)
    assert stop == pytest.approx(rx.SILENCE + 3 * (38 * CHIP + rx.GAP))


def test_error_outside_codeword_fails():
    cases = {"length": 16, "packets": [{"name": "bad", "codeword": 0x4C71, "errors": [16]}]}
    with pytest.raises(ValueError):
        rx.schedule(cases, CHIP, 14)

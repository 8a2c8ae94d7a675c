# ---------------------------------------------------------------------------
# test_logic_reset.py  Counts of the Icarus reset test
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from ratwake import spice

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("logic_reset", ROOT / "benches" / "logic_reset.py")
logic_reset = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_reset)


def case(name):
    return (CASES / name).read_text()


def test_clean_reset_known():
    assert logic_reset.parse_counts(case("logic_reset_clean.log")) == {
        "unknown_in_reset": 0, "unknown_after_release": 0, "unknown_outputs": 0}


def test_unreset_output_counted_at_both_checks():
    # WU without its reset stays unknown in reset and after the release
    assert logic_reset.parse_counts(case("logic_reset_unknown_wu.log")) == {
        "unknown_in_reset": 1, "unknown_after_release": 1, "unknown_outputs": 2}


def test_garbled_count_raises():
    with pytest.raises(spice.SimulationError):
        logic_reset.parse_counts(case("logic_reset_garbled.log"))


def test_simulator_message_raises():
    text = case("logic_reset_clean.log") + "VCD warning: $dumpvars ignored\n"
    with pytest.raises(spice.SimulationError):
        logic_reset.parse_counts(text)


@pytest.mark.parametrize("name", ["unknown_in_reset", "unknown_after_release", "unknown_outputs"])
def test_missing_count_raises(name):
    text = "".join(line + "\n" for line in case("logic_reset_clean.log").splitlines()
                   if not line.startswith(name + " "))
    with pytest.raises(spice.SimulationError):
        logic_reset.parse_counts(text)


def test_empty_log_raises():
    with pytest.raises(spice.SimulationError):
        logic_reset.parse_counts("")


def test_repeated_count_raises():
    text = case("logic_reset_clean.log") + "unknown_outputs = 0\n"
    with pytest.raises(spice.SimulationError):
        logic_reset.parse_counts(text)


@pytest.mark.parametrize("counts", [(1, 0, 0), (0, 1, 0), (1, 1, 1)])
def test_total_that_is_not_the_sum_raises(counts):
    text = "".join(f"{name} = {value}\n" for name, value in zip(logic_reset.FIGURES, counts))
    with pytest.raises(spice.SimulationError):
        logic_reset.parse_counts(text)


def test_compile_error_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; logic a endmodule\n")
    with pytest.raises(spice.SimulationError):
        logic_reset.run(["iverilog", "-g2012", "-o", "broken.vvp", str(source)], tmp_path, "compile.log")

# ---------------------------------------------------------------------------
# test_flow.py  Report parsers of the OpenROAD flow script
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def reports(name):
    return flow.sections(case(name))


def reorder_groups(text):
    """The same report with its path groups in reverse order."""
    blocks = text.strip().split("\n\n")
    groups = [blocks[i] + "\n\n" + blocks[i + 1] for i in range(0, len(blocks), 2)]
    return "\n\n".join(reversed(groups)) + "\n"


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

def test_sections_known():
    found = reports("flow_fast.log")
    assert set(found) == {"units", "setup", "hold", "loop_cut", "clear_loop", "clear_width", "end"}
    flow.check_units(found["units"])


def test_session_cut_short_raises():
    text = case("flow_fast.log").replace("=== end", "")
    with pytest.raises(flow.FlowError):
        flow.sections(text)


def test_repeated_section_raises():
    text = case("flow_slow.log").replace("=== hold", "=== setup")
    with pytest.raises(flow.FlowError):
        flow.sections(text)


def test_missing_section_raises():
    with pytest.raises(flow.FlowError):
        flow.section(reports("flow_slow.log"), "clear_loop")


def test_units_other_than_ns_raise():
    with pytest.raises(flow.FlowError):
        flow.check_units(reports("flow_slow.log")["units"].replace("1ns", "1ps"))


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_setup_slacks_known():
    slacks = flow.group_slacks(reports("flow_slow.log")["setup"], "max_delay/setup")
    assert slacks == {"asynchronous": 9153.87, "clk": 15248.65, "din": 61033.29}


def test_hold_slacks_known():
    slacks = flow.group_slacks(reports("flow_fast.log")["hold"], "min_delay/hold")
    assert slacks == {"asynchronous": 9155.14, "clk": 0.29, "din": 0.48}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_hold_in_either_order(reverse):
    text = reports("flow_slow.log")["hold"]
    if reverse:
        text = reorder_groups(text)
    assert min(flow.group_slacks(text, "min_delay/hold").values()) == 0.97


def test_negative_slack_keeps_its_sign():
    text = reports("flow_fast.log")["hold"].replace("0.29 (MET)", "-0.29 (VIOLATED)")
    assert flow.group_slacks(text, "min_delay/hold")["clk"] == -0.29


def test_garbled_slack_raises():
    text = reports("flow_slow.log")["setup"].replace("15248.65 (MET)", "15248.65 MET")
    with pytest.raises(flow.FlowError):
        flow.group_slacks(text, "max_delay/setup")


def test_missing_group_raises():
    text = reports("flow_slow.log")["setup"].replace("group asynchronous", "group gated_clock")
    with pytest.raises(flow.FlowError):
        flow.group_slacks(text, "max_delay/setup")


def test_hold_report_in_place_of_setup_raises():
    with pytest.raises(flow.FlowError):
        flow.group_slacks(reports("flow_slow.log")["hold"], "max_delay/setup")


# ---------------------------------------------------------------------------
# Clear pulse
# ---------------------------------------------------------------------------

# falling arcs round the loop: clear, wire, buffer, wire, clear, wire, nor2b, wire
LOOP_FALL = 0.2239 + 0.0007 + 0.1879 + 0.0031 + 0.2223 + 0.0011 + 0.1014 + 0.0001


def test_clear_pulse_known():
    pulse = flow.clear_pulse(reports("flow_fast.log")["clear_loop"], 0.95)
    assert pulse == pytest.approx(0.95 * LOOP_FALL, abs=1e-9)


def test_clear_pulse_takes_the_falling_buffer_arc():
    # the buffer's rising arc is 0.2402, its falling one 0.1879
    text = reports("flow_fast.log")["clear_loop"].replace("v -> v 0.1879:0.1884", "v -> v 0.3879:0.3884")
    assert flow.clear_pulse(text, 1.0) == pytest.approx(LOOP_FALL + 0.2, abs=1e-9)


def test_clear_pulse_minimum_known():
    assert flow.pulse_minimum(reports("flow_fast.log")["clear_width"]) == 0.2106


def test_clear_pulse_minimum_takes_the_larger():
    for text in ("v -> ^ 0.2106:0.3106", "v -> ^ 0.3106:0.2106"):
        report = reports("flow_fast.log")["clear_width"].replace("v -> ^ 0.2106:0.2106", text)
        assert flow.pulse_minimum(report) == 0.3106


def test_loop_that_does_not_close_raises():
    text = reports("flow_fast.log")["clear_loop"]
    cut = text[:text.index("hop _801_/Y")]
    with pytest.raises(flow.FlowError):
        flow.clear_pulse(cut, 0.95)


def test_loop_with_a_gap_raises():
    text = reports("flow_fast.log")["clear_loop"].replace("hop place36/X finish", "hop place37/X finish")
    with pytest.raises(flow.FlowError):
        flow.clear_pulse(text, 0.95)


def test_loop_ending_asserted_raises():
    # an inverting last gate would hold the clear asserted
    text = reports("flow_fast.log")["clear_loop"].replace("v -> ^ 0.1014", "v -> v 0.1014")
    with pytest.raises(flow.FlowError):
        flow.clear_pulse(text, 0.95)


def test_edge_without_delay_raises():
    text = reports("flow_fast.log")["clear_loop"].replace("  v -> v 0.2223:0.2223\n", "")
    with pytest.raises(flow.FlowError):
        flow.clear_pulse(text, 0.95)


def test_garbled_edge_raises():
    text = reports("flow_fast.log")["clear_loop"].replace("v -> v 0.2239:0.2239", "v -> v 0.2239")
    with pytest.raises(flow.FlowError):
        flow.clear_pulse(text, 0.95)


def test_early_derate_from_constraints():
    assert flow.early_derate(flow.SDC.read_text()) == 0.95
    with pytest.raises(flow.FlowError):
        flow.early_derate("set_timing_derate -late 1.05\n")


# ---------------------------------------------------------------------------
# Power, cells and routing
# ---------------------------------------------------------------------------

def test_leakage_known():
    assert flow.leakage_nw(reports("flow_typical.log")["power"]) == pytest.approx(2.099212)


def test_garbled_power_raises():
    text = reports("flow_typical.log")["power"].replace("2.099212e-09", "2.099212e-09 W")
    with pytest.raises(flow.FlowError):
        flow.leakage_nw(text)


def test_power_without_total_raises():
    text = reports("flow_typical.log")["power"].replace("Total ", "Totals ")
    with pytest.raises(flow.FlowError):
        flow.leakage_nw(text)


def test_logic_cells_known():
    count, area = flow.logic_cells(reports("flow_typical.log")["cell_usage"])
    assert count == 1595 - 1000 - 140
    assert area == pytest.approx(11030.58 - 6098.35 - 175.17)


def test_garbled_cell_usage_raises():
    text = reports("flow_typical.log")["cell_usage"].replace("  Tap cell", "Tap cell")
    with pytest.raises(flow.FlowError):
        flow.logic_cells(text)


def test_areas_known():
    assert flow.areas(reports("flow_typical.log")["area"]) == {"core_area_um2": 11030.58,
                                                                "die_area_um2": 11944.30}
    with pytest.raises(flow.FlowError):
        flow.areas("core_area_um2 11030.58\n")


def test_route_violations_take_the_last_count():
    assert flow.route_violations(case("flow_route.log")) == 3


def test_unfinished_route_raises():
    text = case("flow_route.log").replace("Complete detail routing.", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")

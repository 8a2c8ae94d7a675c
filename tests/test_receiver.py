# ---------------------------------------------------------------------------
# test_receiver.py  Logic bridge and codeword sources of the receiver deck
# ---------------------------------------------------------------------------
import pytest

from ratwake import receiver


def test_bridge_takes_top_bit_first():
    bits = receiver.input_bits(threshold=15, length_bit=1)
    nodes = receiver.cosim_line(bits).split("[")[1].split("]")[0].split()
    assert nodes[-1] == "d_din" and nodes[-2] == "d_clk" and nodes[-3] == "d_ddin"
    assert nodes[0] == "d_cw15" and nodes[15] == "d_cw0"


def test_threshold_bits_least_first():
    bits = receiver.input_bits(threshold=0b100000001, length_bit=0)
    assert bits[4] == "d_low"
    assert bits[5] == "d_high" and bits[13] == "d_high"
    assert all(bits[5 + index] == "d_low" for index in range(1, 8))


def test_missing_bit_and_wide_threshold_fail():
    bits = receiver.input_bits(threshold=15, length_bit=1)
    del bits[7]
    with pytest.raises(ValueError):
        receiver.cosim_line(bits)
    with pytest.raises(ValueError):
        receiver.input_bits(threshold=512, length_bit=1)


def test_codeword_steps_at_reprogramming():
    lines = receiver.codeword_sources([(0.0, 0x0001), (1e-3, 0x8000)], 1.8).splitlines()
    assert lines[0] == "Vcw0 cw0 0 PWL(0 1.8 0.001 1.8 0.00100001 0)"
    assert lines[15] == "Vcw15 cw15 0 PWL(0 0 0.001 0 0.00100001 1.8)"


def test_codeword_must_start_at_zero():
    with pytest.raises(ValueError):
        receiver.codeword_sources([(1e-3, 0x0001)], 1.8)


def test_kit_cell_found_and_missing(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt buf A X\nR1 A X 1\n.ends\n")
    assert receiver.kit_cell("buf", library).startswith(".subckt buf A X")
    with pytest.raises(ValueError):
        receiver.kit_cell("nokit_buf", library)


def test_default_outputs_keep_lumped_capacitors():
    text = receiver.dut()
    assert "Cdin  din  0 5f" in text and "xinput" not in text
    assert receiver.kit_cells().count(".subckt") == 1


def test_logic_loads_put_kit_inputs_and_wire_on_each_output():
    lines = receiver.dut(logic_loads=True).splitlines()
    inputs = {line.split()[1]: line.split()[-1] for line in lines if line.startswith("xinput")}
    assert inputs == {"din": "sky130_fd_sc_hd__buf_2", "clk": "sky130_fd_sc_hd__clkbuf_4",
                      "ddin": "sky130_fd_sc_hd__buf_2"}
    wires = {line.split()[1]: line.split()[-1] for line in lines if line.startswith("Cwire")}
    assert wires == {"din": "20f", "clk": "20f", "ddin": "20f"}
    assert not any(line.startswith("Cdin") for line in lines)

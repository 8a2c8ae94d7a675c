# ---------------------------------------------------------------------------
# test_packets.py  Manchester packets and envelopes
# ---------------------------------------------------------------------------
import pytest

from ratwake import packets


def test_start_bit_and_order():
    assert packets.packet_bits(0b1000, 4) == [1, 1, 0, 0, 0]
    assert packets.packet_bits(0b0001, 4) == [1, 0, 0, 0, 1]


def test_manchester_sense():
    assert packets.chips([1, 0]) == [1, 0, 0, 1]


def test_flip_counts_from_first_sent():
    assert packets.flip_bits(0b0000, 4, [0]) == 0b1000
    assert packets.flip_bits(0b1111, 4, [1, 3]) == 0b1010


def test_envelope_edges_at_chip_boundaries():
    points = packets.envelope([[1, 0, 0, 1]], [1.0], 0.5, 0.01)
    assert points == [(0.0, 0.0), (1.0, 0.0), (1.01, 1.0), (1.5, 1.0), (1.51, 0.0),
                      (2.5, 0.0), (2.51, 1.0), (3.0, 1.0), (3.01, 0.0)]


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        packets.packet_bits(16, 4)
    with pytest.raises(ValueError):
        packets.chips([2])
    with pytest.raises(ValueError):
        packets.envelope([[1, 0]], [0.0], 0.5, 0.01)
    with pytest.raises(ValueError):
        packets.flip_bits(0, 4, [4])

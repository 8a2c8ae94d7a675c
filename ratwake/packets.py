# ---------------------------------------------------------------------------
# packets.py  Manchester packets and their carrier envelope
# ---------------------------------------------------------------------------

CHIP_PERIOD = {0: 1 / 2000.0, 1: 1 / 16384.0}


def packet_bits(codeword, length):
    """Start bit, then the codeword from its top bit down."""
    if not 0 <= codeword < (1 << length):
        raise ValueError(f"codeword {codeword:#x} does not fit {length} bits")
    return [1] + [(codeword >> (length - 1 - index)) & 1 for index in range(length)]


def chips(bits):
    """Manchester chips: a 1 is high then low, a 0 low then high."""
    sequence = []
    for value in bits:
        if value not in (0, 1):
            raise ValueError(f"bit {value!r} is not 0 or 1")
        sequence += [1, 0] if value else [0, 1]
    return sequence


def flip_bits(codeword, length, positions):
    """The codeword with the bits at these positions (0 = first sent) inverted."""
    for position in positions:
        if not 0 <= position < length:
            raise ValueError(f"bit position {position} outside {length} bits")
        codeword ^= 1 << (length - 1 - position)
    return codeword


def envelope(chip_lists, starts, chip_period, edge):
    """PWL points (time, 0 or 1) of the carrier envelope for packets at given starts."""
    if len(chip_lists) != len(starts):
        raise ValueError("one start time is needed for each packet")
    points = [(0.0, 0.0)]
    level = 0
    for sequence, start in zip(chip_lists, starts):
        if start <= points[-1][0] + edge:
            raise ValueError(f"packet at {start} s overlaps the one before")
        for index, chip in enumerate(sequence + [0]):
            if chip != level:
                time = start + index * chip_period
                points.append((time, float(level)))
                points.append((time + edge, float(chip)))
                level = chip
    return points


def pwl_text(points, scale=1.0):
    return " ".join(f"{time:.9g} {value * scale:.6g}" for time, value in points)

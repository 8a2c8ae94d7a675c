# ---------------------------------------------------------------------------
# rx_packets.toml  Packets of the whole-receiver benches
# ---------------------------------------------------------------------------
# Codewords are 16-bit, sent from the top bit down after the start bit. The
# packet sent is the programmed codeword with the listed bits inverted (0 is
# the first bit sent). Two errors are one beyond a threshold of 15 matches.

length    = 16
threshold = 15

[typical]
power_dbm = -45
packets = [
    { name = "first_bit_one",  codeword = 0xB38E },
    { name = "first_bit_zero", codeword = 0x4C71 },
]

[corners]
power_dbm = -40
packets = [
    { name = "first_bit_one",  codeword = 0xB38E },
    { name = "first_bit_zero", codeword = 0x4C71 },
    { name = "two_errors",     codeword = 0x4C71, errors = [5, 11] },
]

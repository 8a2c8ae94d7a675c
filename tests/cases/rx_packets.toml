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

# At the 433 MHz ladder level and a threshold of 14 matches, two errors are
# at the threshold and must wake, and three are one beyond and must not. The
# second packet starts 2 bits after the first one's last chip, with no
# further gap, against the same programmed codeword.
[level]
power_dbm = -40
threshold = 14
gap_ms    = 0
packets = [
    { name = "two_errors",   codeword = 0x4C71, errors = [5, 11] },
    { name = "three_errors", codeword = 0x4C71, errors = [5, 11, 13] },
]

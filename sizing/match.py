# ---------------------------------------------------------------------------
# match.py  External L-match inductor for the RF pin
# ---------------------------------------------------------------------------
import math

CARRIER_HZ  = 433e6
ANTENNA_OHM = 50.0
INDUCTOR_Q  = 40
PAD_CAP_F   = 150e-15

# Rin and the macro's pin capacitance at tt, 1.8 V, 27 C, from the rin bench
# on the extracted core.
RIN_OHM     = 14.94e3
PIN_CAP_F   = 320e-15

SEARCH_H    = (150e-9, 450e-9)
SEARCH_STEP = 0.01e-9


def delivered_fraction(inductance, rin=RIN_OHM, capacitance=PIN_CAP_F + PAD_CAP_F):
    """Power into Rin over the antenna's available power."""
    omega = 2 * math.pi * CARRIER_HZ
    series = ANTENNA_OHM + omega * inductance / INDUCTOR_Q + 1j * omega * inductance
    load = 1 / (1 / rin + 1j * omega * capacitance)
    pin = abs(load / (series + load))
    return (pin ** 2 / (2 * rin)) / (1 / (8 * ANTENNA_OHM))


def inductor(rin=RIN_OHM, capacitance=PIN_CAP_F + PAD_CAP_F):
    """Series inductor that delivers the most power, with no shunt capacitor."""
    low, high = SEARCH_H
    steps = int(round((high - low) / SEARCH_STEP))
    candidates = (low + index * SEARCH_STEP for index in range(steps + 1))
    return max(candidates, key=lambda value: delivered_fraction(value, rin, capacitance))


if __name__ == "__main__":
    best = inductor()
    print(f"L = {best * 1e9:.1f} nH, delivered {delivered_fraction(best) * 100:.1f} %")

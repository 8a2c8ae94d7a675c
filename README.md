# ratwake

ratwake is a 433 MHz OOK wake-up receiver macro on SKY130. It listens at under
500 nW from a 1.62 to 1.98 V supply, from -40 to 85 C, and raises a wake-up
pulse (WU) only when a Manchester-coded codeword matches its programmed one.
The detector's input resistance is held fixed over temperature by a PTAT-fed
replica of the detector diode, so the external L-match never needs retuning.

## Block diagram

The signal runs from the RF pin through two zero-current detector ladders, a
capacitive-feedback baseband amplifier and a continuous comparator that slices
against its own filtered mean. A gated-oscillator clock recovery and the
decoder and correlator logic follow.

```
        +-----------+   VEDP   +-----+  VOAMP  +------------+   DIN   +-----+  CLK   +-------+
 RF --->| detector  |--------->| bba |-------->| comparator |----+--->| cdr |------->| logic |---> WU
        | 2 ladders |   VEDN   +-----+         | RC mean,   |    |    |     |  DDIN  |       |
        +-----------+                          | TRIM[5:0]  |    |    +-----+------->|       |
              ^ VG                             +------------+    |       ^ EN        |       |
        +-----------+  IREP  +------+  VBN, VBP, VCM             +-------|---------->| EN    |
        |  replica  |<-------| ptat |-----> all blocks                    +-----------| flop  |
        +-----------+        +------+                                                +-------+
```

## Results

The table below is `spec/table.md` of the sign-off run named under it. Every
figure comes from the schematic (transistor-level SPICE with estimated wire
loads); no block is drawn yet, and the behavioural model is not built yet.

RESULTS_TABLE

## Commands

Two commands serve a fresh machine. The first runs the main job, the typical
whole-receiver bench (a matching 16-bit codeword at 8.192 kb/s and -45 dBm
must raise WU), and the second passes the tests.

```
make rx_typical
make test
```

`make` builds the gm/ID tables from the kit's devices and the logic's d_cosim
library first. `bash .ci/run` runs what CI runs: the build, the tests, then
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator with ngspice's
`vlnggen` script, Python 3.11 with NumPy and pytest, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine.
`signoff` is the project's sign-off: its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

## Layout of the project

The table below lists where each part lives.

| Folder | Content |
|---|---|
| spice/ | one SPICE subcircuit a block, and the analog top ratwake.spice |
| rtl/ | the decoder and correlator in SystemVerilog, and its d_cosim wrapper |
| sizing/ | gm/ID tables swept from the kit and each block's sizes |
| benches/ | ngspice decks and command benches named by the sign-off rows |
| ratwake/ | measurement code of the command benches |
| tests/ | tests of the measurement code and sizes, and test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |

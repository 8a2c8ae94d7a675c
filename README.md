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
  ptat --IREP--> replica --VG--+
   |                           v
   |         RF --------> detector --VEDP, VEDN--> bba --VOAMP--> comparator --DIN--+
   |                                                ^                ^   TRIM[5:0]  |
   +----------------- VBN, VCM ---------------------+----------------+              |
                                                                                    v
                            WU <-- logic <--CLK, DDIN-- cdr <-----------------------+
                                    |  ^                 ^  RATE, CTRIM[3:0]        |
                                    |  +-----------------|------- DIN --------------+
                                    +-------- EN --------+
```

## Results

The table below is the `spec/table.md` that `signoff run signoff/ratwake.toml`
wrote when `.ci/run` ran on a clean clone of this revision's circuits. Every
figure comes from the schematic, that is transistor-level SPICE with junction
areas and estimated wire loads. No block is drawn yet, and the behavioural
model, the logic bench and the flow are not built yet, so their rows read
"not measured". The run ended SIGNOFF OPEN, with every failure on the pending
list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wakes on a matching 16-bit codeword at 8.192 kb/s and -45 dBm | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Wakes at -40 dBm on a matching 16-bit codeword at 8.192 kb/s | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Stays silent, in the same run, for a codeword one error beyond the threshold | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Analog listening power at 1 kb/s with no signal | at most 500 | 306.6 | nW | tt | 306.6 | 306.6 | met on the schematic |
| Input resistance at 433 MHz, largest change from its 27 C value over -40 to 85 C | at most 25 | 17.394 | % | ff | 1.3054 | 17.394 | met on the schematic |
| Earliest sample, as a fraction of the chip after its start | at least 0.25 | 0.4121 |  | ff rate=1 | 0.4121 | 0.5722 | met on the schematic |
| Latest sample, as a fraction of the chip after its start | at most 0.75 | 0.6294 |  | ss rate=1 | 0.5538 | 0.6294 | met on the schematic |
| Chips not sampled exactly once inside their middle half | at most 0 | 0 |  | tt rate=0 | 0 | 0 | met on the schematic |
| Comparator offset after trim | at most 2 | 1.1337 | mV | tt sample 22 | 0.0173 | 1.1337 | met on the schematic |
| Sigma of the comparator offset before trim (reported) | no limit | 3.5642 | mV | tt, sigma of 30 samples | 3.5642 | 3.5642 | measured on the schematic (stretch) |
| Phase margin of the baseband amplifier loop | at least 60 | 100.35 | deg | ff | 100.35 | 110.63 | met on the schematic |
| PTAT current within 10% of its final value after the supply reaches 90% | at most 1000 | 3.3782 | us | ss tramp=1e-05 | 0 | 3.3782 | met on the schematic |
| PTAT current at the end of the start-up run over its operating-point value | at least 0.9, at most 1.1 | 1 |  | ff tramp=0.01 | 1 | 1 | met on the schematic |
| Input power for a missed-detection ratio of 1e-3 over 10,000 packets | at most -40 |  | dBm |  |  |  | not measured |
| Input power for a missed-detection ratio of 1e-3 at typical and 27 C | at most -49.5 |  | dBm |  |  |  | not measured (stretch) |
| Wake-ups in 10,000 non-matching packets at -40 dBm | at most 0 |  |  |  |  |  | not measured (stretch) |
| Wake-ups in 60 s of noise alone | at most 0 |  |  |  |  |  | not measured (stretch) |
| Baseband amplitude of the model against the transistors | at most 1.5 |  | dB |  |  |  | not measured |
| Failed checks of the self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Leakage of the logic at the typical corner, from the flow (reported) | no limit |  | nW |  |  |  | not measured (stretch) |
| Threshold time constant at 1 kb/s, in chips | at least 6, at most 16 | 7.1374 |  | ff | 7.1374 | 9.9438 | met on the schematic |
| Threshold time constant at 8.192 kb/s, in chips | at least 6, at most 16 | 6.9533 |  | ff | 6.9533 | 9.3003 | met on the schematic |
| Macro capacitance at the RF pin, pad excluded | at most 350 | 319.06 | fF | ss | 289.28 | 319.06 | met on the schematic |
| Idle margin at -40 C with the 27 C trim code held | at least 0 | 5.3455 | mV | tt sample 9 | 5.3455 | 10.421 | met on the schematic |
| Idle margin at 85 C with the 27 C trim code held | at least 0 | 5.7475 | mV | tt sample 16 | 5.7475 | 9.2604 | met on the schematic |
| Largest error of a trim step against 2 mV, over all codes at 27 C | at most 10 | 38.54 | % | tt sample 26 | 8.633 | 38.54 | missed on the schematic |
| Width of the first DIN chip of each packet, in chips | no limit | 1.202 |  | tt | 1.144 | 1.214 | measured on the schematic (stretch) |
| Ladder output at 500 kHz against 433 MHz for the same pin drive | no limit | 18.921 | dB | tt | 18.323 | 20.826 | measured on the schematic (stretch) |
| Baseband time constant of the detector ladders | no limit | 3.5854 | us | tt | 3.2989 | 3.5991 | measured on the schematic (stretch) |

The first packet of the typical whole-receiver run is shown below, and the
detector's input resistance against temperature after it (both from the same
run, schematic).

![Whole receiver at -45 dBm](doc/figures/receiver.png)

![Input resistance against temperature](doc/figures/rin.png)

## Commands

Two commands serve a fresh machine. The first runs the main job, the typical
whole-receiver bench (a matching 16-bit codeword at 8.192 kb/s and -45 dBm
must raise WU), and the second passes the tests.

```
make rx_typical
make test
```

`make` builds the gm/ID tables from the kit's devices and the logic's d_cosim
library first. `make plots` redraws the datasheet figures in doc/figures/ from
the last sign-off run, with matplotlib. `bash .ci/run` runs what CI runs: the build, the tests, then
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator with ngspice's
`vlnggen` script, Magic, Netgen and KLayout for the drawn core, Python 3.11
with NumPy, pytest, gdstk and the klayout module (`requirements.txt`), the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed
on this machine.
`signoff` is the project's sign-off: its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

## Layout of the project

The table below lists where each part lives.

| Folder | Content |
|---|---|
| spice/ | one SPICE subcircuit a block, and the analog top ratwake.spice |
| layout/ | gdstk script of the drawn ladder core, its finger merger and picture |
| crossings/ | corner crossings run by `make crossings`, outside CI |
| rtl/ | the decoder and correlator in SystemVerilog, and its d_cosim wrapper |
| sizing/ | gm/ID tables swept from the kit and each block's sizes |
| benches/ | ngspice decks and command benches named by the sign-off rows |
| ratwake/ | measurement code of the command benches |
| tests/ | tests of the measurement code and sizes, and test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |

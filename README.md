# ratwake

ratwake is a 433 MHz OOK wake-up receiver macro on SKY130. It runs from a 1.62
to 1.98 V supply, from -40 to 85 C, and raises a wake-up pulse (WU) only when
a Manchester-coded codeword matches its programmed one. At 1 kb/s it listens
at under 500 nW (typical, 1.8 V, 27 C). With RATE high for 8.192 kb/s the
threshold's boosters are on, and it listens at about 1.0 uW at the same
point (datasheet, section 3.1).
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
wrote when `.ci/run` ran on a clean clone of revision a8fed70, with an empty
HOME, in 56 minutes and 18,200 CPU seconds on 8 cores, planted faults
included, with a Source column added. The trim step row failed there and is
on the pending list. In the same run the planted trim fault voided one
sample instead of failing the row, because the trim bench refused a part
whose DIN is not monotonic over the codes, so that run ended SIGNOFF FAIL.
The trim bench now measures such a part at the zero code of the trim
procedure. `signoff/ladder.toml` ended SIGNOFF PASS.
Every bench that contains the detector simulates the ladder core from the
netlist that Magic extracted from its drawn layout. The model's figures come
from a real-number model whose parameters the model bench takes from block
benches at the same corner, and its noise is an estimate from .noise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Wakes on a matching 16-bit codeword at 8.192 kb/s and -45 dBm | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic with extracted core |
| Wakes at -40 dBm on a matching 16-bit codeword at 8.192 kb/s | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic with extracted core |
| Stays silent, in the same run, for a codeword one error beyond the threshold | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | schematic with extracted core |
| Analog listening power at 1 kb/s with no signal | at most 500 | 345.7 | nW | tt | 345.7 | 345.7 | met on the schematic | schematic with extracted core |
| Input resistance at 433 MHz, largest change from its 27 C value over -40 to 85 C | at most 25 | 3.0556 | % | ss | 3.0465 | 3.0556 | met on the schematic | schematic with extracted core |
| Earliest sample, as a fraction of the chip after its start | at least 0.25 | 0.4186 |  | ff rate=1 | 0.4186 | 0.5805 | met on the schematic | schematic |
| Latest sample, as a fraction of the chip after its start | at most 0.75 | 0.6405 |  | ss rate=1 | 0.5534 | 0.6405 | met on the schematic | schematic |
| Chips not sampled exactly once inside their middle half | at most 0 | 0 |  | tt rate=0 | 0 | 0 | met on the schematic | schematic |
| Comparator offset after trim | at most 2 | 0.9892 | mV | tt sample 25 | 0.0078 | 0.9892 | met on the schematic | schematic |
| Sigma of the comparator offset before trim (reported) | no limit | 6.4879 | mV | tt, sigma of 30 samples | 6.4879 | 6.4879 | measured on the schematic (stretch) | schematic |
| Phase margin of the baseband amplifier loop | at least 60 | 106.46 | deg | tt | 106.46 | 115.39 | met on the schematic | schematic |
| PTAT current within 10% of its final value after the supply reaches 90% | at most 1000 | 16.515 | us | ss tramp=1e-05 | 0 | 16.515 | met on the schematic | schematic |
| PTAT current at the end of the start-up run over its operating-point value | at least 0.9, at most 1.1 | 1 |  | ss tramp=1e-05 | 1 | 1 | met on the schematic | schematic |
| Input power for a missed-detection ratio of 1e-3 over 10,000 packets | at most -40 | -51.5 | dBm | ff | -56.5 | -51.5 | met on the schematic | model |
| Input power for a missed-detection ratio of 1e-3 at typical and 27 C | at most -49.5 | -55.5 | dBm | tt | -55.5 | -55.5 | met on the schematic (stretch) | model |
| Wake-ups in 10,000 non-matching packets at -40 dBm | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) | model |
| Wake-ups in 60 s of noise alone | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) | model |
| Baseband amplitude of the model against the transistors | at most 1.5 | 0.2199 | dB | ss | 0.097 | 0.2199 | met on the schematic | model and schematic with extracted core |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | model with the logic RTL |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | logic RTL in Icarus |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met | flow (routed logic) |
| Worst setup slack at the slow corner with a 5% derate | at least 0 | 9153.9 | ns | tt | 9153.9 | 9153.9 | met | flow (routed logic) |
| Worst hold slack at the slow corner with a 5% derate | at least 0 | 0.97 | ns | tt | 0.97 | 0.97 | met | flow (routed logic) |
| Worst setup slack at the fast corner with a 5% derate | at least 0 | 9154.8 | ns | tt | 9154.8 | 9154.8 | met | flow (routed logic) |
| Worst hold slack at the fast corner with a 5% derate | at least 0 | 0.29 | ns | tt | 0.29 | 0.29 | met | flow (routed logic) |
| Leakage of the logic at the typical corner, from the flow (reported) | no limit | 2.0992 | nW | tt | 2.0992 | 2.0992 | measured (stretch) | flow (routed logic) |
| Wakes at the 433 MHz ladder level of -40 dBm on a codeword at the threshold, 8.192 kb/s | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic with extracted core |
| Stays silent for the next packet, 2 bits later, one error beyond | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | schematic with extracted core |
| Width of the first DIN chip of each packet, in chips | no limit | 1.1 |  | tt | 1.068 | 1.107 | measured on the schematic (stretch) | schematic with extracted core |
| Ladder output at 500 kHz against 433 MHz for the same pin drive | no limit | 16.296 | dB | tt | 12.99 | 19.269 | measured on the schematic (stretch) | schematic with extracted core |
| Baseband time constant of the detector ladders | no limit | 4.0033 | us | tt | 3.1419 | 4.881 | measured on the schematic (stretch) | schematic with extracted core |
| Time from a 10 us supply ramp until the weak nodes stay within 1 mV of their operating point and DIN stays low | at most 100 | 45.7 | ms | ss | 14.71 | 45.7 | met on the schematic | schematic with extracted core |
| A -40 dBm packet 20 ms after a 2 us burst of -20 dBm gives DIN its first-chip pulse | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic with extracted core |
| Worst offset of a coupled ladder gate from VG just before that packet | no limit | 1.511e-08 | mV | tt | 1.511e-08 | 2.498e-07 | measured on the schematic (stretch) | schematic with extracted core |
| High-pass corner of the baseband amplifier, set by its input DC paths | no limit | 31.476 | Hz | tt | 31.476 | 93.83 | measured on the schematic (stretch) | schematic |
| Threshold time constant at 1 kb/s, in chips | at least 6, at most 16 | 7.725 |  | ff | 7.725 | 10.247 | met on the schematic | schematic |
| Threshold time constant at 8.192 kb/s, in chips | at least 6, at most 16 | 8.1982 |  | ff | 8.1982 | 10.015 | met on the schematic | schematic |
| Input resistance drift over -40 to 85 C, every mismatch sample | at most 25 | 6.4782 | % | ss sample 12 | 0.71677 | 6.4782 | met on the schematic | schematic with extracted core |
| Spread of the input resistance at 27 C over mismatch, sigma over mean | no limit | 0.08419 |  | tt, sigma/mean of 30 samples | 0.08419 | 0.08419 | measured on the schematic (stretch) | schematic with extracted core |
| Phase margin of the threshold follower into its capacitor | at least 60 | 89.27 | deg | ff rate=1 | 89.27 | 90.276 | met on the schematic | schematic |
| Macro capacitance at the RF pin, pad excluded | at most 350 | 329.97 | fF | ss | 308.2 | 329.97 | met on the schematic | schematic with extracted core |
| Latest sample over mismatch at the slow corner, 8.192 kb/s | at most 0.75 | 0.6567 |  | ss rate=1 sample 3 | 0.6303 | 0.6567 | met on the schematic | schematic |
| Earliest sample over mismatch at the fast corner, 8.192 kb/s | at least 0.25 | 0.4307 |  | ff rate=1 sample 4 | 0.4307 | 0.4611 | met on the schematic | schematic |
| Idle margin at -40 C with the 27 C trim code held | at least 0 | 6.2375 | mV | tt sample 17 | 6.2375 | 9.2992 | met on the schematic | schematic |
| Idle margin at 85 C with the 27 C trim code held | at least 0 | 9.5035 | mV | tt sample 5 | 9.5035 | 12.413 | met on the schematic | schematic |
| Largest error of a trim step against 2 mV, over all codes at 27 C | at most 10 | 22.06 | % | tt sample 23 | 6.008 | 22.06 | missed on the schematic | schematic |

The first packet of the typical whole-receiver run is shown below, and the
detector's input resistance against temperature after it, both from the same
run, with the extracted ladder core. The drawn core follows, from
layout/plot.py.

![Whole receiver at -45 dBm](doc/figures/receiver.png)

![Input resistance against temperature](doc/figures/rin.png)

![Drawn ladder core](doc/figures/ladder.png)

## Commands

Two commands serve a fresh machine. The first runs the main job, the typical
whole-receiver bench (a matching 16-bit codeword at 8.192 kb/s and -45 dBm
must raise WU), and the second passes the tests.

```
make rx_typical
make test
```

`make` builds the gm/ID tables from the kit's devices, the logic's d_cosim
library and the Verilator builds of the behavioural model and the logic bench
first. `make flow` takes the logic through the stock OpenROAD flow and
`make logic_reset` runs its Icarus reset test. `make sensitivity` and
`make false_wakes` run the model's long records at every corner, outside CI,
and keep them in doc/records/ with the run that made them. `make plots` redraws the datasheet figures in doc/figures/ from
the last sign-off run, with matplotlib. `bash .ci/run` runs what CI runs: the build, the tests, then
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator with ngspice's
`vlnggen` script, Icarus Verilog for the reset test, the stock
OpenROAD-flow-scripts with Yosys and OpenROAD under `$FLOW_HOME` (default
/opt/orfs/flow) for the logic, Magic, Netgen and KLayout for the drawn core, Python 3.11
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
| model/ | real-number SystemVerilog model of the whole receiver and its driver |
| verif/ | self-checking logic bench on the model and the Icarus reset test |
| flow/ | ORFS configuration, constraints and the flow script of the logic |
| records/ | long model records run by `make sensitivity` and `make false_wakes` |
| sizing/ | gm/ID tables swept from the kit and each block's sizes |
| benches/ | ngspice decks and command benches named by the sign-off rows |
| ratwake/ | measurement code of the command benches |
| tests/ | tests of the measurement code and sizes, and test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |

.. ---------------------------------------------------------------------------
.. datasheet.rst  ratwake wake-up receiver macro datasheet
.. ---------------------------------------------------------------------------

==========================================
ratwake 433 MHz OOK wake-up receiver macro
==========================================

1. Description
==============

ratwake is a wake-up receiver macro for the SKY130 process. It listens for a
433 MHz on-off keyed carrier at under 500 nW and raises a one-bit wake-up
pulse when a Manchester-coded codeword of 256 bits (or 16 bits for
production test) matches its programmed codeword to within a set number of
errors.

The RF pin is driven from a 50 ohm antenna through an external L-match. Two
differential ladders of zero-current subthreshold MOSFET diodes rectify the
carrier. Their gates are set by a diode-connected replica fed with a PTAT
current, so that each diode's channel resistance follows a res_high_po
resistor and the detector's input resistance stays fixed over temperature.
A capacitive-feedback amplifier, a continuous comparator with a six-bit
offset trim, a gated-oscillator clock recovery and the decoder and
correlator logic follow.

In this revision every block is on transistors. The detector's ladder and
replica core is drawn and every bench simulates it from its extracted
netlist. All other blocks are simulated from their schematics with
estimated wire loads, and the behavioural model is not built yet.

2. Pins
=======

The macro has the pins listed below. CTRIM is added to the customer's pin
list because no untrimmed R C period holds the clock recovery's sampling
window over the kit's resistor and capacitor corners.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RF
     - analog input
     - from the external L-match
   * - RATE
     - input
     - 0 selects 1 kb/s, 1 selects 8.192 kb/s
   * - LEN
     - input
     - 0 selects 256-bit codewords, 1 selects 16 bits
   * - TRIM[5:0]
     - input
     - comparator offset trim, TRIM[5] the sign, TRIM[4:0] the magnitude in
       2 mV steps
   * - CTRIM[3:0]
     - input
     - oscillator period trim, about 3 % a step over about 0.78 to 1.22 of
       the nominal period
   * - CW[255:0]
     - input
     - codeword, first bit sent CW[L-1]
   * - THR[8:0]
     - input
     - correlator threshold, 0 to 256 matches
   * - RST_N
     - input
     - logic reset, active low
   * - DIN
     - output
     - sliced data
   * - CLK
     - output
     - recovered chip clock
   * - WU
     - output
     - wake-up pulse, one bit long

3. Operation
============

3.1 Listening and reception
---------------------------

While listening, the front end, the bias and the clock recovery's bias are
on, the oscillator is held with CLK low and the logic is static. The first
rising edge of DIN sets EN, which lets the oscillator run. The logic then
decodes one packet and clears EN when the packet ends or can no longer
match.

3.2 Packet
----------

A packet is one start bit followed by the codeword of L bits, sent from
CW[L-1] down. A 1 is sent as a high chip then a low chip, and a 0 as the
reverse, so the first rising edge of DIN is a bit boundary. The chip rate is
twice the bit rate, 2 kchip/s or 16.384 kchip/s.

3.3 Decoder and correlator
--------------------------

The clock recovery delays DIN by about 0.1 chip into DDIN, and each DIN
edge restarts the oscillator so that CLK rises near the middle of each DDIN
chip. On CLK the logic pairs chips into bits. A pair of equal chips is a
Manchester violation and counts as a mismatch. The start bit must decode as
a 1, or reception aborts. Matches against CW are counted, and reception
aborts as soon as the mismatches exceed L minus THR. When the L-th bit
leaves the matches at THR or more, WU is raised for one bit.

3.4 Trim procedure
------------------

Both trims are set once for each part at 27 C and 1.8 V and then held while
supply and temperature move. The comparator's zero code is the code at which
DIN changes state with no carrier, once the threshold has settled. TRIM is
then set 3 codes (6 mV) beyond it toward a quiet DIN, across the sign bit
where needed, which gives the idle margin against noise. CTRIM is the code
that centres the oscillator's samples in the first chip after an edge and in
the second of two equal chips. The sign-off benches apply this procedure at
each corner's process and passives before they measure at the corner.

4. Characteristics
==================

The table below lists every figure that the sign-off run of ``.ci/run``
measured on a clean clone of this revision's circuits (signoff run
signoff/ratwake.toml). Every bench that contains the detector simulates the
ladder core from its extracted layout, and everything else from the
schematic. The Status column, written by the sign-off command, reads "on the
schematic" for all rows. Worst is the value nearest its limit over the
corners, parameters and mismatch samples that the row covers, and Where
names that case. Rows of the behavioural model, the logic bench and the flow
are not measured yet.

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 8 12 14

   * - Characteristic
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - Wakes on a matching 16-bit codeword at 8.192 kb/s and -45 dBm
     - at least 1, at most 1
     - 1
     -  
     - tt
     - met on the schematic
   * - Wakes at -40 dBm on a matching 16-bit codeword at 8.192 kb/s
     - at least 1, at most 1
     - 1
     -  
     - tt
     - met on the schematic
   * - Stays silent, in the same run, for a codeword one error beyond the threshold
     - at most 0
     - 0
     -  
     - tt
     - met on the schematic
   * - Analog listening power at 1 kb/s with no signal
     - at most 500
     - 345.7
     - nW
     - tt
     - met on the schematic
   * - Input resistance at 433 MHz, largest change from its 27 C value over -40 to 85 C
     - at most 25
     - 3.0556
     - %
     - ss
     - met on the schematic
   * - Earliest sample, as a fraction of the chip after its start
     - at least 0.25
     - 0.4131
     -  
     - ff rate=1
     - met on the schematic
   * - Latest sample, as a fraction of the chip after its start
     - at most 0.75
     - 0.6291
     -  
     - ss rate=1
     - met on the schematic
   * - Chips not sampled exactly once inside their middle half
     - at most 0
     - 0
     -  
     - tt rate=0
     - met on the schematic
   * - Comparator offset after trim
     - at most 2
     - 1.0549
     - mV
     - tt sample 2
     - met on the schematic
   * - Sigma of the comparator offset before trim (reported)
     - no limit
     - 6.5174
     - mV
     - tt, sigma of 30 samples
     - measured on the schematic (stretch)
   * - Phase margin of the baseband amplifier loop
     - at least 60
     - 107.75
     - deg
     - tt
     - met on the schematic
   * - PTAT current within 10% of its final value after the supply reaches 90%
     - at most 1000
     - 16.515
     - us
     - ss tramp=1e-05
     - met on the schematic
   * - PTAT current at the end of the start-up run over its operating-point value
     - at least 0.9, at most 1.1
     - 1
     -  
     - ss tramp=1e-05
     - met on the schematic
   * - Input power for a missed-detection ratio of 1e-3 over 10,000 packets
     - at most -40
     -  
     - dBm
     -  
     - not measured
   * - Input power for a missed-detection ratio of 1e-3 at typical and 27 C
     - at most -49.5
     -  
     - dBm
     -  
     - not measured (stretch)
   * - Wake-ups in 10,000 non-matching packets at -40 dBm
     - at most 0
     -  
     -  
     -  
     - not measured (stretch)
   * - Wake-ups in 60 s of noise alone
     - at most 0
     -  
     -  
     -  
     - not measured (stretch)
   * - Baseband amplitude of the model against the transistors
     - at most 1.5
     -  
     - dB
     -  
     - not measured
   * - Failed checks of the self-checking logic bench around the model
     - at most 0
     -  
     -  
     -  
     - not measured
   * - Unknown outputs after reset in Icarus
     - at most 0
     -  
     -  
     -  
     - not measured
   * - Routing violations after the stock OpenROAD flow
     - at most 0
     -  
     -  
     -  
     - not measured
   * - Worst setup slack at the slow corner with a 5% derate
     - at least 0
     -  
     - ns
     -  
     - not measured
   * - Worst hold slack at the slow corner with a 5% derate
     - at least 0
     -  
     - ns
     -  
     - not measured
   * - Worst setup slack at the fast corner with a 5% derate
     - at least 0
     -  
     - ns
     -  
     - not measured
   * - Worst hold slack at the fast corner with a 5% derate
     - at least 0
     -  
     - ns
     -  
     - not measured
   * - Leakage of the logic at the typical corner, from the flow (reported)
     - no limit
     -  
     - nW
     -  
     - not measured (stretch)
   * - Threshold time constant at 1 kb/s, in chips
     - at least 6, at most 16
     - 7.6718
     -  
     - ff
     - met on the schematic
   * - Threshold time constant at 8.192 kb/s, in chips
     - at least 6, at most 16
     - 9.0284
     -  
     - ff
     - met on the schematic
   * - Input resistance drift over -40 to 85 C, every mismatch sample
     - at most 25
     - 6.4782
     - %
     - ss sample 12
     - met on the schematic
   * - Spread of the input resistance at 27 C over mismatch, sigma over mean
     - no limit
     - 0.08419
     -  
     - tt, sigma/mean of 30 samples
     - measured on the schematic (stretch)
   * - Phase margin of the threshold follower into its capacitor
     - at least 60
     - 89.964
     - deg
     - ff rate=1
     - met on the schematic
   * - Macro capacitance at the RF pin, pad excluded
     - at most 350
     - 329.97
     - fF
     - ss
     - met on the schematic
   * - Latest sample over mismatch at the slow corner, 8.192 kb/s
     - at most 0.75
     - 0.6392
     -  
     - ss rate=1 sample 4
     - met on the schematic
   * - Earliest sample over mismatch at the fast corner, 8.192 kb/s
     - at least 0.25
     - 0.428
     -  
     - ff rate=1 sample 4
     - met on the schematic
   * - Idle margin at -40 C with the 27 C trim code held
     - at least 0
     - 6.2957
     - mV
     - tt sample 10
     - met on the schematic
   * - Idle margin at 85 C with the 27 C trim code held
     - at least 0
     - 4.8285
     - mV
     - tt sample 10
     - met on the schematic
   * - Largest error of a trim step against 2 mV, over all codes at 27 C
     - at most 10
     - 20.785
     - %
     - tt sample 21
     - missed on the schematic
   * - Width of the first DIN chip of each packet, in chips
     - no limit
     - 1.128
     -  
     - tt
     - measured on the schematic (stretch)
   * - Ladder output at 500 kHz against 433 MHz for the same pin drive
     - no limit
     - 16.296
     - dB
     - tt
     - measured on the schematic (stretch)
   * - Baseband time constant of the detector ladders
     - no limit
     - 4.0033
     - us
     - tt
     - measured on the schematic (stretch)
   * - Time from a 10 us supply ramp until the weak nodes stay within 1 mV of their operating point and DIN stays low
     - at most 100
     - 36.59
     - ms
     - tt
     - met on the schematic
   * - A -40 dBm packet 20 ms after a 2 us burst of -20 dBm gives DIN its first-chip pulse
     - at least 1
     - 1
     -  
     - tt
     - met on the schematic
   * - Worst offset of a coupled ladder gate from VG just before that packet
     - no limit
     - 4.868e-07
     - mV
     - tt
     - measured on the schematic (stretch)
   * - High-pass corner of the baseband amplifier, set by its input DC paths
     - no limit
     - 36.479
     - Hz
     - tt
     - measured on the schematic (stretch)


The trim step row is missed under mismatch. The trim's unit currents spread
between their copies, and the error collects at the carries into the two
upper bits, while the nominal part is within 2.6 %. The design notes,
section 5.8, give the builds tried.

The first packet of the typical whole-receiver run and the detector's input
resistance against temperature, from the same run with the extracted ladder
core, are shown below.

.. image:: figures/receiver.png

.. image:: figures/rin.png

5. Verification
===============

Each row is judged by the sign-off command at the typical, slow (ss, 1.62 V,
-40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors
and capacitors low) corners. The whole-receiver benches first run a 433 MHz
large-signal transient of the antenna, the L-match (a 285.6 nH inductor with
a Q of 40, no external capacitor because the pin and the 150 fF pad estimate
already resonate it) and the macro. They then drive a 500 kHz carrier with
the amplitude that the 433 MHz run delivers to the pin, through the match's
equivalent source resistance at the pin. At 500 kHz the pump capacitors pass
only part of the carrier to the diodes, so these transients are
conservative by the printed substitution loss. The logic runs in ngspice
through d_cosim with Verilator, and its outputs reach the analog nodes
through sky130_fd_sc_hd buffers from the kit's transistor netlists.

Every run sets gmin to 1e-15, so no node's level rests on the solver. The
ladder core passes drc in KLayout and Magic, lvs with Netgen and parasitic
extraction in its own configuration (signoff/ladder.toml), and a planted
missing via in one ladder stage fails its lvs. A planted trim fault, both
sign switches driven from one phase, fails the trimmed offset row. Each
block's shortest bench was also run once at four corner crossings outside
CI, slow and cold at 1.98 V, fast and hot at 1.62 V, and each process with
the opposite passives. The design notes, section 8, give those figures.

The following parts are not built yet, and each stands in the pending list:
the behavioural model and its sensitivity and agreement rows, the logic
bench, the reset test, the OpenROAD flow and their two planted faults.

5.1 Drawn core
--------------

The ladder core is five rows of W=0.42 L=0.5 units. The P and N ladders sit
mirrored about a middle row of the 36 replica units, so every ladder device
and the replica share one centre, and dummies close the ends of the widest
row. layout/ladder.py draws it with gdstk, and layout/plot.py
renders the picture below from the same GDS.

.. image:: figures/ladder.png

.. ---------------------------------------------------------------------------
.. datasheet.rst  ratwake wake-up receiver macro datasheet
.. ---------------------------------------------------------------------------

==========================================
ratwake 433 MHz OOK wake-up receiver macro
==========================================

1. Description
==============

ratwake is a wake-up receiver macro for the SKY130 process. It listens for a
433 MHz on-off keyed carrier, at under 500 nW at 1 kb/s, and raises a one-bit
wake-up pulse when a Manchester-coded codeword of 256 bits (or 16 bits for
production test) matches its programmed codeword to within a set number of
errors. With RATE high for 8.192 kb/s the threshold boosters are on, and it
listens at about 1.0 uW at tt (section 3.1).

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
estimated wire loads. A real-number model of the whole receiver, with its
parameters from those benches at each corner, gives the sensitivity and the
false-wake figures.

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

With RATE high the threshold's booster pairs are on, so that VTHR leaves its
idle level within the first chips of a strong packet, and the clock
recovery's bias resistor takes 8.192 times its RATE low current. Section 4
gives the listening power with RATE low. The table below gives it with RATE
high, with no signal, EN low and the trim of section 3.4. It comes from
copies of the idle bench with RATE high, on the schematic with the extracted
ladder core, run by hand outside CI at revision 2683db5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - tt, 1.8 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 85 C
   * - Listening power with RATE high, nW
     - 1,011
     - 634.5
     - 1,491

3.2 Packet
----------

A packet is one start bit followed by the codeword of L bits, sent from
CW[L-1] down. A 1 is sent as a high chip then a low chip, and a 0 as the
reverse, so the first rising edge of DIN is a bit boundary. The chip rate is
twice the bit rate, 2 kchip/s or 16.384 kchip/s.

3.3 Decoder and correlator
--------------------------

The clock recovery delays DIN by about 0.05 chip into DDIN, and each DIN
edge restarts the oscillator so that CLK rises near the middle of each DDIN
chip. On CLK the logic pairs chips into bits. A pair of equal chips is a
Manchester violation and counts as a mismatch. The start bit must decode as
a 1, or reception aborts. Matches against CW are counted, and reception
aborts as soon as the mismatches exceed L minus THR. When the L-th bit
leaves the matches at THR or more, WU is raised for one bit.

3.4 Trim procedure
------------------

Both trims are set once for each part at 27 C and 1.8 V, with no carrier at
the RF pin, and then held in the host's registers while supply and
temperature move. The sign-off and model benches apply the same steps at
each corner's process and passives before they measure at the corner.

1. Power the macro and wait for the readiness time (section 4) so that the
   weak nodes and the threshold have settled.
2. With RATE low, step TRIM[5:0] through its codes from the most negative
   to the most positive, holding each code until the threshold has settled
   again, and read DIN at the end of each. The zero code is the first code
   from which DIN stays low. A part whose DIN keeps one state over every
   code is out of the trim range. With RATE high the boosters' imbalance
   moves the threshold. On the nominal part at tt, ss and ff the zero code
   was 0 with RATE high against 2 with RATE low, in the by-hand runs of
   section 3.1 with RATE high in the trim search too, so a part trimmed
   with RATE high keeps only about 2 mV of its 6 mV idle margin at 1 kb/s.
3. Set TRIM 3 codes (6 mV) beyond the zero code toward a quiet DIN, across
   the sign bit where needed. This is the idle code, and its distance from
   the zero code is the idle margin against noise.
4. Set RATE, drive DIN with a pattern of single and double chips, and for
   each CTRIM[3:0] code read the CLK period and the time of the first CLK
   rise after a DIN edge.
5. Take the CTRIM code whose first sample after an edge and whose sample of
   the second of two equal chips lie closest to the middle of their chips.
   One code served both rates at every corner of the sign-off run.
6. Hold TRIM and CTRIM. They are not changed over temperature or supply.

3.5 Packet spacing
------------------

The amplifier's high-pass keeps part of a long packet's mean for a few of its
5 ms time constants, and the threshold trails it, so the receiver needs about
50 ms after a 256-bit packet before the next one is received at full
sensitivity. A strong packet winds the amplifier's input node up and takes
longer (section 6.3). Another packet can follow a wake 2 bits after the last
chip, since EN clears one bit after WU.

4. Characteristics
==================

The table below lists every figure that the sign-off run of ``.ci/run``
measured on a clean clone of revision a8fed70 (signoff run
signoff/ratwake.toml, 56 minutes on 8 cores with the planted faults). The
Status column is the sign-off command's and reads "on the schematic" for
every row, and the Source column says where each figure comes from: the
schematic, the schematic with the ladder core extracted from its drawn
layout, the behavioural model with parameters from those benches, the logic
RTL, or the routed logic of the flow. The model's noise is an estimate from
.noise (section 6.2). Worst is the value nearest its limit over the corners,
parameters and mismatch samples that the row covers, and Where names that
case.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 6 12 13 12

   * - Characteristic
     - Limit
     - Worst
     - Unit
     - Where
     - Status
     - Source
   * - Wakes on a matching 16-bit codeword at 8.192 kb/s and -45 dBm
     - at least 1, at most 1
     - 1
     -  
     - tt
     - met on the schematic
     - schematic with extracted core
   * - Wakes at -40 dBm on a matching 16-bit codeword at 8.192 kb/s
     - at least 1, at most 1
     - 1
     -  
     - tt
     - met on the schematic
     - schematic with extracted core
   * - Stays silent, in the same run, for a codeword one error beyond the threshold
     - at most 0
     - 0
     -  
     - tt
     - met on the schematic
     - schematic with extracted core
   * - Analog listening power at 1 kb/s with no signal
     - at most 500
     - 345.7
     - nW
     - tt
     - met on the schematic
     - schematic with extracted core
   * - Input resistance at 433 MHz, largest change from its 27 C value over -40 to 85 C
     - at most 25
     - 3.0556
     - %
     - ss
     - met on the schematic
     - schematic with extracted core
   * - Earliest sample, as a fraction of the chip after its start
     - at least 0.25
     - 0.4186
     -  
     - ff rate=1
     - met on the schematic
     - schematic
   * - Latest sample, as a fraction of the chip after its start
     - at most 0.75
     - 0.6405
     -  
     - ss rate=1
     - met on the schematic
     - schematic
   * - Chips not sampled exactly once inside their middle half
     - at most 0
     - 0
     -  
     - tt rate=0
     - met on the schematic
     - schematic
   * - Comparator offset after trim
     - at most 2
     - 0.9892
     - mV
     - tt sample 25
     - met on the schematic
     - schematic
   * - Sigma of the comparator offset before trim (reported)
     - no limit
     - 6.4879
     - mV
     - tt, sigma of 30 samples
     - measured on the schematic (stretch)
     - schematic
   * - Phase margin of the baseband amplifier loop
     - at least 60
     - 106.46
     - deg
     - tt
     - met on the schematic
     - schematic
   * - PTAT current within 10% of its final value after the supply reaches 90%
     - at most 1000
     - 16.515
     - us
     - ss tramp=1e-05
     - met on the schematic
     - schematic
   * - PTAT current at the end of the start-up run over its operating-point value
     - at least 0.9, at most 1.1
     - 1
     -  
     - ss tramp=1e-05
     - met on the schematic
     - schematic
   * - Input power for a missed-detection ratio of 1e-3 over 10,000 packets
     - at most -40
     - -51.5
     - dBm
     - ff
     - met on the schematic
     - model
   * - Input power for a missed-detection ratio of 1e-3 at typical and 27 C
     - at most -49.5
     - -55.5
     - dBm
     - tt
     - met on the schematic (stretch)
     - model
   * - Wake-ups in 10,000 non-matching packets at -40 dBm
     - at most 0
     - 0
     -  
     - tt
     - met on the schematic (stretch)
     - model
   * - Wake-ups in 60 s of noise alone
     - at most 0
     - 0
     -  
     - tt
     - met on the schematic (stretch)
     - model
   * - Baseband amplitude of the model against the transistors
     - at most 1.5
     - 0.2199
     - dB
     - ss
     - met on the schematic
     - model and schematic with extracted core
   * - Failed checks of the self-checking logic bench around the model
     - at most 0
     - 0
     -  
     - tt
     - met
     - model with the logic RTL
   * - Unknown outputs after reset in Icarus
     - at most 0
     - 0
     -  
     - tt
     - met
     - logic RTL in Icarus
   * - Routing violations after the stock OpenROAD flow
     - at most 0
     - 0
     -  
     - tt
     - met
     - flow (routed logic)
   * - Worst setup slack at the slow corner with a 5% derate
     - at least 0
     - 9153.9
     - ns
     - tt
     - met
     - flow (routed logic)
   * - Worst hold slack at the slow corner with a 5% derate
     - at least 0
     - 0.97
     - ns
     - tt
     - met
     - flow (routed logic)
   * - Worst setup slack at the fast corner with a 5% derate
     - at least 0
     - 9154.8
     - ns
     - tt
     - met
     - flow (routed logic)
   * - Worst hold slack at the fast corner with a 5% derate
     - at least 0
     - 0.29
     - ns
     - tt
     - met
     - flow (routed logic)
   * - Leakage of the logic at the typical corner, from the flow (reported)
     - no limit
     - 2.0992
     - nW
     - tt
     - measured (stretch)
     - flow (routed logic)
   * - Wakes at the 433 MHz ladder level of -40 dBm on a codeword at the threshold, 8.192 kb/s
     - at least 1, at most 1
     - 1
     -  
     - tt
     - met on the schematic
     - schematic with extracted core
   * - Stays silent for the next packet, 2 bits later, one error beyond
     - at most 0
     - 0
     -  
     - tt
     - met on the schematic
     - schematic with extracted core
   * - Width of the first DIN chip of each packet, in chips
     - no limit
     - 1.1
     -  
     - tt
     - measured on the schematic (stretch)
     - schematic with extracted core
   * - Ladder output at 500 kHz against 433 MHz for the same pin drive
     - no limit
     - 16.296
     - dB
     - tt
     - measured on the schematic (stretch)
     - schematic with extracted core
   * - Baseband time constant of the detector ladders
     - no limit
     - 4.0033
     - us
     - tt
     - measured on the schematic (stretch)
     - schematic with extracted core
   * - Time from a 10 us supply ramp until the weak nodes stay within 1 mV of their operating point and DIN stays low
     - at most 100
     - 45.7
     - ms
     - ss
     - met on the schematic
     - schematic with extracted core
   * - A -40 dBm packet 20 ms after a 2 us burst of -20 dBm gives DIN its first-chip pulse
     - at least 1
     - 1
     -  
     - tt
     - met on the schematic
     - schematic with extracted core
   * - Worst offset of a coupled ladder gate from VG just before that packet
     - no limit
     - 1.511e-08
     - mV
     - tt
     - measured on the schematic (stretch)
     - schematic with extracted core
   * - High-pass corner of the baseband amplifier, set by its input DC paths
     - no limit
     - 31.476
     - Hz
     - tt
     - measured on the schematic (stretch)
     - schematic
   * - Threshold time constant at 1 kb/s, in chips
     - at least 6, at most 16
     - 7.725
     -  
     - ff
     - met on the schematic
     - schematic
   * - Threshold time constant at 8.192 kb/s, in chips
     - at least 6, at most 16
     - 8.1982
     -  
     - ff
     - met on the schematic
     - schematic
   * - Input resistance drift over -40 to 85 C, every mismatch sample
     - at most 25
     - 6.4782
     - %
     - ss sample 12
     - met on the schematic
     - schematic with extracted core
   * - Spread of the input resistance at 27 C over mismatch, sigma over mean
     - no limit
     - 0.08419
     -  
     - tt, sigma/mean of 30 samples
     - measured on the schematic (stretch)
     - schematic with extracted core
   * - Phase margin of the threshold follower into its capacitor
     - at least 60
     - 89.27
     - deg
     - ff rate=1
     - met on the schematic
     - schematic
   * - Macro capacitance at the RF pin, pad excluded
     - at most 350
     - 329.97
     - fF
     - ss
     - met on the schematic
     - schematic with extracted core
   * - Latest sample over mismatch at the slow corner, 8.192 kb/s
     - at most 0.75
     - 0.6567
     -  
     - ss rate=1 sample 3
     - met on the schematic
     - schematic
   * - Earliest sample over mismatch at the fast corner, 8.192 kb/s
     - at least 0.25
     - 0.4307
     -  
     - ff rate=1 sample 4
     - met on the schematic
     - schematic
   * - Idle margin at -40 C with the 27 C trim code held
     - at least 0
     - 6.2375
     - mV
     - tt sample 17
     - met on the schematic
     - schematic
   * - Idle margin at 85 C with the 27 C trim code held
     - at least 0
     - 9.5035
     - mV
     - tt sample 5
     - met on the schematic
     - schematic
   * - Largest error of a trim step against 2 mV, over all codes at 27 C
     - at most 10
     - 22.06
     - %
     - tt sample 23
     - missed on the schematic
     - schematic

The model's sensitivity at 1 kb/s is -55.5, -56.5 and -51.5 dBm at tt, ss
and ff, each confirmed by 10,000 packets with 10, 1 and 1 misses, so tt
meets its 10 misses with no spare. In this run the model's noise started no
reception in 60 s at any corner, against 45 at ff in the run of design
notes section 9.8. The idle margin at 85 C rose from 4.83 to 9.50 mV with
the booster change of design notes section 7.3. The model's
VOAMP step is within 0.22 dB of the transistors at every found power and at
-40 dBm, where the model clips at a floor read at the ladder's level. The logic through the
flow has 455 cells in a core of 11,031 um2, 2.1 nW of leakage at tt, and a
clear pulse 0.49 ns wider than the reset pin's minimum at the fast corner.

The missed-detection ratio against antenna power, from the model at every
corner and both rates (``make sensitivity``, section 6.4), is shown below.
A power at which no packet was missed is drawn as an open marker at the
foot of the plot.

.. image:: figures/sensitivity.png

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
already resonate it) and the macro. They then drive a 500 kHz carrier
through the match's equivalent source resistance at the pin. The rx_typical
and rx_corners benches give it the amplitude that the 433 MHz run delivers
to the pin. At 500 kHz the pump capacitors pass only part of the carrier to
the diodes, so at the same pin amplitude these transients give the ladders
less than 433 MHz does. That is conservative for weak inputs, but at
-40 dBm the 433 MHz level clips the amplifier, which these transients do not
reach. The rx_level bench therefore runs 433 MHz at -40 dBm with the
amplifier as the ladders' load for 16 us, where their difference is still
rising slowly, and sets the 500 kHz amplitude so that the ladder difference
that it settles to over 160 us is the same. It sends a packet with two
codeword errors at THR 14, which must wake, and 2 bits after its last chip
one with three errors, which must not, and loads DIN, CLK and DDIN with the
kit's buffer inputs and 20 fF each. The logic
runs in ngspice through d_cosim with Verilator, and its outputs reach the
analog nodes through sky130_fd_sc_hd buffers from the kit's transistor
netlists.

Every run sets gmin to 1e-15, so no node's level rests on the solver. The
ladder core passes drc in KLayout and Magic, lvs with Netgen and parasitic
extraction in its own configuration (signoff/ladder.toml), and a planted
missing via in one ladder stage fails its lvs. A planted trim fault, both
sign switches driven from one phase, fails the trimmed offset row. Each
block's shortest bench was also run once at four corner crossings outside
CI, slow and cold at 1.98 V, fast and hot at 1.62 V, and each process with
the opposite passives. The design notes, section 8, give those figures.

The threshold compared with > in place of >= is planted in the logic and
fails the logic bench. Cin and Cf exchanged in the amplifier are planted too.
The model bench then finds both band edges of the broken amplifier beyond
its tones, nothing wakes at -35 dBm, the top of its search, at any corner,
and the sensitivity row fails.

5.1 Drawn core
--------------

The ladder core is five rows of W=0.42 L=0.5 units. The P and N ladders sit
mirrored about a middle row of the 36 replica units, so every ladder device
and the replica share one centre, and dummies close the ends of the widest
row. layout/ladder.py draws it with gdstk, and layout/plot.py
renders the picture below from the same GDS.

.. image:: figures/ladder.png

6. Behavioural model
====================

6.1 Structure
-------------

The model is real-number SystemVerilog of the whole receiver around the
unchanged logic RTL, built with Verilator by ``make model``. It has one
module a block under model/ and steps at a fixed number of points a chip,
each pole discretised exactly. The model bench (benches/model.py) first runs
the block benches below at the corner, on the same models and netlists as
the sign-off rows, and writes their figures to the model's parameter file.

The bench then sends 256-bit packets at 1 kb/s with THR 248, 50 ms apart.
A screen of 200 packets passes a power when none is missed, and the search
halves the span between -70 and -35 dBm down to 0.5 dB. 10,000 packets at
the power found must then miss at most 10, or the next 0.5 dB up is tried,
up to three times, and if none holds the bench gives -35 dBm, which fails
the row. Beside that run the bench compares the model's VOAMP step with a
433 MHz transistor transient of the match, detector, amplifier and
comparator at the power found and at -40 dBm, sends 10,000 non-matching
packets at -40 dBm and 8.192 kb/s (half of them one error beyond THR), and
runs 60 s of noise alone. The bench runs on the cores that signoff gives
it, one in a sign-off run. In the sign-off run of revision a8fed70 each
corner's bench took about 1,550 CPU seconds on one core, of which 518 to
570 went to the model at a step of 0.98 us.

The block benches that give the model its parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Block
     - Parameters
     - Bench
   * - front end
     - ladder difference over -70 to -35 dBm at 433 MHz, Rin, ladder time
       constant
     - 433 MHz transients of the antenna, L-match, pad, detector with the
       extracted ladder core and the PTAT, at -70 dBm and each 5 dB from
       -50 dBm, each ladder loaded with the amplifier's input capacitor
   * - amplifier
     - mid-band gain, high-pass and low-pass edges, idle level, output swing
       with its floor against the ladder difference
     - tones of 0.1 mV, 10 a decade from 10 Hz to 1 MHz, with the comparator
       as load, and input steps of 50, 100 and 200 mV each way held for 1 ms
   * - noise
     - density at VOAMP, fitted as an input-referred white part and one
       coloured pole a decade from 1 Hz
     - .noise of the whole front end at idle, sparse solver, 1 Hz to 10 MHz
   * - comparator
     - idle trip after the trim procedure, response time against overdrive
       each way, threshold time constant and slew at both rates
     - trim search at 27 C and 1.8 V through the amplifier at rest, then
       trip ramps and steps of 1 to 300 mV driven at VOAMP at the corner
       with the idle code held
   * - oscillator
     - period, clock high time, delay element, restart after a DIN edge,
       start by EN, stop on a hold, at both rates
     - CTRIM search at 27 C and 1.8 V, then edge runs at the corner with that
       code held

The amplifier's gain and edges come from transient tones and not from .ac.
The input paths' pseudo-resistors sit at a drain-source voltage near zero,
where the kit's charge model has a kink, and .ac linearises on whichever side
the solver lands (gain 16.8 or 19.4 at tt between runs that differ only in an
unrelated load). The tones give 18.2 to 18.4 in every variant.

6.2 Noise
---------

ngspice has no noise in transient and the comparator and oscillator are
clocked by the data, so the model's noise is an estimate from .noise at the
idle operating point. It is synthesised from fixed seeds with xorshift64*
and the polar method, and passes through the model's amplifier poles, so its
spectrum at VOAMP follows the .noise density within the fit. Each pole is
discretised exactly and the white part's variance is set for the output pole
at the step, so the noise's variance at the comparator is the continuous
one. The time step is the largest power-of-two fraction of a chip within
half the fastest time constant that shapes that noise, so that a noise
excursion is held against the comparator's response time about as briefly
as it lasts. The amplifier's input
pair dominates the noise in the band, then its mirror load, the input paths
and the ladders.

6.3 Limits of the model
-----------------------

The model's amplifier clips its output at a floor read from the held steps
at the present ladder difference, since the input pair's tail follows the
input common mode, and its output pole stops at the swing. Its input node
does not wind up. In the sign-off run of revision bb85768, whose amplifier
bench watched 20 ms after each release, a 200 mV input step held for 1 ms
left VOAMP 0.33 to 0.46 V below idle 20 ms after its release, and the bench
now watches 4 ms. Packets near the sensitivity do not clip, but the
false-wake figures at -40 dBm are taken without this recovery.

6.4 Records
-----------

``make sensitivity`` and ``make false_wakes`` run the model bench's block
benches and then long records at tt, ss and ff, outside CI. Both were run at
revision a9366ad, with the documents and the logic bench's parameter file
changed in the working tree, and their tables are kept in
doc/records/sensitivity.csv and doc/records/false_wakes.csv. The curve steps
down from -44 dBm in 1 dB steps with up to 1000 packets a point, each of the
four parts of a point stopping after 25 misses, until every packet is missed.

At 1 kb/s the curve crosses 1e-3 between -55 and -56 dBm at tt, -56 and
-57 dBm at ss and -53 and -54 dBm at ff, which agrees with the sign-off
figures. At 8.192 kb/s tt and ff lose their packets within 1 dB of where
they do at 1 kb/s, but at ss the model missed every packet at -44 dBm.
In the first chips of a packet the threshold has not yet left idle, DIN
falls 0.2 to 0.33 chip after the carrier stops, and CLK, which rises 0.78
chip after each DIN edge at that corner and rate, then samples the wrong
chip. These records were made before the threshold boosters and the
clock-recovery delay were changed (design notes, section 7.3), and were not
run again. The whole-receiver transient at ss and 8.192 kb/s woke on both of
its 16-bit packets at -40 dBm with the carrier at the 433 MHz pin amplitude.
With the ladder level that 433 MHz gives at -40 dBm it failed to wake at ss
before that change, and the rx_level bench now wakes there. Whether 256-bit
packets at that corner and rate are lost on the transistors is open. The
specification sets its sensitivity at 1 kb/s only.

At ss and 8.192 kb/s a packet a little stronger than -40 dBm fails to wake.
Stronger packets are not yet handled. The table below gives copies of the
rx_level bench at ss, run by hand outside CI at revision 2683db5, on the
schematic with the extracted ladder core. Each sets the 500 kHz source for
the 433 MHz ladder level of its power after 16 us, as in section 5, so the
margin at ss is a little under the 1 to 1.5 dB between the last wake and the
first miss. The last row drives a fixed source with either trim.
The DIN fall is the latest over the first eight carrier chips of the packet
that must wake, counted from the carrier's stop.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 16 16 16

   * - Power, dBm
     - Source, mV
     - Ladders at 433 MHz, mV
     - TRIM
     - Wakes of 1
     - DIN fall, chips
   * - -40
     - 70.01
     - 80.76
     - 5
     - 1
     - 0.35
   * - -39.5
     - 71.98
     - 87.39
     - 5
     - 1
     - 0.37
   * - -39
     - 74.2
     - 94.13
     - 5
     - 1
     - 0.39
   * - -38.5
     - 76.51
     - 100.9
     - 5
     - 0
     - 0.42
   * - -38
     - 78.87
     - 107.8
     - 5
     - 0
     - 0.44
   * - not set
     - 76.3
     - not run
     - 5 or 3
     - 0
     - 0.42

Where it fails, the reception ends 11 to 12 chips into the packet. TRIM 3 is
the idle code that the trim procedure gives with RATE high (section 3.4).
Copies at tt and ff at -35 dBm woke once and stayed silent on the second
packet.

The false-wake record is listed below. No corner woke on any of the 10,000
non-matching packets at -40 dBm or in 60 s of noise, at either rate.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 18 18 16

   * - Corner
     - Rate
     - Packets
     - Wakes on packets
     - Noise starts in 60 s
     - Wakes on noise
   * - tt
     - 1 kb/s
     - 10,000
     - 0
     - 0
     - 0
   * - tt
     - 8.192 kb/s
     - 10,000
     - 0
     - 0
     - 0
   * - ss
     - 1 kb/s
     - 10,000
     - 0
     - 0
     - 0
   * - ss
     - 8.192 kb/s
     - 10,000
     - 0
     - 0
     - 0
   * - ff
     - 1 kb/s
     - 10,000
     - 0
     - 48
     - 0
   * - ff
     - 8.192 kb/s
     - 10,000
     - 0
     - 29
     - 0

7. Logic
========

7.1 Logic bench
---------------

The logic bench (verif/logic_bench.sv, run by benches/logic.py) drives the
model with packets at -45 dBm without noise, with the typical parameters in
model/typical_parameters.txt, at both rates. A reference decoder written
apart from the RTL gives each case's outcome and the chip at which the first
reception ends, and the bench checks the case list against it, the number of
WU pulses, the time at which EN falls on an abort, and EN and WU under
reset. Both LEN modes run the cases below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Case
     - Expected
   * - match at THR = L, L-1 with one error, L+1 with a match, 0 with every bit wrong
     - wake, wake, abort at the first bit, wake
   * - one error at THR = L, two errors at THR = L-1
     - abort at the error that exceeds L - THR
   * - exactly THR matches (THR = L-3, three errors), one match short
     - wake, abort
   * - start bit 0, violation in the start bit
     - no wake
   * - violation in the codeword at THR = L-1 and at THR = L
     - wake, abort
   * - a match 2 bits after the last chip of a wake
     - wake
   * - RST_N low for 4 chips in mid-packet, then a match
     - no wake, then wake

7.2 Reset test
--------------

Icarus runs the RTL from unknown state and unknown inputs
(verif/ratwake_reset_tb.sv, run by benches/logic_reset.py). RST_N falls while
the other inputs are still unknown, the inputs are then driven, RST_N is
released and 40 CLK cycles run with DIN low. EN and WU are read 1 ns after
RST_N falls and at the end, and any unknown or floating value is counted.

7.3 Flow
--------

flow/run.py takes the RTL through the stock ORFS flow for sky130hd with every
pin, and times the routed database with the slow (ss_n40C_1v60) and fast
Liberty of the kit. The kit's fastest Liberty is ff_n40C_1v95, which is
faster than its 100 C one and stands in for 1.98 V. Both clocks are
constrained at the 8.192 kb/s chip period: DIN clocks EN's flop and CLK
rises 0.6 chip after DIN with a quarter chip of uncertainty each way. DDIN
arrives 0.1 chip after DIN. CW, THR, LEN and RST_N are set while the
receiver is idle and are false paths. Every check has a 5 % derate.

EN's clear is self-timed: finish sets it, EN falls, EN's low level resets
the CLK domain and finish falls. OpenSTA times the release of the clear
(recovery) and EN's rise into the CLK domain's resets (removal), and these
checks are folded into the setup and hold slacks. It does not check the
width of a pulse on a reset pin, so the script sums the loop's arcs at the
fast corner and prints the sum's margin over the Liberty's minimum width of
EN's reset pin (clear_pulse_margin_ns). No row of the specification holds
this margin, so it gates nothing, and section 7.4 gives it.

7.4 Area
--------

The routed logic's core is 106.7 um by 103.4 um (11,031 um2) with 455 cells
(4,757 um2 of cells). sizing/area.py estimates the macro from the netlists,
with each device's footprint grown for its enclosure and spacing and 1.5
times that for wiring. It gives about 0.35 mm2, of which 0.24 mm2 is the
clock recovery's bias resistors (over 100 mm of res_high_po) and 0.05 mm2
the comparator's. No layout of those blocks exists yet.

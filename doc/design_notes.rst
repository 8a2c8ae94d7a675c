.. ---------------------------------------------------------------------------
.. design_notes.rst  Design failures met and their fixes
.. ---------------------------------------------------------------------------

=====================
ratwake design notes
=====================

Each note gives a failure met while building the transistor cut and the
drawn core, its cause and its fix. Figures are from schematic simulations at
the typical corner unless a corner or the extracted core is named.

1. PTAT reference
=================

1.1 Mirror ratios off by the width bins
---------------------------------------

A pfet of W=1 mirrored into W=1.5 gave 20.7 nA where 13.1 nA was planned.
The kit's models change parameters across width bins, so currents do not
scale with W. Every mirror and core device is now a W=1 L=4 unit, repeated
as separate instances, and the core runs 10 nA a branch.

1.2 Degeneration resistor sized from n Vt ln K
----------------------------------------------

The current came out low because the K device's source rises by I R and its
threshold rises with it. The gate-voltage difference from the gm/ID tables
is divided by one plus the body-effect slope (0.225, taken from the kit at
the core's operating point) to size the 7.06 MOhm res_high_po string.

1.3 Start-up at slow ramps
--------------------------

With the kick device removed, the 10 us ramp never starts the core, and the
start-up bench's final-current ratio reads 0.0002. The 10 ms ramp starts on
leakage alone, so that ramp does not show a missing start-up. A dead core
also reads as settled to its dead value, so the final-current ratio is the
figure that catches it.

1.4 Mirror built from unit strings too slow
-------------------------------------------

Each pfet mirror side and its copies were first built from sixteen W=1 L=4
units, four strings of four, which brought Rin's spread at 27 C over 30
samples from 14 % to 7 % of its mean. The 160 devices of the bias and the
replica then made the 433 MHz front-end bench take 12 min 50 s at tt
instead of about 5 min. The mirror and its copies are now single W=4 L=16
devices, the same sixteen units' area, which give the same spread (6.4 %).

1.5 Narrow pfet for a fraction of the mirror current
----------------------------------------------------

A W=0.5 L=16 pfet meant to carry 1/8 of the mirror current for the
detector's gate-bias branch carried 7.8 nA instead of 1.25 nA at tt, and
more at -40 C, so the replica current moved with temperature and the Rin
drift at ss rose to 33 %. A narrow pfet's current does not scale with W in
the kit. The IREP copy is now widened to W=5.1 and supplies that branch,
whose sink is two W=1 L=16 nfets in series from VBN.

2. Detector
===========

2.1 Ladder ratio off by the width bins
--------------------------------------

An nfet of W=32 against one of W=1 gave a conductance ratio of 46 instead of
32. Each ladder device is now 32 fingers of the W=0.42 replica unit, which
gives 32.0.

2.2 No rectification with both gates held
-----------------------------------------

With both devices of a stage gated from VG, the kit's symmetric model gives
equal and opposite shifts on the two sides of the RF node, so the ladder
output does not move. One device of each stage now has its gate coupled to
the RF node and biased to VG through an off pfet, which rectifies about
v^2/(2 n Vt) a stage.

2.3 Coupled gates pulled down by gmin
-------------------------------------

An nfet pseudo-resistor on the coupled gates let the simulator's gmin pull
them toward VSS. Off pfets with gate, source and body at VG keep the gmin
path at VG.

2.4 Gate drift under a carrier
------------------------------

The coupled gates and VG drifted 4 to 40 mV/us under a 433 MHz carrier at
the default reltol of 1e-3. This is a Newton tolerance effect, not the
circuit. Every deck with a carrier sets reltol to 1e-4, and 1e-5 and 1e-6
agree with it within 0.1 %.

2.5 Rin above its budget
------------------------

Rin is 13.8 kOhm against the 10 kOhm budget. In the kit a device at zero
drain-source voltage conducts 0.76 I/Vt at tt, not I/Vt, where I is its
saturated twin's current. The ratio falls to 0.52 at ff and moves with
temperature, which is the main term of the 17 % Rin drift at ff. It follows
the replica's drain-induced barrier lowering at its 0.56 V drain. Holding
the replica's drain near the ladder potential would remove it and is left
for the next revision.

2.6 One replica unit under mismatch
-----------------------------------

With one W=0.42 L=0.5 replica unit, 30 fixed-seed samples gave Rin drifts
up to 37.5 % at ff and Rin at 27 C from 6.5 to 31 kOhm. The replica's
threshold error sits on VG, and each ladder device's conductance moves by
exp(dVth / n Vt), a factor that changes with temperature. The replica is now
six strings of six units in series, the W/L of one unit with the area of
36, and the mirrors that feed it have sixteen units' area (note 1.4).

2.7 Replica strings and their drain voltage
-------------------------------------------

A string of units in series does not act exactly as one unit, because only
its top unit sees the whole drain voltage and its barrier lowering. On the
schematic the nominal drift at ss rose from 1.7 % with one unit to 9.5 %
with six strings of six. It stays well inside the 25 % limit, and the
extracted core, whose ladder fingers match the replica units (note 2.9),
drifts about 3 % at every corner.

2.8 Coupled gates floating with gmin at 1e-15
---------------------------------------------

With gmin lowered to 1e-15, the off pfets that biased the coupled gates
(about 6e-16 A at tt and 4e-19 A at ss) no longer held them, and one tt
mismatch sample's Rin changed 127-fold over temperature. Each coupled gate
now returns to VG through two subthreshold pfets that are twins of a
reference diode carrying 1.8 nA, about 40 MOhm at every corner. A first
version of 1 GOhm worked as well, but its 150 us time constant was slower
than needed for the power-up and burst cases.

2.9 Ladder devices as single wide instances
-------------------------------------------

Each ladder device was one W=13.44 nf=32 instance. The kit scales its ss and
ff threshold shifts with the instance's whole W, while the replica units and
the drawn fingers are W=0.42, so at ss a single wide instance carried 1.64
times the current of 32 separate fingers at the same bias. This gave the
schematic 13.9 % of Rin drift at ff, against about 3 % for the drawn core,
whose ladder and replica are built from the same fingers.

2.10 Front-end settling refused
-------------------------------

The front-end bench refused its 500 kHz run as still moving (2.92 then 3.11
mV) after 40 us. Runs with the gate path at 40 MOhm and at 1 GOhm settled
alike, so the tail belongs to the ladders' RC line with the now larger Rin,
not to the gate bias. The 500 kHz run now lasts 80 us.

2.11 Extracted fingers slow every transient
-------------------------------------------

Magic's netlist of the drawn core lists every finger, 340 devices, and a
500 kHz run of the front end took 28.7 s against 3.4 s on the schematic.
layout/fingers.py merges each device's parallel fingers into one line with
m and mult set to the finger count and drops the shorted dummies. mult
scales the kit's mismatch draw to the group's whole area, so a merged
device keeps the spread of its fingers' mean. Every capacitor of the
extraction is kept.

2.12 Pin capacitance of the first drawn core
--------------------------------------------

The first drawn array put 354.5 fF on the RF pin at ss, over the 350 fF
limit, most of it the pump capacitors' bottom plates and the RF trunks run
beside every row. The pumps moved to the second MIM layer (cap_mim_m3_2),
whose bottom plate sits higher over the substrate, and the second and fifth
rows of the array were mirrored, so that each P row's RF tracks face an N
row's with no tap between. The extracted
core now gives 320, 330 and 308 fF at tt, ss and ff.

3. Clock recovery
=================

3.1 Period over supply
----------------------

A resistor from VDD to an nfet diode left the period at -5 % and +4 % over
supply, and a pfet diode, resistor and nfet diode in series over-compensated
it (+17 % at 1.62 V). The ring takes about one pfet VSG from its swing, so
the bias is now a pfet diode with the resistor to VSS, about 1 % over supply.

3.2 Period trim not monotonic
-----------------------------

Code 8 gave about the period of code 1. The trim units were pfet diodes of
binary widths, and in weak inversion a W=0.42 pfet carries 16 times the
current per um of a W=10.85 one. The trim is now binary res_high_po segments
at the grounded end of the bias string, shorted by nfet switches, and every
pfet mirror device is one identical unit.

3.3 Leakage at 85 C
-------------------

At 1 kb/s and 85 C the period fell 21 % and the idle current rose to 29 nA.
L=0.15 reset devices leaked into ring nodes that carry about 1 nA. Reset
devices are now L=2 and the logic L=0.5.

3.4 Glitches at ff, 85 C, 1 kb/s
--------------------------------

DDIN and then CLK glitched, giving four missed chips. The Miller kick from a
second stage onto its nA-driven input pushed it back across the threshold.
The output stages are Schmitt triggers with W=1 feedback devices and a gate
load on the slow nodes.

3.5 First clock edge late
-------------------------

After the Schmitt fix, the first rising clock edge comes 0.59 of a period
after the gate pulse, not 0.5. The period trim search therefore picks the
code that centres both the first sample and the sample of the second of two
equal chips, which leaves the trimmed period about 8 % short of the chip at
27 C.

3.6 Delay element too long
--------------------------

Two current units gave 0.16 chip of delay and three gave 0.11 chip. Note 7.3
moves it to six units.

4. Baseband amplifier
=====================

4.1 Operating point lost at a tight reltol
------------------------------------------

With reltol at 1e-4 every convergence aid failed on the bba bench and the
run fell back to a transient operating point, with VBN at 0.33 V. The bba
benches keep the default reltol and set gmin to 1e-15. The log reader now
voids any run that falls back to a transient operating point.

4.2 Tail current and gain
-------------------------

A W=6 tail gave 80 nA instead of 60 nA from the narrow-width effect against
the W=1 reference, so the tail is six W=1 L=4 units. The loop gain is only
about 6.5, which left the closed-loop gain at 24.1 dB with Cin/Cf of 20.
Cin/Cf is now 25 for 25.7 dB.

4.3 Bandwidth
-------------

The first cut reached only 18 to 28 kHz, because the trim resistors' and the
threshold pair's capacitance sat on VOAMP. The trim resistors moved into the
comparator pair's sources and Cin and Cf were made smaller, which gives
43.5 kHz at tt. At ss the bba alone reaches 37.9 kHz, about 4.2 us, which
uses the whole of the 4 us baseband budget. The rx benches still wake at ss.

4.4 Input paths held by gmin
----------------------------

The first cut returned XP and XN to their DC levels through off pfet
pseudo-resistors near 8 fS at tt, so the high-pass corner was the solver's
gmin (0.054 Hz at tt, 0.003 Hz at ss). Each input now returns through
subthreshold nfets in their own p-wells whose gate sits one reference Vgs
above the node's DC level. The reference is eight short units at 1/24 of a
0.54 nA sink, held in saturation by a follower that drives their gate. The
XP path is two reference units in series, and the XN path is 1/26 of its
conductance so that R Cf on XN matches R (Cin + Cf) on XP. The corner is
now 34, 37 and 94 Hz at tt, ss and ff (bba_loop), well below the 1 kb/s
Manchester band.

4.5 Input paths after the supply ramp
-------------------------------------

The supply ramp couples XP up to 0.3 V above VCM, the direction in which an
nfet path carries only its saturated twin current, and the bba took about
100 ms to return. Two pfet pull-ups hold both path gates at VDD for the first
3 ms after power-up, set by a mirror unit charging a MIM capacitor, so both
paths conduct in either direction while the bias settles. The bba inputs
settle in 9.4, 8.9 and 6.4 ms at tt, ss and ff (powerup bench).

4.6 Packet rectified by the XN path
-----------------------------------

With the XN path's gate one reference Vgs above VCM, the path conducted
exponentially whenever VOAMP fell below XN, as every carrier chip makes it
do, and only its twin current the other way. At ss and -40 dBm it rectified
each chip and walked VOAMP's idle level into the top rail within one packet,
so VTHR followed a clipped signal. The same asymmetry left VOAMP 70 mV high
20 ms after a -20 dBm burst, so DIN was already high when the next packet
came and the burst case failed at tt. A diode clamp from VOAMP to XN did not
help, since it conducts only a threshold above XN. The XN path's gate now
comes from a copy of the reference loop whose units sit on VOAMP, and its
two capacitors return to VOAMP so that the gate follows VOAMP's chip edges.
The path then carries at most its twin current while VOAMP is below XN and
returns any excursion above idle exponentially. The path's p-well sits at
VOAMP, since a well at XN put the bootstrapped gate's capacitance across Cf
and cut the gain from 25.6 to 22.1 dB. After the burst, VOAMP is now within
5 mV of idle at the packet, and the packet is detected at tt and ss.

4.7 Bandwidth lost to the comparator's gates
--------------------------------------------

The closed-loop bandwidth fell from 43.5 kHz (note 4.3) to 17 kHz at tt as
the comparator's input pair grew to W=3.335 L=4 and the threshold pair kept
W=2.816 L=8, both gates on VOAMP. The comparator pair is now L=2 at the
same gm/ID, and the threshold pair is sized for a 2 mV sigma, which the
trim takes out with the rest of the offset. The bandwidth is 58 and 65 kHz
at tt and ff. At ss the response dips to 21.8 dB near 16 kHz before its
roll-off near 60 kHz, so the bench's -3 dB point reads 7.7 kHz there, while
a 1 mV step settles to 97 % in 10 us.

5. Comparator
=============

5.1 DIN rise delayed by the second stage's gate
-----------------------------------------------

In the first whole-receiver run at -45 dBm, DIN rose 20 to 30 us after VOAMP
crossed the threshold but fell within a few us, so high chips were cut to
0.67 chip and the clock recovery missed them. The first stage drives the
second-stage pfet's gate (W=5.9 L=4, about 190 fF) with a few nA at 20 mV
overdrive. That pfet is now L=1 with the same W/L, which brings both delays
to 1 to 3.5 us.

5.2 Trim correction moves with temperature
------------------------------------------

The trim units are VBN mirrors, so each carries a PTAT current, and the
correction across the res_high_po source resistors is PTAT too. To show it,
30 mV of offset was added at one comparator input of the nominal part in a
scratch copy. The part trimmed at 27 C to code 20 kept 7.9 mV of idle margin
at 27 C, 3.6 mV at -40 C and 11.5 mV at 85 C. With the offset of the other
sign (code -9) the hot margin fell to 3.0 mV. The 30 mismatch samples, whose
offsets are small, keep at least 5.3 mV at both ends. Note 5.6 gives the
fix.

5.3 Threshold time constant short
---------------------------------

The first threshold transconductor gave 4.1 and 5.9 chips. Stacks of W=0.42
devices carried 2.3 times the predicted current. The tails are now stacks of
W=1 devices sized from the L=8 table with stacking factors taken from
simulated operating points, into 20 pF.

5.4 Trim step and range
-----------------------

The step first came out at 2.5 to 3.1 mV, because body effect multiplied the
I R shift by n. Each pair device now sits in its own p-well over deep n-well
with its body tied to its source. At code 31 the source nodes fell to 48 mV
and the trim units went into triode, so the pair is low-Vt.

5.5 Trim measurement
--------------------

Several faults of the measurement itself were met. alterparam with several
names on one line sets only the first, so each name has its own line. A DIN
edge at the jump into a sweep window was taken for a trip, so each window
starts after a dwell. The threshold slews toward VOAMP during a sweep, so
windows widen with distance from idle. Ramp lag biased trips by about -1 mV
at 50 V/s, so absolute trips are extrapolated to zero rate from two rates.
In the first 30-sample run, 14 samples failed, because the operating point
did not converge at the zero code and because fixed windows missed parts
whose step was 1.6 or 2.5 mV. The operating point is now solved at code -31
with the code applied in the transient, and the sweep is centred on each
part's measured step.

5.6 Trim current from a temperature-independent voltage
-------------------------------------------------------

The trim current is now the gate-voltage difference of a regular and a
low-Vt nfet, at about 1.7:1 in current density, across 11.4 MOhm of
res_high_po. The threshold difference falls with temperature about as fast
as the density term rises, and the low-Vt width was set by a temperature
sweep where the step moves under 1 % from -40 to 85 C. Each step is then
that voltage times the ratio of two res_high_po. Over 30 samples at tt the
held idle code keeps 7.5 mV or more at -40 C and 4.4 mV or more at 85 C,
against 5.3 and 5.7 mV with the PTAT units.

5.7 VTHR slow after power-up
----------------------------

VTHR starts at 0 V and its tail slews the 20 pF at about 15 V/s, which took
57 ms at ss. For about 7 ms after the supply ramp, a MIM capacitor from VDD
holds the gate of a switch high, which adds one VBN unit to the tail, and
eight long VBN devices in series then drain that gate. A ramp slower than a
few ms gives no boost. VTHR settles in 44, 46 and 24 ms at tt, ss and ff.

5.8 Trim step over mismatch
---------------------------

Each code's step is a sum of binary-weighted unit currents times the source
resistor, so the unit currents' mismatch shows at the major carries. Three
builds were measured on 30 fixed-seed samples at tt, 27 C.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Build
     - Worst step error
     - Samples outside 10 %
   * - Units of two W=1 L=20 devices in series from VBN, first cut
     - 38.5 % (sample 26)
     - not recorded
   * - The same units, with the PTAT mirrors built from units (note 1.4)
     - 34.0 % (sample 15)
     - 23 of 30
   * - Units from the temperature-independent trim current (note 5.6),
       steps from one DC sweep a code
     - 17.9 % (sample 28)
     - 21 of 30

The final sign-off run of this revision gave 20.8 % (sample 21), 21 of 30
outside, with the same units. Its samples are drawn anew, since the
comparator gained the booster pairs of note 5.9. The nominal part is within
2.6 %. The worst steps sit at the carries into
the two upper bits, where 8 or 16 unit copies at about 1.4 nA switch
against the lower ones. Larger units match better, but their gates load the
unit gate node VBT, which recovers from a code change in about 60 us as
drawn and in about 300 us at four times the area. The row stays open.

5.9 Threshold too slow for a clipped packet
-------------------------------------------

The threshold transconductor was one pair whose tail grew from 0.31 to 3 nA
at 8.192 kb/s. Its slew rate and its time constant are tied by the pair's
linear range, I/C = 2 n Vt / tau, so with tau near 9 chips it moved VTHR by
about 60 mV over a whole packet whose swing was 0.45 V (note 7.1). The
8.192 kb/s tail is now two booster pairs, each a W/L of 57 against 1 in
low-Vt devices with 20 nA from two VBN units. Near balance only their narrow
devices conduct, about 0.3 nA each, and with the slow tail they give tau of
10.6, 11.3 and 9.0 chips at tt, ss and ff. Once VOAMP is more than about 140
mV from VTHR, one pair turns its whole 20 nA into VTHR. In a bba and
comparator run at ss with a clipped packet, VTHR settles 120 to 160 mV below
the idle level within about ten chips, where the carrier-off edges cross it
early in their recovery. A first version
with a W/L of 10 against 0.105 in regular devices starved its tails at ss,
where 10 nA through the narrow device needed more gate voltage than the 0.5
V inputs leave. The boosters are off at 1 kb/s, so the listening power is
unchanged, and the wide device on VOAMP leaves the bba at 47 and 50 kHz at
tt and ff. The boosters' residual imbalance is not in the 1 kb/s trim and
moves VTHR by 0.8 mV at tt and 1.4 mV at ff against the idle margin.
Note 7.3 replaces these pairs with pfet pairs that work down to VSS.

5.10 Planted trim fault voided a sample
--------------------------------------

In the sign-off run of revision a8fed70 the planted trim fault (both sign
switches from one phase) was not caught. With the pfet boosters of note 7.3,
DIN at tt sample 4 of the faulted part fell, rose and fell again over the
codes, the search refused it as not monotonic, and the run gave no figure,
which is no catch. The trim procedure defines the zero code as the first
code from which DIN stays low, which holds for such a part too. The trim
bench now measures it there by DC sweeps, as it does a part out of the
trim range. With the fault applied by hand, every one of the 30 samples at
tt gave a figure and 22 missed the 2 mV row, up to 11.76 mV.

6. Logic and simulation
=======================

6.1 Bridge bit order
--------------------

The first d_cosim run never raised EN. The ngspice bridge built by vlnggen
takes the top bit of each vector first, for inputs and outputs alike. The
deck builder now lists the vector nodes from the top bit down.

6.2 Bridge port width
---------------------

A 270-bit input vector failed to compile, because the bridge's shim builds
each bit mask from a plain int and takes no wide port. The wrapper passes 30
bits, with CW[15:0] only, which serves the 16-bit packets of the
whole-receiver benches.

6.3 Convergence aids reported as failures
-----------------------------------------

ngspice prints "Dynamic gmin stepping failed" before trying true gmin
stepping, which then completes. The log reader accepts a failed aid only
where a later aid completes, and voids any run that falls back to a
transient operating point.

7. Whole receiver
=================

7.1 No wake at ss and -40 dBm
-----------------------------

With every node biased by the circuit and gmin at 1e-15, rx_corners at ss
(1.62 V, -40 dBm, 8.192 kb/s) stopped waking on its matching packets. At
this level the bba clips between about 0.18 V and its idle level, a swing
of 0.45 V, and the threshold transconductor, a plain pair whose linear range
is 2 n Vt, slewed its 20 pF at a few tenths of a volt a millisecond, so VTHR
stayed within about 30 mV of idle for the whole packet. Each carrier-off
edge then crossed the threshold only when VOAMP had returned to within about
15 mV of idle, 20 to 23 us after the carrier stopped with the ladders' 4.9
us pole and the bba in series. DIN's high chips grew to 1.15 to 1.45 chips,
and the clock recovery, whose sample falls 0.75 to 0.8 chip after a rising
edge at ss, sampled the second of two equal low chips after its end. The
builds below were run at ss, each on the same two matching packets and the
two-error packet.

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - Build
     - Wakes of 2
     - DIN chip widths
   * - bba inputs on nfet paths gated one reference Vgs above VCM
       (note 4.4)
     - 1
     - 0.95 to 1.14, with VOAMP's idle level walked into the top rail
   * - XN path gated from VOAMP (note 4.6)
     - 0
     - first chip 1.35 to 1.45, later high chips 1.14 to 1.24
   * - comparator and threshold pairs smaller, bba at 58 kHz (note 4.7)
     - 0
     - first chip 1.30 to 1.37, later high chips 1.14 to 1.24
   * - booster pairs as the 8.192 kb/s transconductor (note 5.9)
     - 2
     - first chip 1.23 to 1.27

With the booster pairs the receiver wakes once on each matching packet at
tt, ss and ff and stays silent on the two-error packet at every corner.

7.2 No wake at ss at the 433 MHz ladder level
---------------------------------------------

The other whole-receiver benches drive the 500 kHz carrier at the 433 MHz
pin amplitude, which gives the ladders 11.3 dB (ss) to 19.3 dB (ff) less
than 433 MHz does at -40 dBm with the amplifier as their load. The rx_level
bench instead sets the source amplitude so that the settled 500 kHz ladder
difference matches the 433 MHz one, and sends a packet with two codeword
errors at THR 14, which must wake, then one with three errors 2 bits after
its last chip. The table below gives its runs on the schematic with the
extracted ladder core.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss
     - tt
     - ff
   * - Ladder difference at 433 MHz after 16 us, mV
     - 80.8
     - 65.4
     - 49.8
   * - 500 kHz source amplitude, mV
     - 70.0
     - 81.2
     - 93.5
   * - Wakes on the two-error packet
     - 0
     - 1
     - 1
   * - DIN fall after the carrier stops, chips
     - 0.32 to 0.51
     - 0.20 to 0.34
     - 0.13 to 0.22

At ss DIN rises 0.04 to 0.10 chip after the carrier starts but falls late.
The clock recovery samples 0.73 chip after each DIN edge and 0.99 chip
after that, so a low chip after a high one is sampled 0.04 to 0.24 chip into
the next chip. Where two low chips follow a high one, DIN rises again before
the second sample, and that chip is lost. The chips after it pair across bit
boundaries and the correlator ends the reception on too many errors. Driven
at the 433 MHz pin amplitude of 44.6 mV instead, the same deck at ss woke
once, with DIN falling 0.14 to 0.30 chip after the carrier stopped.

Note 7.3 gives the cause and the fix.

7.3 Late DIN falls on a clipped packet at ss
--------------------------------------------

With the 500 kHz carrier raised until the ladders reach the level that
433 MHz gives at -40 dBm (72.1 mV through the match's 8.76 kOhm at ss, a
settled ladder difference of 80.9 mV), the whole receiver at ss and
8.192 kb/s did not wake on either matching 16-bit packet. The runs were a
scratch copy of the rx_corners bench with that source amplitude. The
ladders stood at 82 to 91 mV at each carrier stop. VOAMP sat at its 0.07 V
floor and then lagged the falling ladder, taken through the bba's 25.7 dB,
by only 0.01 to 0.05 chip, so the amplifier's recovery was a small part of
the delay. The threshold set the rest. The booster pairs were nfets gated
from VTHR, and their sink fell from 13.6 nA at 0.63 V to 6 nA at 0.45 V and 0.3 nA at
0.35 V at ss, so VTHR stayed between 0.44 and 0.61 V against an idle level
of 0.63 V. The ladders then had to discharge to 2.5 to 11.6 mV before VOAMP
met VTHR, 0.29 to 0.47 chip after the carrier stopped. DIN fell 0.35 to
0.53 chip late and rose within 0.10 chip. The ring restarts when DDIN
follows a DIN edge, and CLK came 0.73 chip after that edge, so a low chip
shortened by more than 0.27 chip ended before its sample.

Two changes were made together. The booster pairs are now pfets with tails
of fourteen units (95, 142 and 194 nA at ss, tt and ff) and a W/L of 57
against 0.5, so they work down to VSS while the small-signal tau stays near
10 chips. A first trial without a floor ran only on the comparator and the
clock recovery, driven by the recorded VOAMP. VTHR fell to 0.21 V, where the
comparator's low-Vt input pair had no headroom left, and DIN missed whole
carrier chips. A low-Vt diode in the down pair's sink now stops the sink
near the level where the comparator pair runs out, about 0.4 V at ss, and
tracks it over the corners. The clock recovery's delay element runs at six
units in place of three (note 3.6), which brings CLK to 0.69 chip after a
DIN edge at ss, while the latest sample in DDIN's chip (cdr bench, ss,
8.192 kb/s) moves only from 0.63 to 0.64.

The table below gives the builds run through the whole receiver at ss with
the same two matching packets and the two-error packet.

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - Build
     - Wakes of 2
     - Worst DIN fall, chips
   * - as built at revision 1d2b131
     - 0
     - 0.53
   * - pfet booster pairs with the low-Vt floor, delay element of six units
     - 2
     - 0.37

In the second build VTHR stays between 0.35 and 0.42 V through the packet,
VOAMP meets it 0.28 to 0.33 chip after each carrier stop, and the
comparator, slower at that input level, adds 0.03 to 0.05 chip. The
shortest low chip still ends only 0.04 chip after its sample at ss. With
the ladder levels of -40 dBm at tt (81.8 mV, 65.4 mV settled) and ff
(93.0 mV, 49.6 mV) the worst falls are 0.22 and 0.15 chip, and at a pin
amplitude of 46.3 mV at ss 0.16 chip. Each of these runs, and rx_corners
itself at tt, ss and ff, woke once on each matching packet and stayed
silent on the two-error packet. The boosters draw about 300 nA at tt at
8.192 kb/s, against 40 nA before. They are off at 1 kb/s, where the
listening power stays 345.7 nW.

8. Corner crossings
===================

The sign-off command ran each block's shortest bench once, as ``make
crossings`` does, outside CI, on the nominal part at four corners beyond the
locked ones. The table below gives
what the runs printed. The ptat, rin and cdr runs used this revision's
blocks. The bba, threshold and threshold loop runs were repeated after the
booster pairs of note 5.9, and those are the figures shown. The trim runs
came from the build before the booster pairs, which are off at 1 kb/s
where the trim bench runs. The Rin figures are from the extracted core, all other
figures from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, -40 C, 1.98 V, high passives
     - ff, 85 C, 1.62 V, low passives
     - ss, -40 C, 1.62 V, low passives
     - ff, 85 C, 1.98 V, high passives
   * - PTAT settling from a 10 us ramp, us
     - 14.5
     - 11.0
     - 12.8
     - 13.0
   * - Rin drift over -40 to 85 C, %
     - 2.30
     - 3.84
     - 2.80
     - 3.20
   * - Pin capacitance, fF
     - 327.8
     - 308.7
     - 323.6
     - 312.3
   * - bba loop phase margin, deg
     - 106.4
     - 108.7
     - 95.7
     - 107.4
   * - bba high-pass corner, Hz
     - 36.0
     - 92.4
     - 69.5
     - 62.1
   * - Threshold time constant at 1 kb/s, chips
     - 9.94
     - 7.83
     - 6.19
     - 12.47
   * - Threshold time constant at 8.192 kb/s, chips
     - 11.23
     - 8.96
     - 6.75
     - 14.87
   * - Threshold loop phase margin, deg
     - 89.9
     - 90.0
     - 90.5
     - 90.1
   * - Trimmed offset, mV
     - 0.19
     - 0.37
     - 0.04
     - 0.56
   * - Held-code idle margin at -40 / 27 / 85 C, mV
     - 8.76 / 7.73 / 7.35
     - 9.10 / 8.61 / 7.35
     - 9.00 / 8.02 / 7.34
     - 8.77 / 8.11 / 6.90
   * - cdr earliest / latest phase at 1 kb/s
     - 0.455 / 0.571
     - 0.442 / 0.576
     - 0.523 / 0.612
     - 0.492 / 0.581
   * - cdr earliest / latest phase at 8.192 kb/s
     - 0.447 / 0.571
     - 0.427 / 0.571
     - 0.598 / 0.659
     - 0.445 / 0.566

Every figure is inside its row's limit, and no chip was missed by the clock
recovery at any crossing. The tightest is the threshold time constant at ss
with low passives, 6.19 and 6.75 chips against at least 6, where the low
res_high_po raises the PTAT current, and with it the transconductor's gm,
while the low MIM density shrinks its capacitor. Before the booster pairs
it read 5.77 chips at 8.192 kb/s there.


9. Behavioural model
====================

9.1 Misses after a packet
-------------------------

The first model runs at tt sent packets 24 ms apart at 1 kb/s and missed 78
of 200 packets at -44 dBm and 86 of 200 at -46 dBm, while -48 and -50 dBm
missed none. After a packet the amplifier's high-pass returns VOAMP to idle
with its 5 ms time constant, the threshold trails it and its slew at 1 kb/s
is 16 V/s, so VTHR stood 10 mV above VOAMP at the end of the gap. Noise then
started a reception that was still running when the next start bit came.
In idle the same model started no reception in 2 s. Packets are now 50 ms
apart, and 100 packets at -40, -44 and -46 dBm missed none. The datasheet
states the spacing.

9.2 Amplifier gain from .ac
---------------------------

The amplifier bench first read its gain and edges from .ac and gave 16.8 at
tt with one load and 19.4 with another. The input paths' pseudo-resistors sit
at a drain-source voltage of nanovolts, where the kit's BSIM4 charge model
has a kink, and .ac linearises on whichever side the operating point lands.
Transient tones of 0.1 and 1 mV gave 18.2 to 18.3 in every variant, and the
bench now takes gain and edges from tones. The same artefact applies to the
bba_loop deck's .ac figures, which were not rerun with tones.

9.3 Planted amplifier fault voided the model run
------------------------------------------------

With Cin and Cf exchanged, one of the amplifier's band edges fell beyond the
tone sweep and the bench raised, which voids the run instead of failing the
sensitivity row. The bench now takes the sweep's end for such an edge, says
so in its log, and the model runs with it.

9.4 Model time
--------------

A step of a third of the fastest noise-shaping time constant gave 1024
points a chip at 1 kb/s, and a run of the model bench by hand at tt used 2499 CPU seconds in
the model alone, with 3868 in all and 14 minutes of wall time. Each pole is
discretised exactly, so a step of half the time constant keeps the noise's
variance within 3 %, and 512 points a chip halve the model's time. The
non-matching packets run at 8.192 kb/s, for which the specification gives no
rate, and cost a quarter as much. The 433 MHz agreement transient took 12
CPU minutes with 26 us of carrier. It then compared VOAMP after 10 us, while
it still rose, for about 5 minutes.

The sign-off run of ``.ci/run`` on revision 06afcaf took 37 minutes 13
seconds on 8 cores. Each corner's model bench ran 19 to 20 minutes beside the
other benches and used about 2,300 CPU seconds, of which 1,060 went to the
model itself. The model is now built without errno for its math, which
inlines sqrt and log and takes a fifth off its time with the same results.
The search halves its range at each screen in place of walking down. The
front-end sweep has 5 points of 6 us, the tones start at 10 Hz, the
amplifier's steps are watched for 4 ms after their release, and the
agreement transient has 0.3 us of idle before 6 us of carrier.

A step within the time constant (256 points a chip) was tried, with the white
noise's variance set for the output pole so that the noise's variance at the
comparator stays exact. By hand at ff it missed 15 packets in 10,000 at
-53 dBm and the same 11 at -52.5, -52 and -51.5 dBm (section 9.8), where 512
points missed 7 at -52.5 dBm, so noise excursions held over the coarser step
start receptions more often than the finer step does. The model keeps 512 points
and the variance setting.

9.5 Agreement at ff and -40 dBm
-------------------------------

The sign-off run gave a model VOAMP step of -455 mV against -379 mV from the
transistors at ff and -40 dBm, 1.60 dB against the row's 1.5 dB, while tt and
ss gave 1.08 and 0.72 dB and every found power agreed within 0.6 dB. The
model's swing was the floor of a 200 mV amplifier step (65 mV at ff). The
amplifier's tail follows the input common mode, so the floor rises for a
smaller step (139 mV for 50 mV at ff), and -40 dBm gives 50 mV on the
ladders. That run was the first recorded attempt.

In the second the model reads the floor from the bench's 50, 100 and 200 mV
steps at the present ladder difference, the first segment extended below
50 mV. Read that way from the first run's tables, the floors give steps of
-458, -546 and -381 mV at tt, ss and ff against -458, -546 and -379 mV from
the transistors. A hand run of the model bench at tt then gave 0.12 dB, and
the sign-off run of revision dad8619 gave 0.07, 0.23 and 0.15 dB at tt, ss
and ff, the worse of the found power and -40 dBm.

9.6 Planted amplifier fault not caught
--------------------------------------

In the sign-off run the fault with Cin and Cf exchanged made the model bench
exit at every corner. The comparator's trim measured its trip with a ramp
driven through the amplifier, and with a gain of about 1/25 DIN no longer
crossed in the ramp's window, so a measure failed before the sensitivity
search and the run gave no figure, which is no catch. The model's
comparator trips are now taken with VOAMP driven from VCM through 100 kohm,
since VOAMP - VTHR, on which they are read, holds neither the amplifier's
gain nor its band. The zero-code search still runs through the amplifier at
rest. At tt the held code's trip moved from -7.79 to -7.80 mV. With the fault
applied by hand at tt, the bench found both band edges of the broken
amplifier beyond the tones, no packet woke at -35 dBm, and it printed that
power after 2 minutes 15 seconds. In the sign-off run of revision dad8619 the
fault failed the sensitivity row at every corner, each faulted bench using
525 to 596 CPU seconds.

9.7 Ladder time constant in the model
-------------------------------------

The front-end sweep loaded each ladder with 2 pF of MIM, the front end
bench's stand-in for the amplifier. The amplifier's input capacitor is
15.66 um square (about 0.5 pF) into its virtual ground, so the model's ladder
time constant was 4.27 us at tt where the amplifier sees about 3.6 us, and
the model's VOAMP lagged the transistors' by 0.4 to 0.6 dB at the found
powers. The sweep now loads each ladder with the amplifier's input capacitor
and gives 3.58 us at tt. The front end's own bench keeps its 2 pF, so its
stretch row for the ladder time constant reads that load.

9.8 Misses from noise-driven starts at ff
-----------------------------------------

At ff the noise at VOAMP is 2.57 mV rms and the trip at the idle code lies
6.45 mV from rest, so the model's noise alone started 45 receptions in 60 s
in the sign-off run. Each such start decodes its start bit from noise and
aborts within about a bit, and a packet whose start bit falls in that time
is missed. This gives a floor of misses that does not move with the power:
with 256 points a chip the same 11 packets of the 10,000 were missed at
-52.5, -52 and -51.5 dBm. With 512 points 7 were missed at -52.5 dBm, and the
sign-off runs at ff confirmed -53 dBm with 9 and 10 misses, where the row
allows 10. A Gaussian estimate gives about ten times fewer noise starts for
one code more of idle margin, at the cost of 2 mV more signal at VOAMP. The
trim procedure keeps 3 codes, with which every whole-receiver and trim row
was signed off.

9.9 Model misses every packet at ss and 8.192 kb/s
--------------------------------------------------

The sensitivity record (``make sensitivity`` at revision a9366ad) missed
every 8.192 kb/s packet at ss and -44 dBm, with 2,720 receptions started for
104 packets, while tt and ff at that rate held to within 1 dB of their
1 kb/s sensitivity. One packet run by hand with the same parameters showed
DIN matching the carrier at the middle of every chip, rising within 0.17
chip of the carrier's start but falling 0.2 to 0.33 chip after its stop.
VOAMP sits 0.52 V below idle at its floor, and the threshold, slewing at
617 V/s at that corner and rate (38 mV a chip), is still near idle in the
first chips of a packet, so VOAMP must recover almost to idle, at the pace of
the ladders' decay, before DIN falls. The oscillator restarts on each DIN
edge and CLK rises 0.78 chip after it, so a fall more than about 0.22 chip
late puts the next sample in the following chip. Chips 1 and 5 of that
packet were never sampled, and the decoder aborted within 10 bits. The
cdr bench gives the same timing: its latest sample at ss and 8.192 kb/s is
0.64 chip into DDIN's chip, with DDIN 0.12 chip behind DIN. The whole-receiver
transient at ss and 8.192 kb/s woke on both of its 16-bit packets at
-40 dBm with the carrier at the 433 MHz pin amplitude, where one error is
allowed, and its first DIN chip was up to 1.27 chips wide. With the ladder
level that 433 MHz gives at -40 dBm it failed to wake at ss and 8.192 kb/s
(note 7.2). The pfet threshold boosters and the shorter clock-recovery delay
of note 7.3 are the fix for that case. The sensitivity record was not run
again after them, so whether the model still loses 8.192 kb/s packets at ss
is not known. The specification's sensitivity row is at 1 kb/s.

9.10 Model time on one core
---------------------------

CI must finish within 150 CPU minutes, and the model bench used about 1,900
CPU seconds at each corner. A run of ``signoff sim signoff/ratwake.toml model
--corner tt`` by hand at revision 9c6169c, held to three cores, used 1,887 CPU
seconds, 913 of them in the model. The bench now takes its workers from the
cores given in OMP_NUM_THREADS, which signoff sets to one for each bench run,
and a slot for each core, shared by all its pools, bounds the simulations
that run at once. The packet and noise runs keep their four parts and seeds,
so the cores decide only how many parts run together. On one core the bench
printed the same figures and wrote the same parameter file as with four
workers. With that change alone (revision f8989c1) the bench took 29 minutes
11 seconds at ss, against its limit of 30.

Under callgrind a step of the model took about 1,460 instructions. Its set-up
code shared a function with the step, and Verilator makes a lambda of each
call inside an expression, so the compiler cleared the locals of every
inlined set-up call at each step. The set-up now sits in functions of its
own, the noise draws are statements, the packet's word is a module variable,
the amplifier's floor is read from fixed arrays, and after the first eval the
driver calls the root evaluation without the runtime's two mutexes. With the
compiler at -O3 a step takes about 845 instructions. Screen, confirm, noise,
non-matching packet and step runs at tt printed the same counts and figures
before and after, and the 10,000-packet confirm used 361 CPU seconds where it
used 666.

For the model the amplifier's steps now stop at their release. Compared point
by point at tt, the 200 mV fall gave the same waveform to the last digit up
to the release, where its held level is read. The 50 and 100 mV rises, which
the model does not read, are left out, and the top decade of tones runs only
where the low-pass edge lies above the decade below it (57 kHz at tt). The
amplifier bench by hand keeps every step and tone. No block bench was
shortened in a way that moves a figure.

The table gives the CPU seconds of each part in four runs by hand, the first
held to three cores and the others on one core. Both corners gave the same
figures and parameter files before and after. The CPU of one ngspice deck
varied by up to a fifth between runs with the load of the machine.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part
     - tt, 9c6169c
     - tt, f4433fd
     - ss, f8989c1
     - ss, f4433fd
   * - Front-end sweep, 5 powers
     - 197
     - 187
     - 184
     - 184
   * - Amplifier steps
     - 94
     - 27
     - 66
     - 21
   * - Amplifier tones
     - 101
     - 59
     - 73
     - 56
   * - Noise density
     - 2
     - 2
     - 3
     - 2
   * - Comparator trim, offset and held trip
     - 15
     - 15
     - 12
     - 14
   * - Comparator response against overdrive
     - 60
     - 51
     - 52
     - 58
   * - Threshold filter, both rates
     - 14
     - 15
     - 12
     - 12
   * - CTRIM search, both rates
     - 67
     - 66
     - 57
     - 67
   * - Oscillator timing, both rates
     - 48
     - 50
     - 36
     - 44
   * - Model, sensitivity screens
     - 60
     - 42
     - 50
     - 34
   * - Model, 10,000-packet confirm
     - 666
     - 361
     - 675
     - 358
   * - Model, 10,000 non-matching packets
     - 176
     - 111
     - 189
     - 104
   * - Model, 60 s of noise
     - 12
     - 7
     - 14
     - 8
   * - Transistor VOAMP steps at 433 MHz, two powers
     - 372
     - 317
     - 325
     - 334
   * - Model agreement runs
     - 0
     - 0
     - 0
     - 0
   * - Whole bench
     - 1,887
     - 1,314
     - 1,753
     - 1,302

With the amplifier fault of section 9.6 planted, the bench at tt failed the
sensitivity row as before and used 497 CPU seconds, against 568 at revision
f8989c1.

The bench still uses about 1,300 CPU seconds a corner. More than a third of what is left runs the 433 MHz carrier at a step of 0.08 ns,
in the sweep and in the two transistor steps. The sweep's settings record
that a 0.16 ns step read 1.3 % low, which would move the model's parameters
and the agreement figure, and no coarser step was tried. On one core the
bench's wall time equals its CPU time, 22 minutes at both corners, and its
limit in the sign-off configuration is 45 minutes so that a loaded machine
does not end it.

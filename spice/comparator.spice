* ---------------------------------------------------------------------------
* comparator.spice  Trimmed slicer with rate-switched threshold
* ---------------------------------------------------------------------------

.subckt comparator VDD VSS VOAMP VBN RATE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIN

* ---------------------------------------------------------------------------
* Threshold transconductor
* ---------------------------------------------------------------------------

* slow tail, 0.31 nA, eleven devices in series
XTSLOW0 TT   VBN   TS1  VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58
XTSLOW1 TS1  VBN   TS2  VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58
XTSLOW2 TS2  VBN   TS3  VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58
XTSLOW3 TS3  VBN   TS4  VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58
XTSLOW4 TS4  VBN   TS5  VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58
XTSLOW5 TS5  VBN   TS6  VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58
XTSLOW6 TS6  VBN   TS7  VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58
XTSLOW7 TS7  VBN   TS8  VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58
XTSLOW8 TS8  VBN   TS9  VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58
XTSLOW9 TS9  VBN   TS10 VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58
XTSLOW10 TS10 VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=18.689 ad=0.29  as=0.29  pd=2.58 ps=2.58

* start-up boost, one VBN unit while KICK is high, so VTHR slews at
* 0.5 V/ms from power-up instead of 15 V/s
XTBOOST TB   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4      ad=0.29  as=0.29  pd=2.58 ps=2.58
XTBSW   TT   KICK  TB   VSS  sky130_fd_pr__nfet_01v8 W=0.42  L=0.5    ad=0.122 as=0.122 pd=1.42 ps=1.42

* The supply ramp lifts KICK through the MIM cap, and eight long VBN
* devices in series drain it in about 7 ms once the bias is up. Running,
* they hold KICK at VSS. A supply ramp slower than a few ms gives no boost.
XCKICK  VDD  KICK  sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XTKICK0 KICK VBN   TK1  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20     ad=0.29  as=0.29  pd=2.58 ps=2.58
XTKICK1 TK1  VBN   TK2  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20     ad=0.29  as=0.29  pd=2.58 ps=2.58
XTKICK2 TK2  VBN   TK3  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20     ad=0.29  as=0.29  pd=2.58 ps=2.58
XTKICK3 TK3  VBN   TK4  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20     ad=0.29  as=0.29  pd=2.58 ps=2.58
XTKICK4 TK4  VBN   TK5  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20     ad=0.29  as=0.29  pd=2.58 ps=2.58
XTKICK5 TK5  VBN   TK6  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20     ad=0.29  as=0.29  pd=2.58 ps=2.58
XTKICK6 TK6  VBN   TK7  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20     ad=0.29  as=0.29  pd=2.58 ps=2.58
XTKICK7 TK7  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20     ad=0.29  as=0.29  pd=2.58 ps=2.58

* pair and mirror sized for a 2 mV pair sigma, which the trim takes out,
* so that the pair's gate loads VOAMP little; unity feedback from VTHR
XTINP   TM   VOAMP TT   VSS  sky130_fd_pr__nfet_01v8 W=1.408 L=4      ad=0.408 as=0.408 pd=3.396  ps=3.396
XTINN   VTHR VTHR  TT   VSS  sky130_fd_pr__nfet_01v8 W=1.408 L=4      ad=0.408 as=0.408 pd=3.396  ps=3.396
XTLD    TM   TM    VDD  VDD  sky130_fd_pr__pfet_01v8 W=2.143 L=8      ad=0.621 as=0.621 pd=4.866  ps=4.866
XTLO    VTHR TM    VDD  VDD  sky130_fd_pr__pfet_01v8 W=2.143 L=8      ad=0.621 as=0.621 pd=4.866  ps=4.866

* Booster pairs, the transconductor at 8.192 kb/s. At -40 dBm VOAMP swings
* about 0.55 V, several times a plain pair's 2 n Vt linear range. Each pair
* pits a W/L of 57 against 0.5 on pfets, so it is nearly off near balance
* and turns its 140 nA into VTHR once VOAMP is about 0.2 V away. Near
* balance the two narrow devices' currents set the small-signal tau with
* the slow tail above, and they cancel but for the nfet mirror and mismatch.
*
* Nfet pairs gated from VTHR starved their tails below about 0.5 V at ss, so
* VTHR stayed 0.15 V below idle through a clipped packet and DIN fell 0.35
* to 0.53 chip after the carrier. The pfet pairs work down to VSS, and a
* low-Vt diode in the sink sets the floor instead: it stops the down
* current where the comparator's own low-Vt pair runs out of headroom,
* about 0.35 V at ss, and tracks it over the corners.

* bias, two VBN units into a pfet diode at 8.192 kb/s; held off at 1 kb/s
XBBTAIL0   BBD  VBN   BBS  VSS  sky130_fd_pr__nfet_01v8    W=1      L=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XBBTAIL1   BBD  VBN   BBS  VSS  sky130_fd_pr__nfet_01v8    W=1      L=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
XBBRATE    BBS  RATE  VSS  VSS  sky130_fd_pr__nfet_01v8    W=0.42   L=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XBBOFF     BBD  RATE  VDD  VDD  sky130_fd_pr__pfet_01v8    W=0.42   L=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XBBDIODE0  BBD  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBBDIODE1  BBD  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* down tail, 14 units
XBDTAIL0   BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL1   BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL2   BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL3   BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL4   BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL5   BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL6   BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL7   BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL8   BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL9   BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL10  BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL11  BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL12  BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBDTAIL13  BDT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* down pair, narrow side on VOAMP, each pfet in its own n-well
XBDIN      BDM  VOAMP BDT  BDT  sky130_fd_pr__pfet_01v8    W=1      L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XBDTHR     VSS  VTHR  BDT  BDT  sky130_fd_pr__pfet_01v8    W=20     L=0.35  ad=5.8    as=5.8    pd=40.58  ps=40.58

* sink mirror, and the low-Vt floor diode in its own p-well
XBDLD      BDM  BDM   VSS  VSS  sky130_fd_pr__nfet_01v8    W=12     L=4     ad=3.48   as=3.48   pd=24.58  ps=24.58
XBDLO      BDK  BDM   VSS  VSS  sky130_fd_pr__nfet_01v8    W=12     L=4     ad=3.48   as=3.48   pd=24.58  ps=24.58
XBDKNEE    VTHR VTHR  BDK  BDK  sky130_fd_pr__nfet_01v8_lvt W=10     L=1     ad=2.9    as=2.9    pd=20.58  ps=20.58

* up tail, 14 units
XBUTAIL0   BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL1   BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL2   BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL3   BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL4   BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL5   BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL6   BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL7   BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL8   BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL9   BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL10  BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL11  BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL12  BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBUTAIL13  BUT  BBD   VDD  VDD  sky130_fd_pr__pfet_01v8    W=2      L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* up pair, narrow diode into VTHR, wide side on VOAMP
XBUTHR     VTHR VTHR  BUT  BUT  sky130_fd_pr__pfet_01v8    W=1      L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XBUIN      VSS  VOAMP BUT  BUT  sky130_fd_pr__pfet_01v8    W=20     L=0.35  ad=5.8    as=5.8    pd=40.58  ps=40.58

* 20 pF sets tau near 10 chips at both rates
XCTHR   VTHR VSS   sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* 20 nA tail
XCTAIL0 TAIL1 VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58   ps=2.58
XCTAIL1 TAIL1 VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58   ps=2.58

* pair at gm/ID 27 of the lvt table, output on the VOAMP side, L=2 so that
* its gate loads VOAMP little. Low-Vt devices keep the source nodes high
* enough for the trim units, and each sits in its own p-well over deep
* n-well with body tied to source, so the trim shift is not multiplied by
* the body-effect factor n.
XCINA   O1   VOAMP SA   SA   sky130_fd_pr__nfet_01v8_lvt W=1.022 L=2 ad=0.296 as=0.296 pd=2.624  ps=2.624
XCINB   M1   VTHR  SB   SB   sky130_fd_pr__nfet_01v8_lvt W=1.022 L=2 ad=0.296 as=0.296 pd=2.624  ps=2.624

* Source resistors carry the trim. A current drawn from one source node
* moves the trip point by exactly that current times 1.4 Mohm, 2 mV a unit,
* whatever the pair's gm.
XRA     SA   TAIL1 VSS  sky130_fd_pr__res_high_po W=0.35 L=1409.168
XRB     SB   TAIL1 VSS  sky130_fd_pr__res_high_po W=0.35 L=1409.168

* mirror at gm/ID 17
XCLD    M1   M1    VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.963 L=4 ad=0.569 as=0.569 pd=4.506  ps=4.506
XCLO    O1   M1    VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.963 L=4 ad=0.569 as=0.569 pd=4.506  ps=4.506

* ---------------------------------------------------------------------------
* Second stage and output
* ---------------------------------------------------------------------------

* three mirror W/L against three VBN units, so a balanced first stage leaves
* little systematic offset. L=1 keeps the gate that the first stage slews
* small; at L=4 its 190 fF delayed DIN's rise by 20 us.
XC2P    O2   O1    VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.472 L=1 ad=0.427 as=0.427 pd=3.524 ps=3.524
XC2N0   O2   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58   ps=2.58
XC2N1   O2   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58   ps=2.58
XC2N2   O2   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58   ps=2.58

* output inverter
XOUTP   DIN  O2    VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42  L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOUTN   DIN  O2    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42  L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Trim units
* ---------------------------------------------------------------------------

* The trim current is a temperature-independent voltage across res_high_po,
* so each step is that voltage times the ratio of two res_high_po and holds
* over temperature. The voltage is the gate-voltage difference of a regular
* and a low-Vt nfet at about 1.7:1 in current density, whose threshold
* difference falls with temperature as fast as the density term rises.

* bias of the regular device, 2 nA from one long VBN device
XREFBIAS  REFP  VBN  VSS   VSS  sky130_fd_pr__nfet_01v8     W=1  L=20 ad=0.29  as=0.29  pd=2.58  ps=2.58
XREFLOAD  REFP  REFP VDD   VDD  sky130_fd_pr__pfet_01v8     W=4  L=16 ad=1.16  as=1.16  pd=8.58  ps=8.58
XREFFEED  REFG  REFP VDD   VDD  sky130_fd_pr__pfet_01v8     W=4  L=16 ad=1.16  as=1.16  pd=8.58  ps=8.58

* regular diode, sixteen times a unit's area for its threshold spread
XREFDIODE REFG  REFG VSS   VSS  sky130_fd_pr__nfet_01v8     W=4  L=16 ad=1.16  as=1.16  pd=8.58  ps=8.58

* low-Vt follower in its own p-well, body on source; W=10 from a temperature
* sweep, where the step moves under 1 % from -40 to 85 C
XREFLVT   REFD  REFG REFS  REFS sky130_fd_pr__nfet_01v8_lvt W=10 L=4  ad=2.9   as=2.9   pd=20.58 ps=20.58

* 11.4 Mohm in ten segments carries 11.5 nA
XREFRES0  REFS  RM1   VSS  sky130_fd_pr__res_high_po W=0.35 L=1144.08
XREFRES1  RM1   RM2   VSS  sky130_fd_pr__res_high_po W=0.35 L=1144.08
XREFRES2  RM2   RM3   VSS  sky130_fd_pr__res_high_po W=0.35 L=1144.08
XREFRES3  RM3   RM4   VSS  sky130_fd_pr__res_high_po W=0.35 L=1144.08
XREFRES4  RM4   RM5   VSS  sky130_fd_pr__res_high_po W=0.35 L=1144.08
XREFRES5  RM5   RM6   VSS  sky130_fd_pr__res_high_po W=0.35 L=1144.08
XREFRES6  RM6   RM7   VSS  sky130_fd_pr__res_high_po W=0.35 L=1144.08
XREFRES7  RM7   RM8   VSS  sky130_fd_pr__res_high_po W=0.35 L=1144.08
XREFRES8  RM8   RM9   VSS  sky130_fd_pr__res_high_po W=0.35 L=1144.08
XREFRES9  RM9   VSS   VSS  sky130_fd_pr__res_high_po W=0.35 L=1144.08

* top mirror, four units to two, W and L four times a PTAT unit's for a
* quarter of its threshold spread
XREFTOP0  REFD  REFD VDD   VDD  sky130_fd_pr__pfet_01v8     W=4  L=16 ad=1.16  as=1.16  pd=8.58  ps=8.58
XREFTOP1  REFD  REFD VDD   VDD  sky130_fd_pr__pfet_01v8     W=4  L=16 ad=1.16  as=1.16  pd=8.58  ps=8.58
XREFTOP2  REFD  REFD VDD   VDD  sky130_fd_pr__pfet_01v8     W=4  L=16 ad=1.16  as=1.16  pd=8.58  ps=8.58
XREFTOP3  REFD  REFD VDD   VDD  sky130_fd_pr__pfet_01v8     W=4  L=16 ad=1.16  as=1.16  pd=8.58  ps=8.58
XREFCOPY0 VBT   REFD VDD   VDD  sky130_fd_pr__pfet_01v8     W=4  L=16 ad=1.16  as=1.16  pd=8.58  ps=8.58
XREFCOPY1 VBT   REFD VDD   VDD  sky130_fd_pr__pfet_01v8     W=4  L=16 ad=1.16  as=1.16  pd=8.58  ps=8.58

* unit gate from four unit stacks in parallel, so the units copy the
* reference at their own W/L
XREFSINK0A VBT     VBT SM0     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFSINK0B SM0     VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFSINK1A VBT     VBT SM1     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFSINK1B SM1     VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFSINK2A VBT     VBT SM2     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFSINK2B SM2     VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFSINK3A VBT     VBT SM3     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFSINK3B SM3     VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 1.42 nA each from VBT, two devices in series a unit. Larger units match
* better, but their gates load VBT, which recovers from a code change in
* about 60 us as drawn and in 300 us at four times the area.
XU0_0A     BIT0    VBT UM0_0   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0_0B     UM0_0   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

XU1_0A     BIT1    VBT UM1_0   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_0B     UM1_0   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_1A     BIT1    VBT UM1_1   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_1B     UM1_1   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

XU2_0A     BIT2    VBT UM2_0   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_0B     UM2_0   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_1A     BIT2    VBT UM2_1   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_1B     UM2_1   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_2A     BIT2    VBT UM2_2   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_2B     UM2_2   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_3A     BIT2    VBT UM2_3   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_3B     UM2_3   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

XU3_0A     BIT3    VBT UM3_0   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_0B     UM3_0   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_1A     BIT3    VBT UM3_1   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_1B     UM3_1   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_2A     BIT3    VBT UM3_2   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_2B     UM3_2   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_3A     BIT3    VBT UM3_3   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_3B     UM3_3   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_4A     BIT3    VBT UM3_4   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_4B     UM3_4   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_5A     BIT3    VBT UM3_5   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_5B     UM3_5   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_6A     BIT3    VBT UM3_6   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_6B     UM3_6   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_7A     BIT3    VBT UM3_7   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_7B     UM3_7   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

XU4_0A     BIT4    VBT UM4_0   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_0B     UM4_0   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_1A     BIT4    VBT UM4_1   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_1B     UM4_1   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_2A     BIT4    VBT UM4_2   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_2B     UM4_2   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_3A     BIT4    VBT UM4_3   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_3B     UM4_3   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_4A     BIT4    VBT UM4_4   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_4B     UM4_4   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_5A     BIT4    VBT UM4_5   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_5B     UM4_5   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_6A     BIT4    VBT UM4_6   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_6B     UM4_6   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_7A     BIT4    VBT UM4_7   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_7B     UM4_7   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_8A     BIT4    VBT UM4_8   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_8B     UM4_8   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_9A     BIT4    VBT UM4_9   VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_9B     UM4_9   VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_10A    BIT4    VBT UM4_10  VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_10B    UM4_10  VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_11A    BIT4    VBT UM4_11  VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_11B    UM4_11  VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_12A    BIT4    VBT UM4_12  VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_12B    UM4_12  VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_13A    BIT4    VBT UM4_13  VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_13B    UM4_13  VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_14A    BIT4    VBT UM4_14  VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_14B    UM4_14  VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_15A    BIT4    VBT UM4_15  VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_15B    UM4_15  VBT VSS     VSS  sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* magnitude switches
XSW0    DAC  TRIM0 BIT0 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW1    DAC  TRIM1 BIT1 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW2    DAC  TRIM2 BIT2 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW3    DAC  TRIM3 BIT3 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW4    DAC  TRIM4 BIT4 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sign switches, each on its own phase: a positive code draws the sum from
* SA (DIN toward low), a negative code from SB
XSA     SA   POS   DAC  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB     SB   NEG   DAC  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sign decoder
XSGPP   POS  TRIM5 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSGPN   POS  TRIM5 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSGNP   NEG  POS   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSGNN   NEG  POS   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

cw_sa    SA    VSS 1f
cw_sb    SB    VSS 1f
cw_vthr  VTHR  VSS 3f
cw_o1    O1    VSS 1f
cw_o2    O2    VSS 1f
cw_dac   DAC   VSS 3f
cw_vbt   VBT   VSS 3f
cw_refd  REFD  VSS 2f

.ends

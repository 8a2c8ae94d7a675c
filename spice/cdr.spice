* ---------------------------------------------------------------------------
* cdr.spice  Gated-oscillator clock and data recovery
* ---------------------------------------------------------------------------

.subckt cdr VDD VSS DIN EN RATE CTRIM3 CTRIM2 CTRIM1 CTRIM0 CLK DDIN

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* The resistor sees VDD less one pfet VSG, the drop that the ring's trip
* points take from its swing, so the period holds over supply and
* temperature. Every pfet mirror device is the same unit: narrow pfets
* carry far more current per um in weak inversion, so widths do not ratio.

* diode, 7 units, so each ring stage mirrors 1/7 of the resistor current
XBD1    PB    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XBD2    PB    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XBD3    PB    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XBD4    PB    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XBD5    PB    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XBD6    PB    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XBD7    PB    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738

* RATE low, binary segments of 3 % of the mid-code value at the grounded end
XRA     PB    RA3    VSS   sky130_fd_pr__res_high_po W=0.35 L=107894
XRA3    RA3   RA2    VSS   sky130_fd_pr__res_high_po W=0.35 L=33412
XRA2    RA2   RA1    VSS   sky130_fd_pr__res_high_po W=0.35 L=16705
XRA1    RA1   RA0    VSS   sky130_fd_pr__res_high_po W=0.35 L=8352
XRA0    RA0   VSS    VSS   sky130_fd_pr__res_high_po W=0.35 L=4176

* RATE high, in parallel for 8.192 times the current at the same code
XRB     PB    RB3    VSS   sky130_fd_pr__res_high_po W=0.35 L=13851
XRB3    RB3   RB2    VSS   sky130_fd_pr__res_high_po W=0.35 L=4289
XRB2    RB2   RB1    VSS   sky130_fd_pr__res_high_po W=0.35 L=2144
XRB1    RB1   RB0    VSS   sky130_fd_pr__res_high_po W=0.35 L=1071
XRB0    RB0   RBR    VSS   sky130_fd_pr__res_high_po W=0.35 L=535
XRBRATE RBR   RATE   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=1     ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* a set bit shorts its segments, so the ring current rises and the period falls
XSA3    RA3   CTRIM3 RA2   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=1     ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XSA2    RA2   CTRIM2 RA1   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=1     ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XSA1    RA1   CTRIM1 RA0   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=1     ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XSA0    RA0   CTRIM0 VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=1     ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XSB3    RB3   CTRIM3 RB2   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=1     ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XSB2    RB2   CTRIM2 RB1   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=1     ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XSB1    RB1   CTRIM1 RB0   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=1     ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XSB0    RB0   CTRIM0 RBR   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=1     ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* nfet gate bias, one unit
XBL     NB    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XBN     NB    NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794

* ---------------------------------------------------------------------------
* Gate logic
* ---------------------------------------------------------------------------

* input buffer
XIN1N   DINB  DIN    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIN1P   DINB  DIN    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XIN2N   DINI  DINB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIN2P   DINI  DINB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* G = XNOR(DIN, DDIN), low while DDIN lags DIN
XGP1    GU1   DINI   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XGP2    G     DDIN   GU1   VDD  sky130_fd_pr__pfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XGP3    GU2   DINB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XGP4    G     DDINB  GU2   VDD  sky130_fd_pr__pfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XGN1    G     DINI   GD1   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XGN2    GD1   DDINB  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XGN3    G     DINB   GD2   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XGN4    GD2   DDIN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* run enable, GE = G and EN
XEP1    GEB   G      VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XEP2    GEB   EN     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XEN1    GEB   G      ED1   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XEN2    ED1   EN     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XEIN    GE    GEB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XEIP    GE    GEB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* ---------------------------------------------------------------------------
* Ring
* ---------------------------------------------------------------------------

* Each stage is starved on both sides and times on the next stage's gates.
* The first stage is a NAND on GE. Long-channel reset devices force all
* three nodes within 0.1 us while GE is low and leak little when it is high.

* stage 1, N3 to N1
XR1PS   SA1   PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XR1PI   N1    N3     SA1   VDD  sky130_fd_pr__pfet_01v8 W=0.7308 L=8     ad=0.2119  as=0.2119  pd=2.0416  ps=2.0416
XR1NI   N1    N3     SB1   VSS  sky130_fd_pr__nfet_01v8 W=0.7308 L=8     ad=0.2119  as=0.2119  pd=2.0416  ps=2.0416
XR1NG   SB1   GE     SC1   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XR1NS   SC1   NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794
XR1RST  N1    GE     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42   L=2     ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* stage 2, N1 to N2
XR2PS   SA2   PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XR2PI   N2    N1     SA2   VDD  sky130_fd_pr__pfet_01v8 W=0.7308 L=8     ad=0.2119  as=0.2119  pd=2.0416  ps=2.0416
XR2NI   N2    N1     SB2   VSS  sky130_fd_pr__nfet_01v8 W=0.7308 L=8     ad=0.2119  as=0.2119  pd=2.0416  ps=2.0416
XR2NG   SB2   VDD    SC2   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XR2NS   SC2   NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794
XR2RST  N2    GEB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=2     ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* stage 3, N2 to N3
XR3PS   SA3   PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XR3PI   N3    N2     SA3   VDD  sky130_fd_pr__pfet_01v8 W=0.7308 L=8     ad=0.2119  as=0.2119  pd=2.0416  ps=2.0416
XR3NI   N3    N2     SB3   VSS  sky130_fd_pr__nfet_01v8 W=0.7308 L=8     ad=0.2119  as=0.2119  pd=2.0416  ps=2.0416
XR3NG   SB3   VDD    SC3   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XR3NS   SC3   NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794
XR3RST  N3    GE     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42   L=2     ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* N1 and N2 carry the gate load that the clock buffer puts on N3
XR1LN   VSS   N1     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XR1LP   VDD   N1     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XR2LN   VSS   N2     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XR2LP   VDD   N2     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ---------------------------------------------------------------------------
* Delay element
* ---------------------------------------------------------------------------

* A ring stage with six times its current, about 0.05 chip. The ring
* restarts only when DDIN follows DIN, so this delay adds to the time from a
* DIN edge to the next CLK; three units left 0.73 chip at ss, and a late DIN
* fall then shortened a low chip past its sample.
XDPS1   DA    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XDPS2   DA    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XDPS3   DA    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XDPS4   DA    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XDPS5   DA    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XDPS6   DA    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.579  L=8     ad=0.7479  as=0.7479  pd=5.738   ps=5.738
XDPI    DD1   DINI   DA    VDD  sky130_fd_pr__pfet_01v8 W=0.7308 L=8     ad=0.2119  as=0.2119  pd=2.0416  ps=2.0416
XDNI    DD1   DINI   DB    VSS  sky130_fd_pr__nfet_01v8 W=0.7308 L=8     ad=0.2119  as=0.2119  pd=2.0416  ps=2.0416
XDNG    DB    VDD    DC    VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XDNS1   DC    NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794
XDNS2   DC    NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794
XDNS3   DC    NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794
XDNS4   DC    NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794
XDNS5   DC    NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794
XDNS6   DC    NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794

* the gates of a ring stage as its load
XDLN    VSS   DD1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.7308 L=8     ad=0.2119  as=0.2119  pd=2.0416  ps=2.0416
XDLP    VDD   DD1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.7308 L=8     ad=0.2119  as=0.2119  pd=2.0416  ps=2.0416

* ---------------------------------------------------------------------------
* Output buffers
* ---------------------------------------------------------------------------

* Starved first stages hold the crowbar current of the slow ring edges near
* the ring's own, and their pull-up carries 1.25 units against one for the
* pull-down. Schmitt second stages follow, with gate loads on C1 and O1 that
* hold the Miller kick below the hysteresis. Without them a kick on the
* nA-driven node flipped the stage back and glitched DDIN and CLK at ff and
* 85 C. The buffer delays the first rising CLK edge to about 0.6 of a
* period after release, which the trim search allows for.

* clock, low while N3 is held high
XCPS    CA    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=3.223  L=8     ad=0.9347  as=0.9347  pd=7.026   ps=7.026
XCPI    C1    N3     CA    VDD  sky130_fd_pr__pfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XCNI    C1    N3     CB    VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XCNS    CB    NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794
XCLN    VSS   C1     VSS   VSS  sky130_fd_pr__nfet_01v8 W=1      L=1     ad=0.29    as=0.29    pd=2.58    ps=2.58
XCLP    VDD   C1     VDD   VDD  sky130_fd_pr__pfet_01v8 W=1      L=1     ad=0.29    as=0.29    pd=2.58    ps=2.58
XC2PA   CX    C1     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC2PB   C2    C1     CX    VDD  sky130_fd_pr__pfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC2PF   CX    C2     VSS   VDD  sky130_fd_pr__pfet_01v8 W=1      L=0.5   ad=0.29    as=0.29    pd=2.58    ps=2.58
XC2NA   C2    C1     CY    VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC2NB   CY    C1     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC2NF   CY    C2     VDD   VSS  sky130_fd_pr__nfet_01v8 W=1      L=0.5   ad=0.29    as=0.29    pd=2.58    ps=2.58
XC3N    CLK   C2     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XC3P    CLK   C2     VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.68   L=0.5   ad=0.4872  as=0.4872  pd=3.94    ps=3.94

* delayed data, DDINB also feeds the XNOR
XOPS    OA    PB     VDD   VDD  sky130_fd_pr__pfet_01v8 W=3.223  L=8     ad=0.9347  as=0.9347  pd=7.026   ps=7.026
XOPI    O1    DD1    OA    VDD  sky130_fd_pr__pfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XONI    O1    DD1    OB    VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XONS    OB    NB     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.6497 L=8     ad=0.1884  as=0.1884  pd=1.8794  ps=1.8794
XOLN    VSS   O1     VSS   VSS  sky130_fd_pr__nfet_01v8 W=1      L=1     ad=0.29    as=0.29    pd=2.58    ps=2.58
XOLP    VDD   O1     VDD   VDD  sky130_fd_pr__pfet_01v8 W=1      L=1     ad=0.29    as=0.29    pd=2.58    ps=2.58
XO2PA   OX    O1     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XO2PB   DDINB O1     OX    VDD  sky130_fd_pr__pfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XO2PF   OX    DDINB  VSS   VDD  sky130_fd_pr__pfet_01v8 W=1      L=0.5   ad=0.29    as=0.29    pd=2.58    ps=2.58
XO2NA   DDINB O1     OY    VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XO2NB   OY    O1     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42   L=0.5   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XO2NF   OY    DDINB  VDD   VSS  sky130_fd_pr__nfet_01v8 W=1      L=0.5   ad=0.29    as=0.29    pd=2.58    ps=2.58
XO3N    DDIN  DDINB  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84   L=0.5   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XO3P    DDIN  DDINB  VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.68   L=0.5   ad=0.4872  as=0.4872  pd=3.94    ps=3.94

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

cw_pb    PB    VDD   5f
cw_nb    NB    VSS   5f
cw_n1    N1    VSS   2f
cw_n2    N2    VSS   2f
cw_n3    N3    VSS   2f
cw_dd1   DD1   VSS   2f
cw_ge    GE    VSS   2f
cw_clk   CLK   VSS   3f
cw_ddin  DDIN  VSS   3f

.ends

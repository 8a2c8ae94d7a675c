* ---------------------------------------------------------------------------
* bba.spice  Capacitive-feedback baseband amplifier
* ---------------------------------------------------------------------------

.subckt bba VDD VSS VEDP VEDN VCM VBN VOAMP

* ---------------------------------------------------------------------------
* Five-transistor OTA
* ---------------------------------------------------------------------------

* tail, 6 VBN units
XMTAIL0 TAIL  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTAIL1 TAIL  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTAIL2 TAIL  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTAIL3 TAIL  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTAIL4 TAIL  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTAIL5 TAIL  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1     L=4 ad=0.29  as=0.29  pd=2.58  ps=2.58

* input pair, weak inversion for gm and tail headroom
XMINP  MIR   XP    TAIL VSS  sky130_fd_pr__nfet_01v8 W=7.229 L=4 ad=2.096 as=2.096 pd=15.038 ps=15.038
XMINN  VOAMP XN    TAIL VSS  sky130_fd_pr__nfet_01v8 W=7.229 L=4 ad=2.096 as=2.096 pd=15.038 ps=15.038

* mirror load, moderate inversion keeps its pole far out
XMLD   MIR   MIR   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.546 L=4 ad=0.158 as=0.158 pd=1.672 ps=1.672
XMLO   VOAMP MIR   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.546 L=4 ad=0.158 as=0.158 pd=1.672 ps=1.672

* ---------------------------------------------------------------------------
* Feedback network
* ---------------------------------------------------------------------------

* Cin / Cf = 25, for 26 dB with a loop gain near 6.5
XCINP  VEDP  XN    sky130_fd_pr__cap_mim_m3_1 W=15.661 L=15.661
XCINN  VEDN  XP    sky130_fd_pr__cap_mim_m3_1 W=15.661 L=15.661
XCFN   VOAMP XN    sky130_fd_pr__cap_mim_m3_1 W=2.995  L=2.995
XCFP   XP    VSS   sky130_fd_pr__cap_mim_m3_1 W=2.995  L=2.995

* ---------------------------------------------------------------------------
* Input DC paths
* ---------------------------------------------------------------------------

* Each input returns to its DC level through subthreshold nfets whose gate
* sits one reference Vgs above VCM, so their conductance is a geometric
* fraction of the reference current over Vt at every corner and temperature.
* A pfet gate one reference Vsg below VCM would have to sit below VSS at ss,
* so the paths are nfets in isolated p-wells.
*
* The reference runs below 1 pA per square, where Vgs is below zero at ff
* and a diode-connected reference would leave saturation. A follower from its
* drain drives its gate instead, which keeps the drain high.

* reference current from VBN, 0.54 nA into the mirror
XREFSINK0   REFMIRROR  VBN        REFSINK1   VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
XREFSINK1   REFSINK1   VBN        REFSINK2   VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
XREFSINK2   REFSINK2   VBN        REFSINK3   VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
XREFSINK3   REFSINK3   VBN        VSS        VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58

* mirror input, four pfet units in parallel
XREFDIODE0  REFMIRROR  REFMIRROR  VDD        VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XREFDIODE1  REFMIRROR  REFMIRROR  VDD        VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XREFDIODE2  REFMIRROR  REFMIRROR  VDD        VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XREFDIODE3  REFMIRROR  REFMIRROR  VDD        VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58

* mirror output, six units in series for 1/24 of the input
XREFCOPY0   REFCOPY1   REFMIRROR  VDD        VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XREFCOPY1   REFCOPY2   REFMIRROR  REFCOPY1   VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XREFCOPY2   REFCOPY3   REFMIRROR  REFCOPY2   VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XREFCOPY3   REFCOPY4   REFMIRROR  REFCOPY3   VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XREFCOPY4   REFCOPY5   REFMIRROR  REFCOPY4   VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XREFCOPY5   REFDRAIN   REFMIRROR  REFCOPY5   VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58

* reference, eight units in parallel, source and body at VCM
XREFUNIT0   REFDRAIN   REFGATE    VCM        VCM  sky130_fd_pr__nfet_01v8 W=5.375 L=0.5   ad=1.559 as=1.559 pd=11.33  ps=11.33
XREFUNIT1   REFDRAIN   REFGATE    VCM        VCM  sky130_fd_pr__nfet_01v8 W=5.375 L=0.5   ad=1.559 as=1.559 pd=11.33  ps=11.33
XREFUNIT2   REFDRAIN   REFGATE    VCM        VCM  sky130_fd_pr__nfet_01v8 W=5.375 L=0.5   ad=1.559 as=1.559 pd=11.33  ps=11.33
XREFUNIT3   REFDRAIN   REFGATE    VCM        VCM  sky130_fd_pr__nfet_01v8 W=5.375 L=0.5   ad=1.559 as=1.559 pd=11.33  ps=11.33
XREFUNIT4   REFDRAIN   REFGATE    VCM        VCM  sky130_fd_pr__nfet_01v8 W=5.375 L=0.5   ad=1.559 as=1.559 pd=11.33  ps=11.33
XREFUNIT5   REFDRAIN   REFGATE    VCM        VCM  sky130_fd_pr__nfet_01v8 W=5.375 L=0.5   ad=1.559 as=1.559 pd=11.33  ps=11.33
XREFUNIT6   REFDRAIN   REFGATE    VCM        VCM  sky130_fd_pr__nfet_01v8 W=5.375 L=0.5   ad=1.559 as=1.559 pd=11.33  ps=11.33
XREFUNIT7   REFDRAIN   REFGATE    VCM        VCM  sky130_fd_pr__nfet_01v8 W=5.375 L=0.5   ad=1.559 as=1.559 pd=11.33  ps=11.33

* follower, wide for a low Vgs at ss, body at its source
XREFFOLLOW  VDD        REFDRAIN   REFGATE    REFGATE sky130_fd_pr__nfet_01v8 W=4  L=1     ad=1.16  as=1.16  pd=8.58   ps=8.58

* follower sink from VBN, 0.54 nA
XGATESINK0  REFGATE    VBN        GATESINK1  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
XGATESINK1  GATESINK1  VBN        GATESINK2  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
XGATESINK2  GATESINK2  VBN        GATESINK3  VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
XGATESINK3  GATESINK3  VBN        VSS        VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58

* The drain node is the loop's dominant pole: 200 fF puts its unity gain
* near 0.6 kHz, below the follower's pole with the gate load.
XCREFDRAIN  REFDRAIN   VSS        sky130_fd_pr__cap_mim_m3_1 W=9.85  L=9.85
XCREFGATE   REFGATE    VCM        sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* XP path, two reference units in series for 1/16 of the reference
XRESP0      XP         REFGATE    RESP1      VCM  sky130_fd_pr__nfet_01v8 W=5.375 L=0.5   ad=1.559 as=1.559 pd=11.33  ps=11.33
XRESP1      RESP1      REFGATE    VCM        VCM  sky130_fd_pr__nfet_01v8 W=5.375 L=0.5   ad=1.559 as=1.559 pd=11.33  ps=11.33

* XN path, 1/26 of the XP path's conductance for the same time constant,
* small so that its channel capacitance stays far below Cf; a larger path
* acts as an RC line that adds to the feedback capacitance. The p-well sits
* at XN, since a well at VCM drew 0.1 pA of junction leakage through the
* path at ff and held VOAMP 46 mV above XN. At ff the junctions' zero-bias
* conductance still adds to the path's and sets the corner.
XRESN0      VOAMP      VOGATE     RESN1      VOAMP sky130_fd_pr__nfet_01v8 W=0.42 L=8      ad=0.122 as=0.122 pd=1.42   ps=1.42
XRESN1      RESN1      VOGATE     XN         VOAMP sky130_fd_pr__nfet_01v8 W=0.42 L=8      ad=0.122 as=0.122 pd=1.42   ps=1.42

* ---------------------------------------------------------------------------
* XN path gate, referenced to VOAMP
* ---------------------------------------------------------------------------

* A gate held one reference Vgs above VCM lets the XN path conduct
* exponentially whenever VOAMP falls below XN, which each carrier chip does,
* and only its twin current the other way. The path then rectified the
* packet and walked VOAMP's idle level into the top rail within one packet
* at ss, and a strong burst left VOAMP 70 mV high after 20 ms. This gate
* sits one reference Vgs above VOAMP instead, so the path carries at most
* its twin current while the carrier pulls VOAMP down and returns any
* excursion above idle exponentially. The loop copies the one above with
* its reference units on VOAMP, and both capacitors return to VOAMP so that
* the gate follows VOAMP's chip edges.

* mirror output, six units in series for 1/24 of the input
XVOCOPY0    VOCOPY1    REFMIRROR  VDD        VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XVOCOPY1    VOCOPY2    REFMIRROR  VOCOPY1    VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XVOCOPY2    VOCOPY3    REFMIRROR  VOCOPY2    VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XVOCOPY3    VOCOPY4    REFMIRROR  VOCOPY3    VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XVOCOPY4    VOCOPY5    REFMIRROR  VOCOPY4    VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XVOCOPY5    VODRAIN    REFMIRROR  VOCOPY5    VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58

* reference, eight units in parallel, source and body at VOAMP
XVOUNIT0    VODRAIN    VOGATE     VOAMP      VOAMP sky130_fd_pr__nfet_01v8 W=5.375 L=0.5  ad=1.559 as=1.559 pd=11.33  ps=11.33
XVOUNIT1    VODRAIN    VOGATE     VOAMP      VOAMP sky130_fd_pr__nfet_01v8 W=5.375 L=0.5  ad=1.559 as=1.559 pd=11.33  ps=11.33
XVOUNIT2    VODRAIN    VOGATE     VOAMP      VOAMP sky130_fd_pr__nfet_01v8 W=5.375 L=0.5  ad=1.559 as=1.559 pd=11.33  ps=11.33
XVOUNIT3    VODRAIN    VOGATE     VOAMP      VOAMP sky130_fd_pr__nfet_01v8 W=5.375 L=0.5  ad=1.559 as=1.559 pd=11.33  ps=11.33
XVOUNIT4    VODRAIN    VOGATE     VOAMP      VOAMP sky130_fd_pr__nfet_01v8 W=5.375 L=0.5  ad=1.559 as=1.559 pd=11.33  ps=11.33
XVOUNIT5    VODRAIN    VOGATE     VOAMP      VOAMP sky130_fd_pr__nfet_01v8 W=5.375 L=0.5  ad=1.559 as=1.559 pd=11.33  ps=11.33
XVOUNIT6    VODRAIN    VOGATE     VOAMP      VOAMP sky130_fd_pr__nfet_01v8 W=5.375 L=0.5  ad=1.559 as=1.559 pd=11.33  ps=11.33
XVOUNIT7    VODRAIN    VOGATE     VOAMP      VOAMP sky130_fd_pr__nfet_01v8 W=5.375 L=0.5  ad=1.559 as=1.559 pd=11.33  ps=11.33

* follower and its sink from VBN, as above
XVOFOLLOW   VDD        VODRAIN    VOGATE     VOGATE sky130_fd_pr__nfet_01v8 W=4  L=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
XVOSINK0    VOGATE     VBN        VOSINK1    VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
XVOSINK1    VOSINK1    VBN        VOSINK2    VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
XVOSINK2    VOSINK2    VBN        VOSINK3    VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
XVOSINK3    VOSINK3    VBN        VSS        VSS  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29  as=0.29  pd=2.58   ps=2.58

* loop capacitors on VOAMP
XCVODRAIN   VODRAIN    VOAMP      sky130_fd_pr__cap_mim_m3_1 W=9.85  L=9.85
XCVOGATE    VOGATE     VOAMP      sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* Supply-ramp coupling leaves XP up to 0.3 V above VCM, the direction in
* which the nfet paths carry only their twin current, so they would take
* about 100 ms to return it. The pull-ups hold both path gates at VDD for
* the first 3 ms, both paths conduct in either direction, and the OTA
* settles as a follower; STARTED then rises and releases the gates slowly.
* Running, the copy holds STARTED at VDD and the pull-ups are off.
XSTARTCOPY  STARTED    REFMIRROR  VDD        VDD  sky130_fd_pr__pfet_01v8 W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58
XCSTART     STARTED    VSS        sky130_fd_pr__cap_mim_m3_1 W=14    L=14
XSTARTPULL  REFGATE    STARTED    VDD        VDD  sky130_fd_pr__pfet_01v8 W=0.42  L=1     ad=0.122 as=0.122 pd=1.42   ps=1.42
XSTARTVO    VOGATE     STARTED    VDD        VDD  sky130_fd_pr__pfet_01v8 W=0.42  L=1     ad=0.122 as=0.122 pd=1.42   ps=1.42

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

cw_xn    XN    VSS 2f
cw_xp    XP    VSS 2f
cw_mir   MIR   VSS 1f
cw_tail  TAIL  VSS 1f
cw_voamp VOAMP VSS 3f

.ends

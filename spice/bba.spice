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

* pseudo-resistors, back-to-back diode-connected pfets
XPRN1  MIDN  MIDN  VOAMP VOAMP sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRN2  MIDN  MIDN  XN    XN    sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRP1  MIDP  MIDP  VCM   VCM   sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRP2  MIDP  MIDP  XP    XP    sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

cw_xn    XN    VSS 2f
cw_xp    XP    VSS 2f
cw_mir   MIR   VSS 1f
cw_tail  TAIL  VSS 1f
cw_voamp VOAMP VSS 3f

.ends

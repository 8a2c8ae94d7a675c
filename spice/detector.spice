* ---------------------------------------------------------------------------
* detector.spice  Differential zero-current ladders with replica gate bias
* ---------------------------------------------------------------------------

.subckt detector RF VCM IREP VBN VEDP VEDN VSS

* ---------------------------------------------------------------------------
* Drawn core
* ---------------------------------------------------------------------------

xladder   VCM VG IREP p_rf1 p_g1 p_dc1 p_rf2 p_g2 VEDP
+         n_rf1 n_g1 n_dc1 n_rf2 n_g2 VEDN VSS ladder

* ---------------------------------------------------------------------------
* VG filter
* ---------------------------------------------------------------------------

* about 20 kHz with the replica's 1/gm
xvg_r     IREP VG  VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
xvg_c     VG   VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xvcm_c    VCM  VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ---------------------------------------------------------------------------
* Pump capacitors, 4 pF a node
* ---------------------------------------------------------------------------

* The RF-side pumps use the second MIM, whose metal4 bottom plate loads the
* pin with 23 fF to substrate against 32 fF for a metal3 plate.
xpump_p1  RF    p_rf1 sky130_fd_pr__cap_mim_m3_2 w=44.57 l=44.57
xpump_p2  RF    p_rf2 sky130_fd_pr__cap_mim_m3_2 w=44.57 l=44.57
xpump_n1  RF    n_rf1 sky130_fd_pr__cap_mim_m3_2 w=44.57 l=44.57
xpump_n2  RF    n_rf2 sky130_fd_pr__cap_mim_m3_2 w=44.57 l=44.57
xhold_p1  p_dc1 VSS   sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xhold_p2  VEDP  VSS   sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xhold_n1  n_dc1 VSS   sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xhold_n2  VEDN  VSS   sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* ---------------------------------------------------------------------------
* Gate coupling
* ---------------------------------------------------------------------------

* 100 fF against about 20 fF of weak-inversion gate load
xgate_p1  RF    p_g1  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xgate_p2  RF    p_g2  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xgate_n1  RF    n_g1  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xgate_n2  RF    n_g2  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ---------------------------------------------------------------------------
* Coupled-gate bias
* ---------------------------------------------------------------------------

* Each coupled gate returns to VG through two subthreshold pfets whose gate
* sits one reference Vsg below IREP. They are the reference diode's twins,
* so each path is near 40 MOhm at every corner and temperature: about 4 us
* with the gate cap, far above gmin. The carrier's rectified shift of the
* gate then settles within the front-end bench, as it does in silicon.

* reference diode, the pseudo devices' twin
xgb_d     VPB   VPB   IREP  IREP sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference sink from VBN; the PTAT block's IREP copy is widened by the same
* current, so the replica keeps its 10 nA
xgb_s1    VPB   VBN   gbs   VSS  sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgb_s2    gbs   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pseudo-resistors, two devices in series a gate
xbias_p1a p_g1  VPB   gm_p1 VG   sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbias_p1b gm_p1 VPB   VG    VG   sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbias_p2a p_g2  VPB   gm_p2 VG   sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbias_p2b gm_p2 VPB   VG    VG   sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbias_n1a n_g1  VPB   gm_n1 VG   sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbias_n1b gm_n1 VPB   VG    VG   sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbias_n2a n_g2  VPB   gm_n2 VG   sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbias_n2b gm_n2 VPB   VG    VG   sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* Wire and plate loads
* ---------------------------------------------------------------------------

* metal4 bottom plates of the pump capacitors, 1990 um2 and 178 um each
cw_plate_p1 p_rf1 VSS 23f
cw_plate_p2 p_rf2 VSS 23f
cw_plate_n1 n_rf1 VSS 23f
cw_plate_n2 n_rf2 VSS 23f
cw_rf       RF    VSS 5f
cw_vg       VG    VSS 3f
cw_vedp     VEDP  VSS 2f
cw_vedn     VEDN  VSS 2f

.ends

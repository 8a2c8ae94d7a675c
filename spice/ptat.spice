* ---------------------------------------------------------------------------
* ptat.spice  Subthreshold PTAT reference with start-up
* ---------------------------------------------------------------------------

.subckt ptat VDD VSS VCM VBN VBP IREP

* ---------------------------------------------------------------------------
* Core, K = 8
* ---------------------------------------------------------------------------

* unit diode, 10 nA, sets VBN for the whole chip
xcore_n1  VBN   VBN VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* K device, eight units sharing the degeneration
xcore_k1  VBP   VBN nsrc  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_k2  VBP   VBN nsrc  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_k3  VBP   VBN nsrc  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_k4  VBP   VBN nsrc  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_k5  VBP   VBN nsrc  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_k6  VBP   VBN nsrc  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_k7  VBP   VBN nsrc  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_k8  VBP   VBN nsrc  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet mirror at sixteen units' area, W and L four times a unit's, for a
* quarter of a unit's threshold spread
xcore_p1  VBN   VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_p2  VBP   VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Degeneration, 7.06 MOhm of res_high_po in ten segments
* ---------------------------------------------------------------------------

* The K device's source rises by I R, so its threshold rises too and I R is
* the gate-voltage difference over (1 + dVth/dVsb), not n Vt ln K.
xres1     nsrc  nres1 VSS sky130_fd_pr__res_high_po w=0.35 l=707.3
xres2     nres1 nres2 VSS sky130_fd_pr__res_high_po w=0.35 l=707.3
xres3     nres2 nres3 VSS sky130_fd_pr__res_high_po w=0.35 l=707.3
xres4     nres3 nres4 VSS sky130_fd_pr__res_high_po w=0.35 l=707.3
xres5     nres4 nres5 VSS sky130_fd_pr__res_high_po w=0.35 l=707.3
xres6     nres5 nres6 VSS sky130_fd_pr__res_high_po w=0.35 l=707.3
xres7     nres6 nres7 VSS sky130_fd_pr__res_high_po w=0.35 l=707.3
xres8     nres7 nres8 VSS sky130_fd_pr__res_high_po w=0.35 l=707.3
xres9     nres8 nres9 VSS sky130_fd_pr__res_high_po w=0.35 l=707.3
xres10    nres9 VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=707.3

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

* replica current and the detector's gate-bias sink, 11.8 nA
xirep     IREP  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=5.1 l=16 ad=1.479 as=1.479 pd=10.78 ps=10.78

* VCM, one mirror copy into a long diode that also sinks the replica current
xvcm_p    VCM   VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcm_n    VCM   VCM VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* The MIM cap holds nstart near VDD during any ramp and the off pfet's leak
* keeps it there at DC, so the kick device pulls VBP down until VBN rises
* and the sense device discharges nstart. Running, it draws only leakage.
xstart_c  VDD   nstart sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xstart_up nstart VDD VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_sn nstart VBN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_k  VBP   nstart VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

cw_vbn    VBN   VSS 3f
cw_vbp    VBP   VSS 3f
cw_nsrc   nsrc  VSS 4f
cw_nstart nstart VSS 1f

.ends

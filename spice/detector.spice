* ---------------------------------------------------------------------------
* detector.spice  Differential zero-current ladders with replica gate bias
* ---------------------------------------------------------------------------

.subckt detector RF VCM IREP VEDP VEDN VSS

* ---------------------------------------------------------------------------
* Replica and gate bias
* ---------------------------------------------------------------------------

* one unit, source at VCM and body at VSS like every ladder device
xreplica  IREP IREP VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VG filter, about 20 kHz with the replica's 1/gm
xvg_r     IREP VG  VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
xvg_c     VG   VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xvcm_c    VCM  VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ---------------------------------------------------------------------------
* Rising ladder, VEDP
* ---------------------------------------------------------------------------

* Each stage pairs a device with its gate held at VG and one whose gate
* follows RF through a MIM cap. Two gate-held devices alone rectify nothing
* in the kit's symmetric model, since the two shifts cancel.
xp_fix1   VCM  VG     p_rf1 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xp_rf1    p_rf1 p_g1  p_dc1 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xp_fix2   p_dc1 VG    p_rf2 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xp_rf2    p_rf2 p_g2  VEDP  VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46

* ---------------------------------------------------------------------------
* Falling ladder, VEDN
* ---------------------------------------------------------------------------

* same stages with the two devices swapped
xn_rf1    VCM  n_g1   n_rf1 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xn_fix1   n_rf1 VG    n_dc1 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xn_rf2    n_dc1 n_g2  n_rf2 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xn_fix2   n_rf2 VG    VEDN  VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46

* ---------------------------------------------------------------------------
* Pump capacitors, 4 pF a node
* ---------------------------------------------------------------------------

xpump_p1  RF    p_rf1 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xpump_p2  RF    p_rf2 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xpump_n1  RF    n_rf1 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xpump_n2  RF    n_rf2 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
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

* Off pfets with gate, source and body at VG bias the coupled gates. Their
* junctions then see VG, so the solver's gmin cannot pull the gates away.
xbias_p1  p_g1  VG VG VG sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbias_p2  p_g2  VG VG VG sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbias_n1  n_g1  VG VG VG sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbias_n2  n_g2  VG VG VG sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Wire and plate loads
* ---------------------------------------------------------------------------

* Bottom plates of the pump capacitors at the RF nodes, 2000 um2 each.
cw_plate_p1 p_rf1 VSS 30f
cw_plate_p2 p_rf2 VSS 30f
cw_plate_n1 n_rf1 VSS 30f
cw_plate_n2 n_rf2 VSS 30f
cw_rf       RF    VSS 5f
cw_vg       VG    VSS 3f
cw_vedp     VEDP  VSS 2f
cw_vedn     VEDN  VSS 2f

.ends

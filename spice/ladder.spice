* ---------------------------------------------------------------------------
* ladder.spice  Detector ladders and replica, the drawn core
* ---------------------------------------------------------------------------

.subckt ladder VCM VG IREP P_RF1 P_G1 P_DC1 P_RF2 P_G2 VEDP
+ N_RF1 N_G1 N_DC1 N_RF2 N_G2 VEDN VSS

* ---------------------------------------------------------------------------
* Replica
* ---------------------------------------------------------------------------

* Six strings of six units in series give the W/L of one unit with the area
* of 36, so the replica's threshold error on VG is averaged over 36 draws.
* Every unit has its source side toward VCM and its body at VSS, like the
* ladder devices.
xrep_00  IREP    IREP   rep_01  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_01  rep_01  IREP   rep_02  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_02  rep_02  IREP   rep_03  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_03  rep_03  IREP   rep_04  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_04  rep_04  IREP   rep_05  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_05  rep_05  IREP   VCM     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_10  IREP    IREP   rep_11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_11  rep_11  IREP   rep_12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_12  rep_12  IREP   rep_13  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_13  rep_13  IREP   rep_14  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_14  rep_14  IREP   rep_15  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_15  rep_15  IREP   VCM     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_20  IREP    IREP   rep_21  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_21  rep_21  IREP   rep_22  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_22  rep_22  IREP   rep_23  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_23  rep_23  IREP   rep_24  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_24  rep_24  IREP   rep_25  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_25  rep_25  IREP   VCM     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_30  IREP    IREP   rep_31  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_31  rep_31  IREP   rep_32  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_32  rep_32  IREP   rep_33  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_33  rep_33  IREP   rep_34  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_34  rep_34  IREP   rep_35  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_35  rep_35  IREP   VCM     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_40  IREP    IREP   rep_41  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_41  rep_41  IREP   rep_42  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_42  rep_42  IREP   rep_43  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_43  rep_43  IREP   rep_44  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_44  rep_44  IREP   rep_45  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_45  rep_45  IREP   VCM     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_50  IREP    IREP   rep_51  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_51  rep_51  IREP   rep_52  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_52  rep_52  IREP   rep_53  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_53  rep_53  IREP   rep_54  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_54  rep_54  IREP   rep_55  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_55  rep_55  IREP   VCM     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Rising ladder, VEDP
* ---------------------------------------------------------------------------

* Each stage pairs a device with its gate held at VG and one whose gate
* follows RF through a MIM cap. Two gate-held devices alone rectify nothing
* in the kit's symmetric model, since the two shifts cancel.
xp_fix1   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xp_rf1    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xp_fix2   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xp_rf2    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46

* ---------------------------------------------------------------------------
* Falling ladder, VEDN
* ---------------------------------------------------------------------------

* same stages with the two devices swapped
xn_rf1    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xn_fix1   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xn_rf2    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46
xn_fix2   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46

.ends

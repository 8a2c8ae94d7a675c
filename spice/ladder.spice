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
* in the kit's symmetric model, since the two shifts cancel. Every device is
* 32 fingers of the replica unit, listed one by one as drawn: the kit scales
* its corner shifts with an instance's whole W, so one W=13.44 instance
* would not track the W=0.42 replica over the corners.
xp_fix1_0   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_1   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_2   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_3   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_4   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_5   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_6   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_7   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_8   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_9   VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_10  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_11  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_12  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_13  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_14  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_15  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_16  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_17  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_18  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_19  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_20  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_21  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_22  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_23  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_24  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_25  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_26  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_27  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_28  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_29  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_30  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix1_31  VCM    VG    P_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_0    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_1    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_2    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_3    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_4    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_5    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_6    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_7    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_8    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_9    P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_10   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_11   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_12   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_13   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_14   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_15   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_16   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_17   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_18   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_19   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_20   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_21   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_22   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_23   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_24   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_25   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_26   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_27   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_28   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_29   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_30   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf1_31   P_RF1  P_G1  P_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_0   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_1   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_2   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_3   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_4   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_5   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_6   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_7   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_8   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_9   P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_10  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_11  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_12  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_13  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_14  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_15  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_16  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_17  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_18  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_19  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_20  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_21  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_22  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_23  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_24  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_25  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_26  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_27  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_28  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_29  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_30  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_fix2_31  P_DC1  VG    P_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_0    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_1    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_2    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_3    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_4    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_5    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_6    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_7    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_8    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_9    P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_10   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_11   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_12   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_13   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_14   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_15   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_16   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_17   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_18   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_19   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_20   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_21   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_22   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_23   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_24   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_25   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_26   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_27   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_28   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_29   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_30   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xp_rf2_31   P_RF2  P_G2  VEDP   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78

* ---------------------------------------------------------------------------
* Falling ladder, VEDN
* ---------------------------------------------------------------------------

* same stages with the two devices swapped
xn_rf1_0    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_1    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_2    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_3    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_4    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_5    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_6    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_7    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_8    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_9    VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_10   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_11   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_12   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_13   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_14   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_15   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_16   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_17   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_18   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_19   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_20   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_21   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_22   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_23   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_24   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_25   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_26   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_27   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_28   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_29   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_30   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf1_31   VCM    N_G1  N_RF1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_0   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_1   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_2   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_3   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_4   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_5   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_6   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_7   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_8   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_9   N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_10  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_11  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_12  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_13  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_14  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_15  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_16  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_17  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_18  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_19  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_20  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_21  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_22  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_23  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_24  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_25  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_26  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_27  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_28  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_29  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_30  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix1_31  N_RF1  VG    N_DC1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_0    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_1    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_2    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_3    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_4    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_5    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_6    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_7    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_8    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_9    N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_10   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_11   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_12   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_13   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_14   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_15   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_16   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_17   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_18   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_19   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_20   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_21   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_22   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_23   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_24   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_25   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_26   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_27   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_28   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_29   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_30   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_rf2_31   N_DC1  N_G2  N_RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_0   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_1   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_2   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_3   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_4   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_5   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_6   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_7   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_8   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_9   N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_10  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_11  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_12  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_13  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_14  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_15  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_16  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_17  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_18  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_19  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_20  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_21  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_22  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_23  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_24  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_25  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_26  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_27  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_28  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_29  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_30  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
xn_fix2_31  N_RF2  VG    VEDN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.78 ps=0.78

.ends

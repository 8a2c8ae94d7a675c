* two parallel groups, one swapped finger, one dummy and two caps
.subckt core A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=0.42 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=0.5
X3 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5
C0 A VSS 1.5f
C1 G B 0.25f
.ends core

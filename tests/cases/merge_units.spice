* two pixels' worth of units, written in Magic's form
.subckt part A B VDD VSS
X0 xp1_n1 xp1_n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X1 VSS xp1_n1 xp1_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.87 ps=6.87 w=2 l=8
X2 xp1_n2 xp1_n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X3 A B VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16
+ ps=8.58 w=4 l=16
X4 A B VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=292.32001 ps=2.30832k w=0.42 l=1
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=1
C0 A VSS 1.5e-15
C1 xp1_n1 xp1_n2 2e-17
.ends

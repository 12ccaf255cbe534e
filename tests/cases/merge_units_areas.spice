* the first unit of a group gives no areas, the second does
.subckt part A VSS
X0 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 A A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
.ends

* a comment line between a unit and its continuation, legal in ngspice
.subckt part A VSS
X0 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
* drain and source areas follow
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
X1 VSS A A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
.ends

* two cells in one file, each with one diode-connected unit on its own nets
.subckt left A VSS
X0 A A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
.ends
.subckt right A VSS
X0 A A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
.ends

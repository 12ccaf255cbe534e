* extracted slice8 and vfgen, reduced to their ports
.subckt slice8 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 HL HR EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7
+ EDGE8 TRIM0 TRIM1 TRIM2 TRIM3 VF VG VA VB VFL VBL VBH VDD VSS
X0 VDD PD1 PD1 VDD sky130_fd_pr__pfet_01v8 w=4 l=16
.ends slice8

.subckt vfgen IREF RANGE VF VG VA VB VFL VBL VBH VDD VSS
X0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
.ends vfgen

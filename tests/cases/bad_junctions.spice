* Junction check: bad cases
.subckt badj A B VDD VSS
* no junctions at all
XN1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
* PS of another width
XP1 A B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=2.58
* right for W 1
XN2 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* one finger's areas on a two-finger device
XN3 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58
.ends

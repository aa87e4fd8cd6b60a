* Case: a width with a unit suffix
.subckt garbled_width_case A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4u L=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
.ends

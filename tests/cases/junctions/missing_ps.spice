* Case: a line without its source perimeter
.subckt missing_ps_case A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.57 as=0.57 pd=4.57
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
.ends

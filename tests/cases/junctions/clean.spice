* Clean case: rule lines, a continued line and copies
.subckt clean_case A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=3 ad=1.14 as=1.14
+ pd=8.57 ps=8.57
XW Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=25.17 L=1 ad=3.5238 as=7.1735 pd=25.73 ps=51.48
.ends

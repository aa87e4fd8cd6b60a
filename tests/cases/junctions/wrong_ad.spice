* Case: a drain area that differs from the rule
.subckt wrong_ad_case A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.2 as=0.1197 pd=1.41 ps=1.41
.ends

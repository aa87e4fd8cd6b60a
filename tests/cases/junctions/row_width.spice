* Case: a mirror finger of another width
.subckt row_case IN OUT S B
XI1 S IN IN B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.14 as=0.14 pd=1.28 ps=1.28
XI2 IN IN S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.14 as=0.14 pd=1.28 ps=1.28
XO1 S IN OUT B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.14 as=0.14 pd=1.28 ps=1.28
XO2 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends

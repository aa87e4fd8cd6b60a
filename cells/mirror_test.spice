* PMOS mirror test instance
.subckt mirror_test IN OUT S B
XO1 S IN OUT B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XO2 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XO3 S IN OUT B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XO4 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XI5 S IN IN B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XI6 IN IN S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XO7 S IN OUT B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XO8 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XO9 S IN OUT B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XO10 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
.ends

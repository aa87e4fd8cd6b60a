* PMOS in an n-well ring test instance
.subckt ring_n_test IN OUT S VNW
XI1 S IN IN VNW sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.07 as=0.07 pd=0.78 ps=0.78
XI2 IN IN S VNW sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.07 as=0.07 pd=0.78 ps=0.78
XO1 S IN OUT VNW sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.07 as=0.07 pd=0.78 ps=0.78
XO2 OUT IN S VNW sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.07 as=0.07 pd=0.78 ps=0.78
.ends

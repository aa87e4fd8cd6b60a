* PMOS in an n-well ring test instance
.subckt ring_n_test IN OUT S VNW
XI1 S IN IN VNW sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
XI2 IN IN S VNW sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
XO1 S IN OUT VNW sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
XO2 OUT IN S VNW sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
.ends

* NMOS in a p-tap ring test instance
.subckt ring_p_test IN OUT S VSUB
XI1 S IN IN VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
XI2 IN IN S VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
XO1 S IN OUT VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
XO2 OUT IN S VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
.ends

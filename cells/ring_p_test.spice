* NMOS in a p-tap ring test instance
.subckt ring_p_test IN OUT S VSUB
XI1 S IN IN VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.07 as=0.07 pd=0.78 ps=0.78
XI2 IN IN S VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.07 as=0.07 pd=0.78 ps=0.78
XO1 S IN OUT VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.07 as=0.07 pd=0.78 ps=0.78
XO2 OUT IN S VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.07 as=0.07 pd=0.78 ps=0.78
.ends

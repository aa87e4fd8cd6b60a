* NMOS matched pair test instance
.subckt pair_test DA DB GA GB S B
XA1 S GA DA B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XA2 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XB1 S GB DB B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XB2 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XB3 S GB DB B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XB4 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XA3 S GA DA B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
XA4 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
.ends

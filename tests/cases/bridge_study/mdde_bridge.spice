* Bridge case of the width copies
.include gates.spice
.include flip_driver.spice

.subckt bridge_case LX LY GA GB VP VN
XSA LX GA VP VP sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 m=40 ad=3.5 as=3.6813 pd=25.28 ps=26.5445
XSB LY GB VN VN sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 m=40 ad=3.5 as=3.6813 pd=25.28 ps=26.5445
XSAMPLE LX GA VP VP sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 m=2 ad=1 as=1 pd=1 ps=1
.ends

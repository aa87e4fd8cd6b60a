* Diode-connected NMOS and PMOS test instance
.subckt diode_test DN SN VSUB DP SP VNW
XN1 DN DN SN VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=0.7 as=1.0625 pd=5.28 ps=7.925
XN2 SN DN DN VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=1.0625 as=0.7 pd=7.925 ps=5.28
XN3 DN DN SN VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=0.7 as=1.0625 pd=5.28 ps=7.925
XN4 SN DN DN VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=1.0625 as=0.7 pd=7.925 ps=5.28
XP1 DP DP SP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=1.4 as=1.8833 pd=10.28 ps=13.71
XP2 SP DP DP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=1.8833 as=1.4 pd=13.71 ps=10.28
XP3 DP DP SP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=1.4 as=1.8833 pd=10.28 ps=13.71
XP4 SP DP DP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=1.8833 as=1.4 pd=13.71 ps=10.28
XP5 DP DP SP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=1.4 as=1.8833 pd=10.28 ps=13.71
XP6 SP DP DP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=1.8833 as=1.4 pd=13.71 ps=10.28
.ends

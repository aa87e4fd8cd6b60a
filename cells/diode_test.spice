* Diode-connected NMOS and PMOS test instance
.subckt diode_test DN SN VSUB DP SP VNW
XN1 DN DN SN VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
XN2 SN DN DN VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
XN3 DN DN SN VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
XN4 SN DN DN VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
XP1 DP DP SP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XP2 SP DP DP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XP3 DP DP SP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XP4 SP DP DP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XP5 DP DP SP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XP6 SP DP DP VNW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
.ends

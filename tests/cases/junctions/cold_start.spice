* Case: a cold-start junction whose source side is left at zero
.subckt cold_start_case X VSS
XDC X VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=100 pd=40 as=0 ps=0
.ends

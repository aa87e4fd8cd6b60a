* Case: a switch finger written the other way round without swapping its sizes
.subckt switch_case D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=0.7 as=1.425 pd=5.28 ps=10.57
XM2 S G D B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=0.7 as=1.425 pd=5.28 ps=10.57
.ends

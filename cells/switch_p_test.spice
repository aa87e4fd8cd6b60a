* PMOS power switch test instance
.subckt switch_p_test D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XM2 S G D B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XM4 S G D B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XM5 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XM6 S G D B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XM7 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XM8 S G D B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
.ends

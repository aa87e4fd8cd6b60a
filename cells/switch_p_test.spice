* PMOS power switch test instance
.subckt switch_p_test D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.05 as=2.4125 pd=10.41 ps=12.9825
XM2 S G D B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.4125 as=2.05 pd=12.9825 ps=10.41
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.05 as=2.4125 pd=10.41 ps=12.9825
XM4 S G D B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.4125 as=2.05 pd=12.9825 ps=10.41
XM5 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.05 as=2.4125 pd=10.41 ps=12.9825
XM6 S G D B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.4125 as=2.05 pd=12.9825 ps=10.41
XM7 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.05 as=2.4125 pd=10.41 ps=12.9825
XM8 S G D B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.4125 as=2.05 pd=12.9825 ps=10.41
.ends

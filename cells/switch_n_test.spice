* NMOS power switch test instance
.subckt switch_n_test D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=2 as=2.1813 pd=5.8 ps=7.1225
XM2 S G D B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=2.1813 as=2 pd=7.1225 ps=5.8
XM3 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=2 as=2.1813 pd=5.8 ps=7.1225
XM4 S G D B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=2.1813 as=2 pd=7.1225 ps=5.8
XM5 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=2 as=2.1813 pd=5.8 ps=7.1225
XM6 S G D B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=2.1813 as=2 pd=7.1225 ps=5.8
XM7 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=2 as=2.1813 pd=5.8 ps=7.1225
XM8 S G D B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=2.1813 as=2 pd=7.1225 ps=5.8
.ends

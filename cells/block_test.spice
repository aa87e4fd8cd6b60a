* Device rows, channel and cold-start junction test instance
.subckt block_test A B Y Z VDD VSS D W
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XNA Z A M VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XNB M B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPA Z A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPB Z B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDC D W W W sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=100 as=2.85 pd=40 ps=20.57
.ends

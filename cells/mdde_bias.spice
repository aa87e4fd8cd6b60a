* MDDE bias
.subckt mdde_bias VRECT_A VSUB PB NB
XR1 VRECT_A VSUB R1 VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XR2 R1 VSUB R2 VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XR3 R2 VSUB R3 VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XR4 R3 VSUB R4 VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XR5 R4 VSUB R5 VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XR6 R5 VSUB R6 VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XR7 R6 VSUB R7 VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XR8 R7 VSUB R8 VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XR9 R8 VSUB R9 VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XR10 R9 VSUB NB VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XNR NB NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNP PB NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XPP PB PB VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
.ends

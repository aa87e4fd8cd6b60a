* Two levels of m above a PMOS
.subckt case_top VP VRECT_A
XA VP VRECT_A case_middle m=2
.ends
.subckt case_middle X VRECT_A
XB X VRECT_A case_leaf m=3
.ends
.subckt case_leaf X VRECT_A
XM1 X G VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=4 ad=0.5 as=0.25 pd=3 ps=2
.ends

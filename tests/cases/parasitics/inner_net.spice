* A drain on an inner net, and a device with both sides inside in an unmapped well
.subckt case_top VP VRECT_A
XE VP VRECT_A case_element
.ends
.subckt case_element X VRECT_A
XM1 INNER G X VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.25 pd=3 ps=2
XM2 N1 G N2 HIDDEN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.25 pd=3 ps=2
.ends

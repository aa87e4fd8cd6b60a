* P-type MDDE
.subckt mdde_p X VRECT VSUB VRECT_A CLK NB
* main transistor on the switched well
XMP X G VRECT WELL sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=6 ad=5 as=5 pd=21 ps=21
* well switch to the higher of X and VRECT, and to VRECT while the main is on
XWA WELL VRECT X WELL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XWB WELL X VRECT WELL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XWG WELL G VRECT WELL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
* cold-start junction, the drain of a gated device in an isolated p-well on X
XDC VRECT X X X sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=100 pd=40 as=0 ps=0
* sense reference
XSR VB NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=16
XMB VB VB VRECT VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 m=16
* set comparator, 1/64 of the reference width, so it trips about 4 nVt forward
XSS D1 NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=16
XM1 D1 VB X VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4
* release comparator, 12 of the 16 reference units, so it trips a few mV forward
XSF D2 NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=16
XM2 D2 VB X VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 m=12
* set and release logic
XI1 D1 SETB VRECT_A VSUB mdde_schmitt
XI3 D2 FWB VRECT_A VSUB mdde_schmitt
XG1 CLK FWB RSTB VRECT_A VSUB mdde_nor2
* reset-dominant latch, OFF high while the main is off
XL SETB RSTB ON OFF OFF VRECT_A VSUB mdde_latch_nand
XDR OFF GD VRECT_A VSUB mdde_inv
* main gate driver
*
* The gate has no keeper. The set device is its only pull-down and the pull-off
* through the series diode its only pull-up, so an opened diode leaves the gate
* floating low. The set current is a bias unit, so the gate ramps over
* microseconds and the set comparator stays tripped until the latch has settled.
XSL SL NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=16
XSET G GD SL VSUB sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XPO Q GD VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XDS G G Q Q sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
* gate held off without supply
XHO G VRECT_A WELL WELL sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
.ends

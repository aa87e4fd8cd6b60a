* P-type MDDE
.subckt mdde_p X VRECT VSUB VRECT_A CLK NB
* main transistor on the switched well
XMP X G VRECT WELL sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=6 ad=1.4 as=1.8833 pd=10.28 ps=13.71
* well switch to the higher of X and VRECT, and to VRECT while the main is on
XWA WELL VRECT X WELL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57
XWB WELL X VRECT WELL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57
XWG WELL G VRECT WELL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57
* cold-start junction, the drain of a gated device in an isolated p-well on X
XDC VRECT X X X sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=100 pd=40 as=2.85 ps=20.57
* sense reference
XSR VB NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=16 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMB VB VB VRECT VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 m=16 ad=0.28 as=0.3162 pd=2.28 ps=2.5662
* set comparator, 1/64 of the reference width, so it trips about 4 nVt forward
XSS D1 NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=16 ad=1.14 as=1.14 pd=8.57 ps=8.57
XM1 D1 VB X VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
* release comparator, 12 of the 16 reference units, so it trips a few mV forward
XSF D2 NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=16 ad=1.14 as=1.14 pd=8.57 ps=8.57
XM2 D2 VB X VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 m=12 ad=0.28 as=0.3283 pd=2.28 ps=2.6617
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
XSL SL NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=16 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSET G GD SL VSUB sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
XPO Q GD VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
XDS G G Q Q sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
* gate held off without supply
XHO G VRECT_A WELL WELL sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.ends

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
XI2 SETB SET VRECT_A VSUB mdde_inv
XI3 D2 FWB VRECT_A VSUB mdde_schmitt
XG1 CLK FWB RSTB VRECT_A VSUB mdde_nor2
* main gate latch
*
* The pull-off leaves the gate a diode drop below VRECT_A, so the latch inverter
* trips low.
XSET G SET VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XI5P GB G VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
XI5N GB G VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2
XKP G GB VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XKN G GB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
* pull-off through the series diode, a diode-connected device
XPO Q RSTB VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XDS G G Q Q sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
* gate held off without supply
XHO G VRECT_A WELL WELL sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
.ends

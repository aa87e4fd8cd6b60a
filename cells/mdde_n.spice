* N-type MDDE
.subckt mdde_n X VSS VSUB VRECT_A CLK PB
* main transistor
XMN X G VSS VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 m=4 ad=0.7 as=1.0625 pd=5.28 ps=7.925
* cold-start junction, the drain of a gated device in an isolated p-well on VSS
*
* The kit's junction diode models carry a series resistance of 981e-12 ohm. Placed
* between two nodes near VRECT, such a diode showed tens of uA at 20 mV of reverse
* bias, and another value under the other matrix solver, so the junction is drawn
* as the drain of a device held off.
XDC X VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=100 pd=40 as=2.85 ps=20.57
* sense reference
XSR VB PB VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMB VB VB VSS VSUB sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 m=16 ad=0.28 as=0.3162 pd=2.28 ps=2.5662
* set comparator, 1/64 of the reference width, so it trips about 4 nVt forward
XSS D1 PB VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 ad=1.14 as=1.14 pd=8.57 ps=8.57
XM1 D1 VB X VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
* release comparator, 12 of the 16 reference units, so it trips a few mV forward
XSF D2 PB VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 ad=1.14 as=1.14 pd=8.57 ps=8.57
XM2 D2 VB X VSUB sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 m=12 ad=0.28 as=0.3283 pd=2.28 ps=2.6617
* set and release logic
XI1 D1 SET VRECT_A VSUB mdde_schmitt
XI3 D2 FW VRECT_A VSUB mdde_schmitt
XI4 CLK CLKB VRECT_A VSUB mdde_inv
XG1 CLKB FW RST VRECT_A VSUB mdde_nand2
* reset-dominant latch, ON high while the main is on
XL SET RST ON OFF ON VRECT_A VSUB mdde_latch_nor
XDR ON GD VRECT_A VSUB mdde_inv
* main gate driver
*
* The gate has no keeper. The set device is its only pull-up and the pull-off
* through the series diode its only pull-down, so an opened diode leaves the
* gate floating high. The set current is a bias unit, so the gate ramps over
* microseconds and the set comparator stays tripped until the latch has settled.
XSL SL PB VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=16 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSET G GD SL VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDS G G P VSUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
XPO P GD VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
* gate held off without supply
XHO VSUB VRECT_A G G sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.ends

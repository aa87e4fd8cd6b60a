* MDDE bias-flip bridge
.include mdde_gates.spice
.include mdde_bias.spice
.include mdde_n.spice
.include mdde_p.spice
.include flip_driver.spice

.subckt mdde_bridge VP VN LX LY VRECT_P VRECT_N VSS_P VSS_N VSUB VRECT_A VSS_C CLK_A CLK_B
* elements, P-type to the VRECT pins and N-type from the VSS pins
XPP VP VRECT_P VSUB VRECT_A CLK NB mdde_p
XPN VN VRECT_N VSUB VRECT_A CLK NB mdde_p
XNP VP VSS_P VSUB VRECT_A CLK PB mdde_n
XNN VN VSS_N VSUB VRECT_A CLK PB mdde_n
XBIAS VRECT_A VSUB PB NB mdde_bias
* release every element at both flips
XCLKN CLK_A CLK_B CLKN VRECT_A VSUB mdde_nor2
XCLK CLKN CLK VRECT_A VSUB mdde_inv
* flip switches, each in an isolated p-well on its own terminal
*
* Each switch is one instance of one finger with the finger count and junction
* sizes that lieflip::power_switch draws for 1000 um of 25 um fingers.
XSA LX GA VP VP sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 m=40 ad=3.5 as=3.6813 pd=25.28 ps=26.5445
XSB LY GB VN VN sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 m=40 ad=3.5 as=3.6813 pd=25.28 ps=26.5445
XDA GA VP BOOT_A CLK_A VRECT_A VSUB PB NB flip_driver
XDB GB VN BOOT_B CLK_B VRECT_A VSUB PB NB flip_driver
* damping of the ring on LX and LY after each flip
XRDAMP LX LY VSUB sky130_fd_pr__res_high_po_1p41 L=45
.ends

* P-type MDDE test instance
.include mdde_gates.spice
.include mdde_bias.spice
.include mdde_p.spice

.subckt mdde_p_test X VRECT VSUB VRECT_A CLK
XEL X VRECT VSUB VRECT_A CLK NB mdde_p
XBIAS VRECT_A VSUB PB NB mdde_bias
.ends

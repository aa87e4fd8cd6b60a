* N-type MDDE test instance
.include mdde_gates.spice
.include mdde_bias.spice
.include mdde_n.spice

.subckt mdde_n_test X VSS VSUB VRECT_A CLK
XEL X VSS VSUB VRECT_A CLK PB mdde_n
XBIAS VRECT_A VSUB PB NB mdde_bias
.ends

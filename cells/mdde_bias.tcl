# MDDE bias

# draw the mirror and half of the resistor chain below the channel
lassign [lieflip::device_row -type nfet_g5v0d10v5 -name mdde_bias_n -devices {
    {name XNR w 4 l 4 d NB g NB s VSUB}
    {name XNP w 4 l 4 d PB g NB s VSUB}
}] nmos nmos_stubs
lassign [lieflip::device_row -type pfet_g5v0d10v5 -name mdde_bias_chain_low -devices {
    {name XR6 w 0.42 l 20 d R5 g VSUB s R6}
    {name XR7 w 0.42 l 20 d R6 g VSUB s R7}
    {name XR8 w 0.42 l 20 d R7 g VSUB s R8}
    {name XR9 w 0.42 l 20 d R8 g VSUB s R9}
    {name XR10 w 0.42 l 20 d R9 g VSUB s NB}
}] low low_stubs

# draw the other half and the PMOS load above it
lassign [lieflip::device_row -type pfet_g5v0d10v5 -name mdde_bias_chain_high -stubs metal3 -devices {
    {name XPP w 4 l 4 d PB g PB s VRECT_A}
    {name XR1 w 0.42 l 20 d VRECT_A g VSUB s R1}
    {name XR2 w 0.42 l 20 d R1 g VSUB s R2}
    {name XR3 w 0.42 l 20 d R2 g VSUB s R3}
    {name XR4 w 0.42 l 20 d R3 g VSUB s R4}
    {name XR5 w 0.42 l 20 d R4 g VSUB s R5}
}] high high_stubs

# join them through the channel
lieflip::block -name mdde_bias -ports {VRECT_A VSUB PB NB} \
    -bottom [list \
        [dict create kind p net VSUB members [list [list $nmos $nmos_stubs]]] \
        [dict create kind n net VRECT_A members [list [list $low $low_stubs]]]] \
    -top [list [dict create kind n net VRECT_A members [list [list $high $high_stubs]]]]

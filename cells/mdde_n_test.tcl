# N-type MDDE test instance

# draw the element and the bias in this session
foreach part {mdde_n mdde_bias} {
    if {[lsearch -exact [cellname list allcells] $part] < 0} {
        source [file join $root cells $part.tcl]
    }
}

# place the bias right of the element, its channel above the element's
lieflip::element_test mdde_n_test mdde_n mdde_bias {VSUB VRECT_A PB} {X VSS VSUB VRECT_A CLK}

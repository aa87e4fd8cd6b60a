# Device row, block, cold-start junction and switch member procs

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib lieflip.tcl]

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# run the full DRC over a flattened copy of a cell, as sign-off judges it
#
# Magic's own count of a hierarchy includes errors inside each subcell alone, such
# as a device row's missing well, which the ring around it mends.
proc flat_drc_errors {cell} {
    load $cell -silent
    flatten ${cell}_flat
    return [drc_errors ${cell}_flat]
}

# draw a row of one inverter's NMOS, with any device key replaced
proc sample_row {name args} {
    set device [dict merge {name XN w 0.42 l 2 d Y g A s VSS} $args]
    return [lieflip::device_row -type nfet_g5v0d10v5 -name $name -devices [list $device]]
}

# Device row parameters

test blocks-row-1.1 {a width below difftap.2 is refused} -body {
    refused sample_row blocks_row_narrow w 0.415
} -returnCodes error -match glob -result {*width of XN 0.415 um is below the 0.42 um of difftap.2*}

test blocks-row-1.2 {a width at difftap.2 is accepted} -body {
    lindex [sample_row blocks_row_narrowest w 0.42] 0
} -result blocks_row_narrowest

test blocks-row-1.3 {a gate length below hvpoly.13 is refused} -body {
    refused sample_row blocks_row_short l 0.495
} -returnCodes error -match glob -result {*gate length of XN 0.495 um is below the 0.5 um of hvpoly.13*}

test blocks-row-1.4 {a width past the latch-up reach of the ring is refused} -body {
    set width [format %.3f [expr {[lieflip::row_finger_max] + 0.005}]]
    refused sample_row blocks_row_wide w $width
} -returnCodes error -match glob -result {*width of XN * um is above * um*LU.2*}

test blocks-row-1.5 {a device without a gate net is refused} -body {
    refused lieflip::device_row -type nfet_g5v0d10v5 -name blocks_row_gateless \
        -devices {{name XN w 1 l 1 d Y s VSS}}
} -returnCodes error -match glob -result {*has no g*}

test blocks-row-1.6 {an unknown device key is refused} -body {
    refused sample_row blocks_row_key m 2
} -returnCodes error -match glob -result {*device key "m" is not one of*}

test blocks-row-1.7 {a finger count of zero is refused} -body {
    refused sample_row blocks_row_fingers nf 0
} -returnCodes error -match glob -result {*finger count of XN must be a whole number of 1 or more, not "0"*}

test blocks-row-1.8 {a long drain on two fingers is refused} -body {
    refused sample_row blocks_row_drain nf 2 drain_length 5
} -returnCodes error -match glob -result {*only a single-finger device can have a long drain*}

test blocks-row-1.9 {a device named twice is refused} -body {
    refused lieflip::device_row -type nfet_g5v0d10v5 -name blocks_row_twice \
        -devices {{name XN w 1 l 1 d Y g A s VSS} {name XN w 1 l 1 d Z g A s VSS}}
} -returnCodes error -match glob -result {*device XN is listed twice*}

test blocks-row-1.10 {stubs on metal2 are refused} -body {
    refused lieflip::device_row -type nfet_g5v0d10v5 -name blocks_row_metal2 -stubs metal2 \
        -devices {{name XN w 1 l 1 d Y g A s VSS}}
} -returnCodes error -match glob -result {*stubs must be metal1 or metal3, not "metal2"*}

test blocks-row-1.11 {a row without devices is refused} -body {
    refused lieflip::device_row -type nfet_g5v0d10v5 -name blocks_row_empty -devices {}
} -returnCodes error -match glob -result {*-devices is required*}

# Device row stubs

test blocks-row-2.1 {a two-finger device has a stub on each column and one on its gate} -body {
    lassign [lieflip::device_row -type nfet_g5v0d10v5 -name blocks_row_two \
        -devices {{name XN w 1 l 1 nf 2 d Y g A s VSS}}] cell stubs
    lmap stub $stubs {lrange $stub 0 1}
} -result {{A metal1} {VSS metal1} {Y metal1} {VSS metal1}}

test blocks-row-2.2 {the stubs of a row all end at the row's top} -body {
    lassign [lieflip::device_row -type pfet_g5v0d10v5 -name blocks_row_tops -stubs metal3 \
        -devices {{name XP w 4 l 1 d Y g A s VDD} {name XQ w 0.42 l 1 d Z g A s VDD}}] cell stubs
    set top [lindex [lieflip::cell_bbox $cell] 3]
    lsort -unique [lmap stub $stubs {expr {abs([lindex $stub 3] - $top) < 1e-6}}]
} -result 1

test blocks-row-2.3 {neighbouring metal3 stubs keep the metal3 spacing} -body {
    lassign [lieflip::device_row -type pfet_g5v0d10v5 -name blocks_row_pitch -stubs metal3 \
        -devices {{name XP w 1 l 0.5 nf 3 d Y g A s VDD} {name XQ w 1 l 0.5 d Z g A s VDD}}] cell stubs
    set xs [lsort -real [lmap stub $stubs {lindex $stub 2}]]
    set closest 1e9
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set closest [expr {min($closest, $b - $a)}]
    }
    expr {$closest >= 0.33 + 0.3 - 1e-6}
} -result 1

# Device row junctions, against a hand count of the drawn columns

test blocks-junctions-1.1 {a single finger has two end columns of 0.285 um} -body {
    dict get [lieflip::device_row_junctions {{name XN w 0.42 l 1 d Y g A s VSS}}] XN
} -result {ad 0.1197 as 0.1197 pd 1.41 ps 1.41}

test blocks-junctions-1.2 {two fingers share their middle drain column of 0.28 um} -body {
    dict get [lieflip::device_row_junctions {{name XN w 2 l 4 nf 2 d Y g A s VSS}}] XN
} -result {ad 0.28 as 0.57 pd 2.28 ps 4.57}

test blocks-junctions-1.3 {a long drain keeps its whole length} -body {
    dict get [lieflip::device_row_junctions {{name XDC w 10 l 0.5 d X g B s B drain_length 10}}] XDC
} -result {ad 100.0 as 2.85 pd 40.0 ps 20.57}

# Channel tracks

test blocks-tracks-1.1 {nets whose spans end 0.8 um apart share a track} -body {
    lassign [lieflip::channel_tracks [dict create A {0 1} B {1.8 3}] {}] tracks count
    list [dict get $tracks A] [dict get $tracks B] $count
} -result {0 0 1}

test blocks-tracks-1.2 {nets whose spans end 0.795 um apart take two tracks} -body {
    lassign [lieflip::channel_tracks [dict create A {0 1} B {1.795 3}] {}] tracks count
    list [dict get $tracks A] [dict get $tracks B] $count
} -result {0 1 2}

test blocks-tracks-1.3 {a net listed second in the spans still takes the left track first} -body {
    lassign [lieflip::channel_tracks [dict create B {1.8 3} A {0 1}] {}] tracks count
    list [dict get $tracks A] [dict get $tracks B] $count
} -result {0 0 1}

test blocks-tracks-1.4 {each port has a track of its own} -body {
    lassign [lieflip::channel_tracks [dict create A {0 1} P {5 6} B {1.8 3}] {P}] tracks count
    list [dict get $tracks P] [dict get $tracks A] [dict get $tracks B] $count
} -result {0 1 1 2}

# Block groups

# two single-device rows, one for each side of a block
proc sample_sides {prefix} {
    lassign [lieflip::device_row -type nfet_g5v0d10v5 -name ${prefix}_n \
        -devices {{name XN w 0.42 l 1 d Y g A s VSS}}] n n_stubs
    lassign [lieflip::device_row -type pfet_g5v0d10v5 -name ${prefix}_p -stubs metal3 \
        -devices {{name XP w 0.42 l 1 d Y g A s VDD}}] p p_stubs
    return [list [list $n $n_stubs] [list $p $p_stubs]]
}

test blocks-block-1.1 {an inverter block is clean in Magic's full rules} -body {
    lassign [sample_sides blocks_inverter] nmos pmos
    lassign [lieflip::block -name blocks_inverter -ports {A Y VDD VSS} \
        -bottom [list [dict create kind p net VSS members [list $nmos]]] \
        -top [list [dict create kind n net VDD members [list $pmos]]]] cell ports
    list [lsort [dict keys $ports]] [flat_drc_errors $cell]
} -result {{A VDD VSS Y} 0}

test blocks-block-1.2 {a net with one stub that is not a port is refused} -body {
    lassign [sample_sides blocks_lone] nmos pmos
    lassign [lieflip::device_row -type nfet_g5v0d10v5 -name blocks_lone_z \
        -devices {{name XN w 0.42 l 1 d Z g A s VSS}}] lone lone_stubs
    refused lieflip::block -name blocks_lone -ports {A Y VDD VSS} \
        -bottom [list [dict create kind p net VSS members [list $nmos [list $lone $lone_stubs]]]] \
        -top [list [dict create kind n net VDD members [list $pmos]]]
} -returnCodes error -match glob -result {*net Z has only one stub and is not a port*}

test blocks-block-1.3 {a port without a stub is refused} -body {
    lassign [sample_sides blocks_portless] nmos pmos
    refused lieflip::block -name blocks_portless -ports {A Y VDD VSS CLK} \
        -bottom [list [dict create kind p net VSS members [list $nmos]]] \
        -top [list [dict create kind n net VDD members [list $pmos]]]
} -returnCodes error -match glob -result {*port CLK has no stub*}

test blocks-block-1.4 {a group of an unknown kind is refused} -body {
    lassign [sample_sides blocks_kind] nmos pmos
    refused lieflip::block -name blocks_kind -ports {A Y VDD VSS} \
        -bottom [list [dict create kind q net VSS members [list $nmos]]] \
        -top [list [dict create kind n net VDD members [list $pmos]]]
} -returnCodes error -match glob -result {*group kind must be one of p, n, none*}

test blocks-block-1.5 {metal3 stubs below the channel are refused} -body {
    lassign [sample_sides blocks_layer] nmos pmos
    refused lieflip::block -name blocks_layer -ports {A Y VDD VSS} \
        -bottom [list [dict create kind n net VDD members [list $pmos]]] \
        -top [list [dict create kind p net VSS members [list $nmos]]]
} -returnCodes error -match glob -result {*on metal3, but the bottom side takes metal1*}

test blocks-block-1.6 {a lift that is not a number is refused} -body {
    lassign [sample_sides blocks_lift] nmos pmos
    refused lieflip::block -name blocks_lift -ports {A Y VDD VSS} \
        -bottom [list [dict create kind p net VSS lift high members [list $nmos]]] \
        -top [list [dict create kind n net VDD members [list $pmos]]]
} -returnCodes error -match glob -result {*group lift "high" is not a number in um*}

# Open ring sides

test blocks-ring-1.1 {an unknown open side is refused} -body {
    refused lieflip::ptap_ring -box {0 0 4 3} -open middle -name blocks_ring_middle
} -returnCodes error -match glob -result {*open side "middle" is not one of bottom, top, left, right*}

test blocks-ring-1.2 {a ring open on every side is refused} -body {
    refused lieflip::ptap_ring -box {0 0 4 3} -open {top bottom left right} -name blocks_ring_all
} -returnCodes error -match glob -result {*open on every side has no metal1*}

test blocks-ring-1.3 {a ring open at the top has metal1 on its bottom only} -body {
    lassign [lieflip::ptap_ring -box {0 0 4 3} -open top -name blocks_ring_top] cell ports
    load $cell -silent
    set found {}
    foreach y {3.6 -0.7} {
        lieflip::box_um 1 $y 3 [expr {$y + 0.1}]
        select area metal1
        lappend found [lindex [what -list] 0]
        select clear
    }
    list [flat_drc_errors $cell] [dict keys $ports] $found
} -result {0 VSUB {{} metal1}}

# Cold-start junction

test blocks-junction-1.1 {stubs on metal2 are refused} -body {
    refused lieflip::cold_junction -width 10 -length 0.5 -drain 10 -stubs metal2 \
        -name blocks_junction_metal2
} -returnCodes error -match glob -result {*stubs must be metal1 or metal3, not "metal2"*}

test blocks-junction-1.2 {the junction brings out its drain and its well by name} -body {
    lassign [lieflip::cold_junction -width 10 -length 0.5 -drain 10 -drain_net X -well_net VSS \
        -name blocks_junction] cell stubs ports
    list [lsort [lmap stub $stubs {lindex $stub 0}]] [lsort [dict keys $ports]] [flat_drc_errors $cell]
} -result {{VSS X} {VSS X} 0}

# Gate device lists

set gates_schematic [file join [file dirname [file normalize [info script]]] .. cells mdde_gates.spice]

# devices of a gate's subcircuit in cells/mdde_gates.spice, as gate_devices writes them
proc schematic_gate {subckt prefix} {
    global gates_schematic
    set channel [open $gates_schematic]
    set text [read $channel]
    close $channel
    if {![regexp "\\.subckt $subckt \[^\n\]*\n((?:X\[^\n\]*\n)*)" $text -> body]} {
        error "no subcircuit $subckt in mdde_gates.spice"
    }
    set inner [dict create M $prefix.M PM $prefix.PM NM $prefix.NM]
    set devices {}
    foreach line [split [string trim $body] \n] {
        lassign $line name drain gate source body model width length
        set nets {}
        foreach net [list $drain $gate $source] {
            lappend nets [expr {[dict exists $inner $net] ? [dict get $inner $net] : $net}]
        }
        lassign $nets drain gate source
        lappend devices [list name $prefix.$name w [string range $width 2 end] \
            l [string range $length 2 end] d $drain g $gate s $source]
    }
    return $devices
}

test blocks-gates-1.1 {the gate lists are the devices of the gate subcircuits} -body {
    set found {}
    foreach {gate subckt} {inv mdde_inv nand2 mdde_nand2 nor2 mdde_nor2 schmitt mdde_schmitt} {
        set pins {A A B B Y Y VDD VDD VSS VSS}
        if {$gate in {inv schmitt}} {
            set pins {A A Y Y VDD VDD VSS VSS}
        }
        set listed [concat [lieflip::gate_devices pfet_g5v0d10v5 $gate U $pins] \
            [lieflip::gate_devices nfet_g5v0d10v5 $gate U $pins]]
        lappend found $gate [expr {$listed eq [schematic_gate $subckt U]}]
    }
    set found
} -result {inv 1 nand2 1 nor2 1 schmitt 1}

test blocks-gates-1.2 {an unknown gate is refused} -body {
    lieflip::gate_devices nfet_g5v0d10v5 xor2 U {A A Y Y}
} -returnCodes error -match glob -result {*gate "xor2" is not one of inv, nand2, nor2, schmitt*}

test blocks-gates-1.3 {a gate without one of its pins is refused} -body {
    lieflip::gate_devices nfet_g5v0d10v5 nand2 U {A A Y Y VSS VSS}
} -returnCodes error -match glob -result {*the nand2 gate needs pin B*}

test blocks-gates-1.4 {an unknown pin is refused} -body {
    lieflip::gate_devices nfet_g5v0d10v5 inv U {A A Y Y Z Z}
} -returnCodes error -match glob -result {*pin "Z" is not one of A, B, Y, VDD, VSS*}

test blocks-gates-1.5 {a list of gates keeps its order} -body {
    lmap device [lieflip::logic_devices nfet_g5v0d10v5 {inv U1 {A A Y Y VSS VSS} nand2 U2 {A A B B Y Y VSS VSS}}] {
        dict get $device name
    }
} -result {U1.XN U2.XNA U2.XNB}

cleanupTests

# Ring netlist tests

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib lieflip.tcl]

# extract a cell from a folder of .mag files and return its ports and devices
#
# Each device is given as its model and its four terminals.
proc extracted {cell {folder ""}} {
    global root
    if {$folder eq ""} {
        set folder [file join $root build mag]
    }
    if {![file exists [file join $folder $cell.mag]]} {
        error "$cell is not built: no [file join $folder $cell.mag]"
    }
    set work [makeDirectory extract_$cell]
    path search $folder
    load $cell -silent
    extract path $work
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh infinite
    ext2spice -p $work -o [file join $work $cell.spice]

    # read the subcircuit
    set channel [open [file join $work $cell.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set ports ""
    set devices {}
    foreach line $lines {
        if {[regexp "^\\.subckt $cell (.*)\$" $line -> ports]} {
            continue
        }
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+)} $line -> d g s b model]} {
            lappend devices [list $model $d $g $s $b]
        } elseif {[regexp {^[XMRCDQ]} $line]} {
            lappend devices [list other $line]
        }
    }
    removeDirectory extract_$cell
    return [list ports [string trim $ports] devices $devices]
}

# draw a bare ring with its pin into a scratch folder
proc bare_ring {kind cell} {
    set folder [makeDirectory $cell]
    set net [expr {$kind eq "p" ? "VSUB" : "VNW"}]
    if {$kind eq "p"} {
        lassign [lieflip::ptap_ring -box {0 0 4 3} -name ${cell}_ring] ring ports
    } else {
        lassign [lieflip::nwell_ring -box {0 0 4 3} -name ${cell}_ring] ring ports
    }
    lieflip::new_cell $cell
    lieflip::place $ring ring 0 0
    lieflip::pin $net [dict get $ports $net]
    set here [pwd]
    cd $folder
    writeall force $cell $ring
    cd $here
    return $folder
}

# bodies of the extracted devices
proc bodies {result} {
    return [lsort -unique [lmap device [dict get $result devices] {lindex $device 4}]]
}

test rings-1.1 {bare p-tap ring extracts to its VSUB pin and no device} -body {
    set result [extracted rings_bare_p [bare_ring p rings_bare_p]]
    list [dict get $result ports] [llength [dict get $result devices]]
} -result {VSUB 0}

test rings-1.2 {bare n-well ring extracts to its VNW pin and no device} -body {
    set result [extracted rings_bare_n [bare_ring n rings_bare_n]]
    list [dict get $result ports] [llength [dict get $result devices]]
} -result {VNW 0}

test rings-2.1 {the same extraction finds the devices of a switch in its ring} -body {
    set result [extracted switch_n_test]
    list [dict get $result ports] [llength [dict get $result devices]]
} -result {{D G S B} 8}

test rings-2.2 {every NMOS in the p-tap ring test instance has the ring as its body} -body {
    bodies [extracted ring_p_test]
} -result VSUB

test rings-2.3 {every PMOS in the n-well ring test instance has the ring as its body} -body {
    bodies [extracted ring_n_test]
} -result VNW

test rings-3.1 {a cell that was not built is an error} -body {
    extracted ring_nokit_test
} -returnCodes error -match glob -result {ring_nokit_test is not built*}

cleanupTests

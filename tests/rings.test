# Bare ring netlist tests

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

# extract a built cell and return its ports and device count
proc extracted {cell} {
    global root
    set folder [file join $root build mag]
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
    set devices 0
    foreach line $lines {
        if {[regexp "^\\.subckt $cell (.*)\$" $line -> ports]} {
            continue
        }
        if {[regexp {^[XMRCDQ]} $line]} {
            incr devices
        }
    }
    removeDirectory extract_$cell
    return [list ports [string trim $ports] devices $devices]
}

test rings-1.1 {bare p-tap ring extracts to its VSUB pin and no device} -body {
    extracted ring_p_test
} -result {ports VSUB devices 0}

test rings-1.2 {bare n-well ring extracts to its VNW pin and no device} -body {
    extracted ring_n_test
} -result {ports VNW devices 0}

test rings-2.1 {the same extraction finds the devices of a switch in its ring} -body {
    extracted switch_n_test
} -result {ports {D G S B} devices 8}

test rings-3.1 {a cell that was not built is an error} -body {
    extracted ring_nokit_test
} -returnCodes error -match glob -result {ring_nokit_test is not built*}

cleanupTests

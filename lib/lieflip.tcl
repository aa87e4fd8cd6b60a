# lieflip layout library

set lieflip_dir [file dirname [file normalize [info script]]]
foreach part {rules draw power_switch rings row matched_pair mirror junctions device_row block cold_junction gates} {
    if {[file exists [file join $lieflip_dir $part.tcl]]} {
        source [file join $lieflip_dir $part.tcl]
    }
}
unset part
package provide lieflip 0.1

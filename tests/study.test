# MDDE study driver tests

package require tcltest

namespace eval study_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $study_test::root scripts mdde_study.tcl]

# figures of a log, as a sorted list and the missing names
proc study_test::read_log {text} {
    lassign [study::figures $text] figures missing
    set sorted {}
    foreach name [lsort [dict keys $figures]] {
        lappend sorted $name [dict get $figures $name]
    }
    return [list $sorted $missing]
}

tcltest::test study-1.1 {printed figures are read with their names} -body {
    study_test::read_log "Circuit: x\nmdde_drop_mv = 48.3575\nreverse_charge_pct = 0.0544891\n"
} -result {{mdde_drop_mv 48.3575 reverse_charge_pct 0.0544891} {}}

tcltest::test study-1.2 {a figure whose measure failed is missing, not zero} -body {
    study_test::read_log "mdde_drop_mv = \nvf1_v = -3.31\n"
} -result {{vf1_v -3.31} mdde_drop_mv}

tcltest::test study-1.3 {a garbled value is missing} -body {
    study_test::read_log "vf2_v = 3.2.5\nvrect_v = 5.21\n"
} -result {{vrect_v 5.21} vf2_v}

tcltest::test study-1.4 {other log lines are ignored} -body {
    study_test::read_log "Warning: xdnw: IKR too small\nReference value :  0.00000e+00\n"
} -result {{} {}}

tcltest::test study-2.1 {every run has its own name and a known corner} -body {
    set names [lmap run [study::runs] {lindex $run 0}]
    set corners [lsort -unique [lmap run [study::runs] {lindex [study::corner [lindex $run 2]] 0}]]
    list [expr {[llength $names] == [llength [lsort -unique $names]]}] $corners
} -result {1 {ff ss tt}}

tcltest::test study-2.2 {an unknown corner is refused} -body {
    study::corner nokit_27
} -returnCodes error -result {study: no corner nokit_27}

tcltest::test study-3.1 {a prepared deck ends with the corner and the run's parameters} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/pdk
} -body {
    set folder [study::prepare {study_test_prepare mdde_study.sp ss_m40 {ip=20u} 0}]
    set channel [open [file join $folder deck.sp]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $folder mdde_parasitics.inc]]
    set parasitics [string trim [read $channel]]
    close $channel
    file delete -force $folder
    list [lrange $lines end-4 end] [string match {*left out} $parasitics] \
        [expr {[lsearch -glob $lines {*../cells/*}] < 0}]
} -cleanup {
    array set ::env $saved
} -result {{{.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss} {.temp -40} {.param vdd=4.5} {.param ip=20u} .end} 1 1}

tcltest::test study-3.2 {a run with an unknown name is refused} -body {
    study::main {nokit_run}
} -returnCodes error -result {study: unknown run among nokit_run}

tcltest::cleanupTests

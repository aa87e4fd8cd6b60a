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

tcltest::test study-2.3 {every sweep point has a run at each sweep corner and for the former element, which also has a trace run} -body {
    set names [lmap run [study::runs] {lindex $run 0}]
    set missing {}
    foreach corner [concat $study::sweep_corners former_tt_27] {
        foreach current $study::sweep_currents {
            foreach load $study::sweep_loads {
                if {"supply_${corner}_${current}_$load" ni $names} {
                    lappend missing ${corner}_${current}_$load
                }
            }
        }
    }
    set former [lmap run [study::runs] {expr {[lindex $run 5] ne "" ? [lindex $run 0] : [continue]}}]
    list $missing [llength $former]
} -result {{} 21}

tcltest::test study-2.4 {the loop analysis runs at every corner of the specification} -body {
    lsort [lmap run [study::runs] {expr {[string match loop_* [lindex $run 0]] ? [lindex $run 2] : [continue]}}]
} -result {ff_125 ff_27 ff_m40 ss_125 ss_27 ss_m40 tt_125 tt_27 tt_m40}

tcltest::test study-3.1 {a prepared deck ends with the corner and the run's parameters} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/pdk
} -body {
    set folder [study::prepare {study_test_prepare mdde_study.sp ss_m40 {ip=20u} 0}]
    set channel [open [file join $folder deck.sp]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $folder bridge_parasitics.inc]]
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

# prepare a run's deck, and return its lines after removing the folder
proc study_test::prepared_deck {run} {
    set folder [study::prepare $run]
    set channel [open [file join $folder deck.sp]]
    set lines [split [read $channel] \n]
    close $channel
    file delete -force $folder
    return $lines
}

tcltest::test study-3.3 {a retry raises gmin at the top of the control block} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/pdk
} -body {
    set lines [study_test::prepared_deck {study_test_retry mdde_study.sp tt_27 {} 1 {} 1}]
    set index [lsearch -exact $lines .control]
    list [lindex $lines [expr {$index + 1}]] [llength [lsearch -all -glob $lines "option gmin=*"]]
} -cleanup {
    array set ::env $saved
} -result {{option gmin=1e-10} 1}

tcltest::test study-3.4 {a first run has no gmin line} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/pdk
} -body {
    llength [lsearch -all -glob [study_test::prepared_deck {study_test_first mdde_study.sp tt_27 {} 1 {}}] \
        "option gmin=*"]
} -cleanup {
    array set ::env $saved
} -result 0

tcltest::test study-3.5 {only a first run that stopped with 'timestep too small' runs again} -body {
    set stopped "doAnalyses: TRAN:  Timestep too small; time = 0.02"
    list [study::retry_needed 1 $stopped 0] [study::retry_needed 1 $stopped 1] \
        [study::retry_needed 0 $stopped 0] [study::retry_needed 1 "Error: no such vector" 0]
} -result {1 0 0 0}

tcltest::test study-4.1 {scaled values are read} -body {
    list [study::value 600u] [study::value 20k] [study::value 1meg] [study::value 0.5]
} -result {0.0006 20000.0 1000000.0 0.5}

tcltest::test study-4.2 {a garbled value is refused} -body {
    study::value 20kk
} -returnCodes error -result {study: cannot read the value "20kk"}

tcltest::test study-4.3 {the settled estimate meets the study's runs at 400 uA and is held below the clamp} -body {
    list [study::settled_guess 400e-6 20e3] [study::settled_guess 600e-6 200e3]
} -result {3.53 5.05}

tcltest::test study-4.4 {the settled estimate rises with the current and the load} -body {
    set low [study::settled_guess 200e-6 10e3]
    list [expr {$low < [study::settled_guess 300e-6 10e3]}] [expr {$low < [study::settled_guess 200e-6 20e3]}]
} -result {1 1}

# run the per-cycle supply measure of the study testbench on a made-up supply
#
# The supply current steps to a new mean at each whole cycle of 1 / fp. The
# tran stops at the given time, or with the deck's own tran line at its stop
# when the time is "deck", and the measure must run over the given cycles.
proc study_test::cycle_supply {means stop cycles {fp 1000.0}} {
    set channel [open [file join $study_test::root benches mdde_study.sp]]
    set deck [read $channel]
    close $channel
    set first [string first "* find the largest mean sense supply" $deck]
    set last [string first "* keep the waveforms" $deck]
    if {$first < 0 || $last < $first} {
        error "study.test: the per-cycle supply measure is not in mdde_study.sp"
    }

    # keep the deck's substitution of its stop, with the test's own step
    if {![regexp -line {^tran\s+\S+\s+(\S+)} $deck -> deck_stop]} {
        error "study.test: mdde_study.sp has no tran line"
    }
    if {$stop eq "deck"} {
        set stop $deck_stop
    }

    set period [expr {1.0 / $fp}]
    set points {}
    set time 0
    foreach mean $means {
        lappend points [expr {$time + 1e-9}] $mean [expr {$time + $period}] $mean
        set time [expr {$time + $period}]
    }
    set folder [file join $study_test::root build tests cycle_supply]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "* per-cycle supply test\nIsupply 0 n pwl(0 [lindex $means 0] $points)\nVsupply n 0 0\n.control\nlet period = 1 / $fp\nlet cycles = $cycles\nlet stop = cycles * period\ntran 1u $stop\n[string range $deck $first [expr {$last - 1}]].endc\n.end"
    close $channel
    puts "study.test: running the per-cycle supply measure on $means at $fp Hz"
    set failed [catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output]
    file delete -force $folder
    if {$failed} {
        error "ngspice would not run: $output"
    }
    lassign [study::figures $output] figures missing
    dict unset figures seconds
    return [list [dict get [dict merge {sense_supply_worst_ua none} $figures] sense_supply_worst_ua] $missing]
}

tcltest::test study-5.1 {the worst whole cycle after the first is found, the first ignored} -body {
    lassign [study_test::cycle_supply {50e-6 2e-6 7e-6 3e-6} 4m 4] worst missing
    list [format %.3f $worst] $missing
} -result {7.000 {}}

tcltest::test study-5.2 {the same cycles in the other order give the same worst} -body {
    lassign [study_test::cycle_supply {50e-6 7e-6 2e-6 3e-6} 4m 4] worst missing
    list [format %.3f $worst] $missing
} -result {7.000 {}}

tcltest::test study-5.3 {a run that stopped before its last cycle prints no number} -body {
    study_test::cycle_supply {1e-6 2e-6 3e-6} 3m 5
} -result {none sense_supply_worst_ua}

tcltest::test study-5.4 {a run of one cycle prints no number} -body {
    study_test::cycle_supply {1e-6} 1m 1
} -result {none sense_supply_worst_ua}

tcltest::test study-5.5 {at 150 Hz, whose stop prints 33 ns short, a whole run of the deck's own stop prints the worst} -body {
    lassign [study_test::cycle_supply {50e-6 2e-6 7e-6 3e-6 1e-6} deck 5 150.0] worst missing
    list [format %.3f $worst] $missing
} -result {7.000 {}}

tcltest::test study-5.6 {at 150 Hz, a run that stopped 1 us short prints no number} -body {
    study_test::cycle_supply {50e-6 2e-6 7e-6 3e-6 1e-6} [expr {5 / 150.0 - 1e-6}] 5 150.0
} -result {none sense_supply_worst_ua}

tcltest::test study-6.1 {a run that ends first is finished first, whatever its start order} -setup {
    set saved [list [info body study::runs] [info args study::prepare] [info body study::prepare] \
        [info body study::say] $study::workers]
    set study_test::base [file join [tcltest::temporaryDirectory] study_order]
    file delete -force $study_test::base
    proc study::runs {} {
        return {{slow slow.sp tt_27 {} 1 {}} {fast fast.sp tt_27 {} 1 {}}}
    }
    proc study::prepare {run} {
        set folder [file join $study_test::base [lindex $run 0]]
        file mkdir $folder
        set stop [expr {[lindex $run 0] eq "slow" ? "40m" : "1u"}]
        set channel [open [file join $folder deck.sp] w]
        puts $channel "* [lindex $run 0] run\nV1 a 0 sin(0 1 1k)\nR1 a 0 1k\n.control\ntran 1u $stop\necho \"figure = 1\"\n.endc\n.end"
        close $channel
        return $folder
    }
    set study::workers 2
    set study_test::said {}
    proc study::say {text} {
        lappend ::study_test::said $text
    }
} -body {
    puts "study.test: running a slow and a fast ngspice run side by side"
    set failed [study::main {}]
    list $failed [lsearch -all -inline -glob $study_test::said "* done in *"]
} -cleanup {
    lassign $saved runs arguments body say study::workers
    proc study::runs {} $runs
    proc study::prepare $arguments $body
    proc study::say {text} $say
    file delete -force $study_test::base
} -match glob -result {0 {{fast done in * s} {slow done in * s}}}

tcltest::cleanupTests

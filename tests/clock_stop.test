# Clock stop bench figure tests

package require tcltest
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval clock_stop_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # timing of the made-up runs, which measure from 505 us to 2505 us
    variable fp 1000.0
    variable cycles 2
    variable settle 5e-6
}
source [file join $clock_stop_test::root scripts mdde_study.tcl]

# timing and tran of the control block
proc clock_stop_test::timing {} {
    return [bench_part clock_stop "* run from the last flip" "* split each rail current"]
}

# figure section of the control block
proc clock_stop_test::section {} {
    return [bench_part clock_stop "* split each rail current" ".endc"]
}

# time in seconds at which the measure starts
proc clock_stop_test::stopped {} {
    variable settle
    variable fp
    return [expr {$settle + 0.5 / $fp}]
}

# time in seconds at which a whole run stops
proc clock_stop_test::stop {} {
    variable cycles
    variable fp
    return [expr {[stopped] + $cycles / $fp}]
}

# deck's timing with the test's own step, and its stop unless the case cuts it short
proc clock_stop_test::run_timing {options} {
    set timing [string trimright [timing]]
    if {![regexp -line {^tran\s+\S+\s+(\S+).*$} $timing tran stop]} {
        error "clock_stop.test: the timing of clock_stop.sp has no tran line"
    }
    if {[dict exists $options tran_stop]} {
        set stop [dict get $options tran_stop]
    }
    return [string map [list $tran "tran 1u $stop 0 10u"] $timing]
}

# run the deck's timing and figure section on made-up currents and VRECT
#
# The options give the pulses of each element ammeter, the points of VRECT, and
# tran_stop (in seconds) to cut the run short. An element without pulses
# carries no current. Return the log, or an error with the log when ngspice
# would not run.
proc clock_stop_test::run {label options} {
    variable root
    variable fp
    variable cycles
    variable settle
    set options [dict merge [dict create currents {} vrect {0 3.0}] $options]

    # write the circuit and the control block
    set lines [list "* clock stop bench figures test" \
        ".param fp=$fp cycles=$cycles settle=$settle max_step=10u trtol=1" \
        ".csparam fp={fp}" ".csparam cycles={cycles}" ".csparam settle={settle}" \
        ".csparam max_step={max_step}" ".csparam trtol={trtol}" \
        [pwl_source Vwave_vrect vrect 0 [dict get $options vrect]]]
    foreach element {pp pn np nn} {
        set pulses {}
        if {[dict exists $options currents $element]} {
            set pulses [dict get $options currents $element]
        }
        lappend lines [pwl_source Ifeed_$element 0 feed_$element [current_pulses $pulses]] \
            "vam_$element feed_$element 0 0"
    }
    lappend lines .control [run_timing $options] [string trimright [section]] .endc .end
    set folder [file join $root build tests clock_stop]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    # run it
    puts "clock_stop.test: running the figures on $label"
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    file delete -force $folder
    if {$failed} {
        error "clock_stop.test: ngspice failed on $label: $output"
    }
    return $output
}

# forward pulses of 300 nC in every element after the stop
proc clock_stop_test::forward {} {
    return [dict create pp {{600 900 1e-3}} nn {{1100 1400 1e-3}} \
        np {{1600 1900 1e-3}} pn {{2100 2400 1e-3}}]
}

# forward pulses with reverse pulses of pp pn np nn of given charges in nC, each
# of 1 mA and clear of the element's forward pulse
proc clock_stop_test::with_reverse {charges} {
    set currents [forward]
    foreach element {pp pn np nn} from {1000 1500 2000 2420} charge $charges {
        dict lappend currents $element [list $from [expr {$from + $charge}] -1e-3]
    }
    return $currents
}

tcltest::test clock_stop-1.0 {the timing and the figure section are found in the deck} -body {
    puts "clock_stop.test: reading the timing and figure section of clock_stop.sp"
    list [string match "*let stopped = settle + period / 2*" [clock_stop_test::timing]] \
        [string match "*reverse_charge_pct*" [clock_stop_test::section]]
} -result {1 1}

tcltest::test clock_stop-1.1 {only the charge from the stop on counts} -body {
    # before 505 us: 1500 nC forward and 450 nC reverse in pp, the first 20 nC
    # reverse of nn and 150 nC forward of pn, none of which counts
    #
    # After it: 1200 nC forward, with 150 nC of pn's across the stop, and
    # 60 nC reverse, with pp's starting 5 us after the stop, nn's across it and
    # np's ending 5 us before the end.
    set currents [dict create \
        pp {{100 400 5e-3} {410 500 -5e-3} {510 530 -1e-3} {600 900 1e-3}} \
        nn {{495 515 -2e-3} {1100 1400 1e-3}} \
        np {{1600 1900 1e-3} {2460 2500 -0.5e-3}} \
        pn {{455 555 3e-3} {2100 2250 1e-3}}]
    set vrect {0 3.2 455e-6 3.0 555e-6 2.9 2505e-6 2.6}
    set log [clock_stop_test::run "pulses on both sides of the stop" [dict create currents $currents vrect $vrect]]
    log_figures $log {reverse_charge_pct forward_charge_uc reverse_charge_uc \
        reverse_pp_nc reverse_pn_nc reverse_np_nc reverse_nn_nc vrect_stop_v vrect_end_v}
} -result {5.000 1.200 0.060 20.000 0.000 20.000 20.000 2.950 2.600}

tcltest::test clock_stop-2.1 {a reverse charge of 1.001 % reads past 1 %} -body {
    # 3.003 nC reverse against 300 nC forward
    set currents [dict create pp {{600 900 1e-3}} nn {{1000 1010 -0.3003e-3}}]
    set log [clock_stop_test::run "reverse charge of 1.001 %" [dict create currents $currents]]
    set percent [lindex [log_figures $log reverse_charge_pct] 0]
    list $percent [expr {$percent > 1}]
} -result {1.001 1}

tcltest::test clock_stop-2.2 {a reverse charge of 0.999 % reads under 1 %} -body {
    set currents [dict create pp {{600 900 1e-3}} nn {{1000 1010 -0.2997e-3}}]
    set log [clock_stop_test::run "reverse charge of 0.999 %" [dict create currents $currents]]
    set percent [lindex [log_figures $log reverse_charge_pct] 0]
    list $percent [expr {$percent < 1}]
} -result {0.999 1}

tcltest::test clock_stop-3.1 {each element's reverse charge is its own, with pp carrying the most} -body {
    set log [clock_stop_test::run "reverse charges 40 10 20 30 nC of pp pn np nn" \
        [dict create currents [clock_stop_test::with_reverse {40 10 20 30}]]]
    log_figures $log {reverse_pp_nc reverse_pn_nc reverse_np_nc reverse_nn_nc \
        reverse_charge_uc forward_charge_uc reverse_charge_pct}
} -result {40.000 10.000 20.000 30.000 0.100 1.200 8.333}

tcltest::test clock_stop-3.2 {each element's reverse charge is its own, with pn carrying the most} -body {
    set log [clock_stop_test::run "reverse charges 10 40 30 20 nC of pp pn np nn" \
        [dict create currents [clock_stop_test::with_reverse {10 40 30 20}]]]
    log_figures $log {reverse_pp_nc reverse_pn_nc reverse_np_nc reverse_nn_nc \
        reverse_charge_uc forward_charge_uc reverse_charge_pct}
} -result {10.000 40.000 30.000 20.000 0.100 1.200 8.333}

tcltest::test clock_stop-3.3 {np and nn carrying the most are told apart as well} -body {
    set first [clock_stop_test::run "reverse charges 10 20 40 30 nC of pp pn np nn" \
        [dict create currents [clock_stop_test::with_reverse {10 20 40 30}]]]
    set second [clock_stop_test::run "reverse charges 20 30 10 40 nC of pp pn np nn" \
        [dict create currents [clock_stop_test::with_reverse {20 30 10 40}]]]
    list [log_figures $first {reverse_pp_nc reverse_pn_nc reverse_np_nc reverse_nn_nc}] \
        [log_figures $second {reverse_pp_nc reverse_pn_nc reverse_np_nc reverse_nn_nc}]
} -result {{10.000 20.000 40.000 30.000} {20.000 30.000 10.000 40.000}}

tcltest::test clock_stop-4.1 {no forward charge after the stop prints no percentage} -body {
    # forward charge before the stop only, and 10 nC reverse after it
    set currents [dict create pp {{100 400 1e-3} {600 610 -1e-3}}]
    set log [clock_stop_test::run "no forward charge after the stop" [dict create currents $currents]]
    log_figures $log {reverse_charge_pct forward_charge_uc reverse_charge_uc}
} -result {{not measured, no forward charge flowed after the stop} 0.000 0.010}

tcltest::test clock_stop-5.1 {a run that ended a cycle early prints no figure but why} -body {
    set options [dict create currents [clock_stop_test::with_reverse {10 10 10 10}] \
        tran_stop [expr {[clock_stop_test::stop] - 1e-3}]]
    set log [clock_stop_test::run "a run a cycle short" $options]
    set percent [lindex [log_figures $log reverse_charge_pct] 0]
    list [string match "not measured, the run ended at *" $percent] \
        [log_figures $log {forward_charge_uc reverse_charge_uc reverse_pp_nc vrect_stop_v vrect_end_v}]
} -result {1 {absent absent absent absent absent}}

tcltest::test clock_stop-5.2 {a run that ended 1 us early prints no percentage} -body {
    set options [dict create currents [clock_stop_test::with_reverse {10 10 10 10}] \
        tran_stop [expr {[clock_stop_test::stop] - 1e-6}]]
    set log [clock_stop_test::run "a run 1 us short" $options]
    string match "not measured, the run ended at *" [lindex [log_figures $log reverse_charge_pct] 0]
} -result 1

tcltest::test clock_stop-5.3 {at 150 Hz, whose stop prints rounded, a whole run is measured} -body {
    # move the pulses as far as the stop moves, 10 nC reverse each
    set saved $clock_stop_test::fp
    set clock_stop_test::fp 150.0
    try {
        set delay [expr {([clock_stop_test::stopped] - 505e-6) * 1e6}]
        set currents [shifted_pulses [clock_stop_test::with_reverse {10 10 10 10}] $delay]
        set log [clock_stop_test::run "a whole run at 150 Hz" [dict create currents $currents]]
    } finally {
        set clock_stop_test::fp $saved
    }
    log_figures $log {reverse_charge_pct forward_charge_uc reverse_charge_uc}
} -result {3.333 1.200 0.040}

tcltest::cleanupTests

# Dip recovery bench figure tests

package require tcltest
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval dip_recovery_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # timing of the made-up runs, which measure two cycles from 505 us to 2505 us
    variable fp 1000.0
    variable return_cycles 2
    variable dip_to 505e-6
}
source [file join $dip_recovery_test::root scripts mdde_study.tcl]

# timing and tran of the control block
proc dip_recovery_test::timing {} {
    return [bench_part dip_recovery "* run through the dip" "* read the state at the return"]
}

# charge section of the control block
proc dip_recovery_test::section {} {
    return [bench_part dip_recovery "* split each rail current" "* read the gates outside"]
}

# gate section of the control block
proc dip_recovery_test::gate_section {} {
    return [bench_part dip_recovery "* read the gates outside" "* keep the waveforms"]
}

# time in seconds at which a whole run stops
proc dip_recovery_test::stop {} {
    variable dip_to
    variable return_cycles
    variable fp
    return [expr {$dip_to + $return_cycles / $fp}]
}

# deck's timing with the test's own step, and its stop unless the case cuts it short
proc dip_recovery_test::run_timing {options} {
    set timing [string trimright [timing]]
    if {![regexp -line {^tran\s+\S+\s+(\S+).*$} $timing tran stop]} {
        error "dip_recovery.test: the timing of dip_recovery.sp has no tran line"
    }
    if {[dict exists $options tran_stop]} {
        set stop [dict get $options tran_stop]
    }
    return [string map [list $tran "tran 1u $stop 0 10u"] $timing]
}

# run the deck's timing and figure section on made-up currents and VRECT
#
# The options give the pulses of each element ammeter, the points of VRECT and
# the node that carries them, the points of each switch's gate-source voltage
# and the node of switch B's, tran_stop (in seconds) to cut the run short, and
# drop, a list of ammeters to leave out of the circuit. An element without pulses carries no current.
# Return the log, or an error with the log when ngspice would not run.
proc dip_recovery_test::run {label options} {
    variable root
    variable fp
    variable return_cycles
    variable dip_to
    set options [dict merge [dict create currents {} vrect {0 0.5} vrect_node vrect drop {} \
        gate_a {0 0} gate_b {0 0} gate_node gate_b] $options]

    # write the circuit and the control block
    set lines [list "* dip recovery bench figures test" \
        ".param fp=$fp return_cycles=$return_cycles dip_to=$dip_to max_step=10u" \
        ".csparam fp={fp}" ".csparam return_cycles={return_cycles}" ".csparam dip_to={dip_to}" \
        ".csparam max_step={max_step}" \
        [pwl_source Vwave_vrect [dict get $options vrect_node] 0 [dict get $options vrect]]]
    foreach element {pp pn np nn} {
        if {$element in [dict get $options drop]} {
            continue
        }
        set pulses {}
        if {[dict exists $options currents $element]} {
            set pulses [dict get $options currents $element]
        }
        lappend lines [pwl_source Ifeed_$element 0 feed_$element [current_pulses $pulses]] \
            "vam_$element feed_$element 0 0"
    }
    lappend lines [pwl_source Vwave_gate_a wave_gate_a 0 [dict get $options gate_a]] \
        [pwl_source Vwave_gate_b [dict get $options gate_node] 0 [dict get $options gate_b]]
    lappend lines .control [run_timing $options] "let settle = $dip_to" \
        "let gate_a = v(wave_gate_a)" "let gate_b = v(gate_b)" \
        [string trimright [section]] [string trimright [gate_section]] .endc .end
    set folder [file join $root build tests dip_recovery]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    # run it
    puts "dip_recovery.test: running the figures on $label"
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    file delete -force $folder
    if {$failed} {
        error "dip_recovery.test: ngspice failed on $label: $output"
    }
    return $output
}

# forward pulses of 100 nC in every element in each of the two cycles
proc dip_recovery_test::forward {} {
    return [dict create \
        pp {{600 700 1e-3} {1600 1700 1e-3}} nn {{750 850 1e-3} {1750 1850 1e-3}} \
        np {{1100 1200 1e-3} {2100 2200 1e-3}} pn {{1250 1350 1e-3} {2250 2350 1e-3}}]
}

# forward pulses with one reverse pulse of 1 mA in an element, in a cycle
# (1 or 2), of a charge in nC
proc dip_recovery_test::with_reverse {element cycle charge} {
    set currents [forward]
    set from [expr {$cycle == 1 ? 1400 : 2400}]
    dict lappend currents $element [list $from [expr {$from + $charge}] -1e-3]
    return $currents
}

tcltest::test dip_recovery-1.0 {the timing and the figure section are found in the deck} -body {
    puts "dip_recovery.test: reading the timing and figure section of dip_recovery.sp"
    list [string match "*let back = dip_to*" [dip_recovery_test::timing]] \
        [string match "*reverse_charge_pct*" [dip_recovery_test::section]]
} -result {1 1}

tcltest::test dip_recovery-1.1 {only the charge after the return counts, cycle by cycle} -body {
    # before 505 us: 300 nC forward and 90 nC reverse in pp, and a reverse
    # pulse of nn across the return, of which 10 nC lies after it
    #
    # Each cycle holds 400 nC forward, with 100 nC of np's in each across the
    # cycle boundary. Cycle 1 holds the 10 nC reverse, cycle 2 8 nC of pn's.
    set currents [dict create \
        pp {{100 400 1e-3} {410 500 -1e-3} {1100 1200 1e-3} {2100 2200 1e-3}} \
        nn {{495 515 -1e-3} {1200 1300 1e-3} {2200 2300 1e-3}} \
        np {{1455 1555 2e-3}} \
        pn {{1300 1400 1e-3} {2300 2400 1e-3} {2450 2458 -1e-3}}]
    set vrect {0 0.4 505e-6 0.4 1505e-6 1.4 2505e-6 1.8}
    set log [dip_recovery_test::run "pulses on both sides of the return" \
        [dict create currents $currents vrect $vrect]]
    log_figures $log {reverse_charge_cycle_1 reverse_charge_cycle_2 \
        vrect_cycle_1 vrect_cycle_2 reverse_charge_pct forward_charge_uc reverse_charge_uc vrect_v}
} -result {2.500 2.000 0.900 1.600 2.000 0.400 0.008 1.600}

tcltest::test dip_recovery-2.1 {a reverse charge of 1.001 % in the last cycle reads past 1 %} -body {
    # 6.006 nC reverse against 600 nC forward
    set currents [dict create pp {{1600 2200 1e-3}} nn {{2300 2310 -0.6006e-3}}]
    set log [dip_recovery_test::run "reverse charge of 1.001 %" [dict create currents $currents]]
    set percent [lindex [log_figures $log reverse_charge_pct] 0]
    list $percent [expr {$percent > 1}]
} -result {1.001 1}

tcltest::test dip_recovery-2.2 {a reverse charge of 0.999 % in the last cycle reads under 1 %} -body {
    set currents [dict create pp {{1600 2200 1e-3}} nn {{2300 2310 -0.5994e-3}}]
    set log [dip_recovery_test::run "reverse charge of 0.999 %" [dict create currents $currents]]
    set percent [lindex [log_figures $log reverse_charge_pct] 0]
    list $percent [expr {$percent < 1}]
} -result {0.999 1}

tcltest::test dip_recovery-3.1 {the reverse charge of every element counts} -body {
    set results {}
    foreach element {pp pn np nn} {
        set log [dip_recovery_test::run "4 nC reverse in $element" \
            [dict create currents [dip_recovery_test::with_reverse $element 2 4]]]
        lappend results [log_figures $log {reverse_charge_pct reverse_charge_uc}]
    }
    set results
} -result {{1.000 0.004} {1.000 0.004} {1.000 0.004} {1.000 0.004}}

tcltest::test dip_recovery-3.2 {the forward charge of every element counts} -body {
    # drop one element's forward pulse of the last cycle at a time
    set results {}
    foreach element {pp pn np nn} {
        set currents [dip_recovery_test::with_reverse pp 2 12]
        dict set currents $element [lrange [dict get $currents $element] 0 0]
        if {$element eq "pp"} {
            dict lappend currents pp {2400 2412 -1e-3}
        }
        set log [dip_recovery_test::run "no forward charge of $element in the last cycle" \
            [dict create currents $currents]]
        lappend results [log_figures $log {forward_charge_uc reverse_charge_pct}]
    }
    set results
} -result {{0.300 4.000} {0.300 4.000} {0.300 4.000} {0.300 4.000}}

tcltest::test dip_recovery-3.3 {the figure is the last cycle's with the larger reverse charge in either cycle} -body {
    set first [dip_recovery_test::run "30 nC reverse in cycle 1, 6 nC in cycle 2" \
        [dict create currents [dict merge [dip_recovery_test::with_reverse pn 1 30] \
            [dict create np [list {1100 1200 1e-3} {2100 2200 1e-3} {2400 2406 -1e-3}]]]]]
    set second [dip_recovery_test::run "6 nC reverse in cycle 1, 30 nC in cycle 2" \
        [dict create currents [dict merge [dip_recovery_test::with_reverse pn 2 30] \
            [dict create np [list {1100 1200 1e-3} {1400 1406 -1e-3} {2100 2200 1e-3}]]]]]
    list [log_figures $first {reverse_charge_cycle_1 reverse_charge_cycle_2 reverse_charge_pct}] \
        [log_figures $second {reverse_charge_cycle_1 reverse_charge_cycle_2 reverse_charge_pct}]
} -result {{7.500 1.500 1.500} {1.500 7.500 7.500}}

tcltest::test dip_recovery-4.1 {no forward charge in the last cycle prints no percentage} -body {
    # forward charge in the first cycle only, and 10 nC reverse in the last
    set currents [dict create pp {{600 900 1e-3} {2000 2010 -1e-3}}]
    set log [dip_recovery_test::run "no forward charge in the last cycle" [dict create currents $currents]]
    log_figures $log {reverse_charge_cycle_1 reverse_charge_cycle_2 reverse_charge_pct \
        forward_charge_uc reverse_charge_uc}
} -result [list 0.000 {not measured, no forward charge flowed} \
    {not measured, no forward charge flowed in the last cycle} 0.000 0.010]

tcltest::test dip_recovery-5.1 {a run that ended a cycle early reads its first cycle only} -body {
    set options [dict create currents [dip_recovery_test::with_reverse nn 2 12] \
        tran_stop [expr {[dip_recovery_test::stop] - 1e-3}]]
    set log [dip_recovery_test::run "a run a cycle short" $options]
    set texts [log_figures $log {reverse_charge_cycle_2 reverse_charge_pct vrect_v}]
    list [log_figures $log reverse_charge_cycle_1] \
        [string match "not measured, the run ended at *" [lindex $texts 0]] \
        [lrange $texts 1 end] \
        [log_figures $log {forward_charge_uc reverse_charge_uc}]
} -result {0.000 1 {{not measured, the last cycle was not read} {not measured, the last cycle was not read}} {absent absent}}

tcltest::test dip_recovery-5.2 {a run that ended 1 us early prints no percentage} -body {
    set options [dict create currents [dip_recovery_test::with_reverse nn 2 12] \
        tran_stop [expr {[dip_recovery_test::stop] - 1e-6}]]
    set log [dip_recovery_test::run "a run 1 us short" $options]
    log_figures $log reverse_charge_pct
} -result {{not measured, the last cycle was not read}}

tcltest::test dip_recovery-5.3 {at 150 Hz, whose stop prints rounded, a whole run is measured} -body {
    # move the pulses as far as the second cycle moves, 12 nC reverse in the last cycle
    set saved $dip_recovery_test::fp
    set dip_recovery_test::fp 150.0
    try {
        set currents [dip_recovery_test::with_reverse pp 2 12]
        dict for {element pulses} $currents {
            dict set currents $element [lmap pulse $pulses {
                lassign $pulse from to current
                if {$from > 1505} {
                    set delay [expr {1e6 / 150.0 - 1000}]
                    list [expr {$from + 2 * $delay}] [expr {$to + 2 * $delay}] $current
                } else {
                    set pulse
                }
            }]
        }
        set log [dip_recovery_test::run "a whole run at 150 Hz" [dict create currents $currents]]
    } finally {
        set dip_recovery_test::fp $saved
    }
    log_figures $log {reverse_charge_pct forward_charge_uc reverse_charge_uc}
} -result {3.000 0.400 0.012}

tcltest::test dip_recovery-6.1 {a missing ammeter prints no figure} -body {
    set log [dip_recovery_test::run "no ammeter on nn" [dict create currents [dip_recovery_test::forward] drop nn]]
    list [regexp -line {^Error: .*vam_nn} $log] [log_figures $log {reverse_charge_pct forward_charge_uc}]
} -result {1 {{not measured, the last cycle was not read} absent}}

tcltest::test dip_recovery-6.2 {a VRECT that the measure cannot read prints no figure} -body {
    set options [dict create currents [dip_recovery_test::with_reverse nn 2 12] vrect_node vrect_missing]
    set log [dip_recovery_test::run "no VRECT node" $options]
    log_figures $log {vrect_cycle_1 reverse_charge_cycle_2 reverse_charge_pct vrect_v}
} -result {{not measured, a measure of the cycle failed} {not measured, a measure of the cycle failed} {not measured, the last cycle was not read} {not measured, the last cycle was not read}}

# gate-source voltage that rests at 0 V and steps to a level from one time to
# another, each in us, with 1 ns edges
proc dip_recovery_test::gate_step {from to level} {
    set begin [expr {$from * 1e-6}]
    set end [expr {$to * 1e-6}]
    return [list 0 0 [expr {$begin - 0.5e-9}] 0 [expr {$begin + 0.5e-9}] $level \
        [expr {$end - 0.5e-9}] $level [expr {$end + 0.5e-9}] 0]
}

tcltest::test dip_recovery-7.1 {a gate held high for the 45 us pulse and the reset delay is not counted} -body {
    # the made-up run returns at a pulse of A, so A pulses at 505, 1505 and
    # 2505 us and B 500 us later
    set options [dict create gate_a [dip_recovery_test::gate_step 1506 1554 4.5] \
        gate_b [dip_recovery_test::gate_step 1006 1054 4.5]]
    set log [dip_recovery_test::run "gates high in their pulses" $options]
    log_figures $log gate_off_v
} -result 0.000

tcltest::test dip_recovery-7.2 {a gate resting 0.301 V above its source reads past 0.3 V} -body {
    # A's window after its pulse at 1505 us starts at 1555 us, in 100 us pieces
    set options [dict create gate_a [dip_recovery_test::gate_step 1554 1800 0.301]]
    set log [dip_recovery_test::run "gate A at 0.301 V after its pulse" $options]
    set volts [lindex [log_figures $log gate_off_v] 0]
    list $volts [expr {$volts > 0.3}]
} -result {0.301 1}

tcltest::test dip_recovery-7.3 {a gate resting 0.299 V above its source reads under 0.3 V} -body {
    set options [dict create gate_b [dip_recovery_test::gate_step 2000 2400 0.299]]
    set log [dip_recovery_test::run "gate B at 0.299 V between its pulses" $options]
    set volts [lindex [log_figures $log gate_off_v] 0]
    list $volts [expr {$volts < 0.3}]
} -result {0.299 1}

tcltest::test dip_recovery-7.4 {the greater gate is read whichever switch holds it} -body {
    set first [dip_recovery_test::run "gate A 0.8 V, gate B 0.5 V" \
        [dict create gate_a [dip_recovery_test::gate_step 550 900 0.8] \
            gate_b [dip_recovery_test::gate_step 1050 1400 0.5]]]
    set second [dip_recovery_test::run "gate A 0.5 V, gate B 0.8 V" \
        [dict create gate_a [dip_recovery_test::gate_step 550 900 0.5] \
            gate_b [dip_recovery_test::gate_step 1050 1400 0.8]]]
    list [log_figures $first gate_off_v] [log_figures $second gate_off_v]
} -result {0.800 0.800}

tcltest::test dip_recovery-7.8 {a kick of 5 us into a gate counts a twentieth} -body {
    # 2 V for 5 us inside the 100 us piece from 1655 to 1755 us
    set options [dict create gate_a [dip_recovery_test::gate_step 1700 1705 2.0]]
    set log [dip_recovery_test::run "gate A kicked to 2 V for 5 us" $options]
    log_figures $log gate_off_v
} -result 0.100

tcltest::test dip_recovery-7.5 {a gate left high from the start counts before its first pulse} -body {
    # B's first pulse comes 500 us in, so its gate from 5 us on is read
    set options [dict create gate_b [dip_recovery_test::gate_step 1 400 1.0]]
    set log [dip_recovery_test::run "gate B high until 400 us" $options]
    log_figures $log gate_off_v
} -result 1.000

tcltest::test dip_recovery-7.6 {a run that ended early prints no gate figure} -body {
    set options [dict create gate_a [dip_recovery_test::gate_step 550 900 0.8] \
        tran_stop [expr {[dip_recovery_test::stop] - 1e-6}]]
    set log [dip_recovery_test::run "a run 1 us short with gate A high" $options]
    string match "not measured, the run ended at *" [lindex [log_figures $log gate_off_v] 0]
} -result 1

tcltest::test dip_recovery-7.7 {a gate that the measure cannot read prints no gate figure} -body {
    set log [dip_recovery_test::run "no gate B node" [dict create gate_node gate_missing]]
    log_figures $log gate_off_v
} -result {{not measured, a measure of the gates failed}}

tcltest::cleanupTests

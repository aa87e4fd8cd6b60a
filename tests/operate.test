# Operating bench figure tests

package require tcltest
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval operate_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # timing of the made-up runs
    variable fp 1000.0
    variable period 1e-3
    variable settle 5e-6
}
source [file join $operate_test::root scripts mdde_study.tcl]

# timing and tran of the operating bench's control block
proc operate_test::timing {} {
    return [bench_part operate "* run whole cycles" "* split each rail current"]
}

# figure section of the operating bench's control block
proc operate_test::section {} {
    return [bench_part operate "* split each rail current" "* keep the waveforms"]
}

# time at an offset into a cycle
proc operate_test::at {cycle offset} {
    variable settle
    variable period
    return [expr {$settle + $cycle * $period + $offset}]
}

# PWL source of points, or a DC source of one value
proc operate_test::source_line {name plus minus points} {
    if {[llength $points] == 1} {
        return "$name $plus $minus $points"
    }
    set lines [list "$name $plus $minus pwl("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# clock with a 45 us pulse every cycle, from a phase into each
proc operate_test::clock_wave {cycles phase} {
    set points {0 0}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [at $cycle $phase]
        lappend points $rise 0 [expr {$rise + 10e-9}] 5 [expr {$rise + 45e-6}] 5 \
            [expr {$rise + 45e-6 + 10e-9}] 0
    }
    return $points
}

# V(VP) - V(VN) through the flips of every cycle
#
# Each cycle gives the signed voltage at the end of the clk_a pulse and 55 us
# later, then the same for clk_b. The voltage ramps to each value from the one
# before, so a read at the start or the middle of a pulse differs from the end.
proc operate_test::flips {begin cycles} {
    variable period
    set points [list 0 $begin]
    set before $begin
    set cycle 0
    foreach values $cycles {
        foreach {flipped held} $values phase [list 0 [expr {$period / 2}]] {
            set pulse [at $cycle $phase]
            lappend points $pulse $before [expr {$pulse + 45e-6}] $flipped [expr {$pulse + 100e-6}] $held
            set before $held
        }
        incr cycle
    }
    return $points
}

# rectangular current pulses, each {cycle from to current}
proc operate_test::pulses {pulses} {
    set corners {}
    foreach pulse $pulses {
        lassign $pulse cycle from to current
        set begin [at $cycle $from]
        set end [at $cycle $to]
        lappend corners [list $begin 0 [expr {$begin + 1e-9}] $current $end $current [expr {$end + 1e-9}] 0]
    }
    return [concat {0 0} {*}[lsort -real -index 0 $corners]]
}

# a value held through each cycle in turn
proc operate_test::steps {values} {
    variable period
    set points [list 0 [lindex $values 0]]
    set cycle 0
    foreach value $values {
        set begin [at $cycle 0]
        if {$cycle > 0} {
            lappend points [expr {$begin + 1e-9}] $value
        }
        lappend points [expr {$begin + $period}] $value
        incr cycle
    }
    return $points
}

# peaks of a triangle, each {time height}, on a base
proc operate_test::peaks {base peaks} {
    set points [list 0 $base]
    foreach peak [lsort -real -index 0 $peaks] {
        lassign $peak time height
        lappend points [expr {$time - 100e-6}] $base $time [expr {$base + $height}] \
            [expr {$time + 100e-6}] $base
    }
    return $points
}

# deck's timing with the test's own step, and its stop unless the case cuts it short
proc operate_test::run_timing {options} {
    variable settle
    variable period
    set timing [string trimright [timing]]
    if {![regexp -line {^tran\s+\S+\s+(\S+).*$} $timing tran stop]} {
        error "operate.test: the timing of operate.sp has no tran line"
    }
    if {[dict exists $options tran_cycles]} {
        set stop [expr {$settle + [dict get $options tran_cycles] * $period}]
    }
    if {[dict exists $options tran_stop]} {
        set stop [dict get $options tran_stop]
    }
    return [string map [list $tran "tran 1u $stop 0 10u"] $timing]
}

# run the deck's timing and figure section on made-up waveforms
#
# The options give the cycles of the deck, waveforms of nodes and ammeter
# currents that replace the defaults, and the sources left out. The tran keeps
# the deck's own stop, as the deck substitutes it, unless tran_cycles or
# tran_stop (in seconds) cuts the run short. Return the figures and the missing
# names, or "failed" with the log when ngspice would not run.
proc operate_test::run {label options} {
    variable root
    variable fp
    variable period
    variable settle
    set cycles [dict get $options cycles]
    set options [dict merge [dict create nodes {} currents {} leave {}] $options]
    set left [dict get $options leave]

    # default to clean flips, a steady VRECT and forward current in every element
    set nodes [dict create vp [flips -5.0 [lrepeat $cycles {4.0 5.0 -4.0 -5.0}]] vn 0 \
        vrect 5.0 vrect_p 5.0 vrect_n 5.0 vss_p 0 vss_n 0 lx 0 ly 0 \
        clk_a [clock_wave $cycles 0] clk_b [clock_wave $cycles [expr {$period / 2}]]]
    set currents [dict create pp 1e-3 pn 1e-3 np 1e-3 nn 1e-3 supply 1e-6]
    set nodes [dict merge $nodes [dict get $options nodes]]
    set currents [dict merge $currents [dict get $options currents]]

    # write the circuit and the control block
    set lines [list "* operating bench figures test" ".param fp=$fp cycles=$cycles settle=$settle" \
        ".csparam fp={fp}" ".csparam cycles={cycles}" ".csparam settle={settle}"]
    dict for {node points} $nodes {
        if {$node ni $left} {
            lappend lines [source_line Vwave_$node $node 0 $points]
        }
    }
    dict for {meter points} $currents {
        set name [expr {$meter eq "supply" ? "vsupply" : "vam_$meter"}]
        if {$name ni $left} {
            lappend lines [source_line Ifeed_$meter 0 feed_$meter $points] "$name feed_$meter 0 0"
        }
    }
    lappend lines .control [run_timing $options] [string trimright [section]] .endc .end
    set folder [file join $root build tests operate]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    # run it and read the figures
    puts "operate.test: running the figures on $label"
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    file delete -force $folder
    if {$failed} {
        return [list failed $output]
    }
    return [study::figures $output]
}

# named figures of a run, each to three places, missing, or absent
proc operate_test::pick {result names} {
    lassign $result figures missing
    if {$figures eq "failed"} {
        return failed
    }
    set values {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend values [format %.3f [dict get $figures $name]]
        } elseif {$name in $missing} {
            lappend values missing
        } else {
            lappend values absent
        }
    }
    return $values
}

# names that a run printed with a number
proc operate_test::numbered {result names} {
    lassign $result figures missing
    if {$figures eq "failed"} {
        return {}
    }
    return [lmap name $names {expr {[dict exists $figures $name] ? $name : [continue]}}]
}

tcltest::test operate-1.0 {the figure section is found in the deck} -body {
    puts "operate.test: reading the figure section of operate.sp"
    set section [operate_test::section]
    list [string match "* split each rail current*" $section] [string match "*flip_asym_worst_pct*" $section]
} -result {1 1}

tcltest::test operate-1.1 {each flip is read at the end of its clock pulse, in the last cycle} -body {
    set flips [operate_test::flips -5.0 {{3.0 5.0 -2.0 -5.0} {4.0 4.75 -3.8 -5.0}}]
    set result [operate_test::run "flips read at the pulse ends" [dict create cycles 2 nodes [list vp $flips]]]
    operate_test::pick $result {vstart1_v vstart2_v vf1_v vf2_v flip_loss_pct flip_asym_pct}
} -result {4.750 5.000 3.800 4.000 20.000 4.000}

tcltest::test operate-1.2 {a flip that did not happen reads as the unflipped voltage} -body {
    set flips [operate_test::flips -5.0 {{4.0 5.0 -4.0 -5.0} {4.0 5.0 5.0 5.0}}]
    set result [operate_test::run "a flip that did not happen" [dict create cycles 2 nodes [list vp $flips]]]
    operate_test::pick $result {vf1_v vf2_v flip_asym_pct flip_asym_worst_pct}
} -result {5.000 4.000 20.000 20.000}

tcltest::test operate-2.1 {the asymmetry is over the mean VRECT of the last cycle, and just past the limit reads past it} -body {
    set flips [operate_test::flips -5.0 {{4.0 5.0 -4.0 -5.0} {4.0 5.0 -3.4995 -5.0}}]
    set vrect [list 0 3.0 [operate_test::at 1 0] 3.0 [operate_test::at 1 1e-9] 4.8 [operate_test::at 2 0] 5.2]
    set result [operate_test::run "an asymmetry just past 10 %" [dict create cycles 2 nodes [list vp $flips vrect $vrect]]]
    set figures [operate_test::pick $result {vrect_v flip_asym_pct}]
    list {*}$figures [expr {[lindex $figures 1] > 10}]
} -result {5.000 10.010 1}

# run cycles of given asymmetries and supplies, with flips to 4 V from 5 V on a VRECT of 5 V
proc operate_test::worst_run {asymmetries supplies} {
    set cycles [lmap asymmetry $asymmetries {
        list 4.0 5.0 [expr {-(4.0 - $asymmetry * 5.0 / 100)}] -5.0
    }]
    set nodes [list vp [operate_test::flips -5.0 $cycles]]
    set currents [list supply [operate_test::steps [lmap supply $supplies {expr {$supply * 1e-6}}]]]
    set options [dict create cycles [llength $asymmetries] nodes $nodes currents $currents]
    set result [operate_test::run "asymmetries $asymmetries and supplies $supplies" $options]
    set names {flip_asym_worst_pct sense_supply_worst_ua}
    for {set cycle 0} {$cycle < [llength $asymmetries]} {incr cycle} {
        lappend names flip_asym_cycle_$cycle
    }
    for {set cycle 0} {$cycle < [llength $asymmetries]} {incr cycle} {
        lappend names sense_supply_cycle_$cycle
    }
    return [operate_test::pick $result $names]
}

tcltest::test operate-3.1 {the worst figures are the largest of the cycles after the first, the first ignored} -body {
    operate_test::worst_run {50 4 8 6} {50 7 2 3}
} -result {8.000 7.000 50.000 4.000 8.000 6.000 50.000 7.000 2.000 3.000}

tcltest::test operate-3.2 {the same cycles in the other order give the same worst figures} -body {
    operate_test::worst_run {50 8 4 6} {50 2 7 3}
} -result {8.000 7.000 50.000 8.000 4.000 6.000 50.000 2.000 7.000 3.000}

tcltest::test operate-4.1 {a run that stopped before its last cycle prints no number for either worst figure} -body {
    set result [operate_test::run "a run stopped in its last cycle" [dict create cycles 3 tran_cycles 2.5]]
    operate_test::pick $result {flip_asym_worst_pct sense_supply_worst_ua}
} -result {missing missing}

tcltest::test operate-4.3 {a run that stopped before its last cycle prints no flip figure of that cycle} -body {
    set result [operate_test::run "a run stopped in its last cycle" [dict create cycles 3 tran_cycles 2.5]]
    operate_test::pick $result {vf1_v vf2_v vstart1_v vstart2_v flip_loss_pct flip_asym_pct flip_asym_cycle_2}
} -result {missing missing missing missing missing missing missing}

tcltest::test operate-4.2 {a run of one cycle prints no number for either worst figure} -body {
    set result [operate_test::run "a run of one cycle" [dict create cycles 1]]
    operate_test::pick $result {flip_asym_worst_pct sense_supply_worst_ua}
} -result {missing missing}

# run a script with the made-up runs at another transducer frequency
proc operate_test::at_frequency {frequency script} {
    variable fp
    variable period
    set saved [list $fp $period]
    set fp $frequency
    set period [expr {1.0 / $frequency}]
    try {
        return [uplevel 1 $script]
    } finally {
        lassign $saved fp period
    }
}

# values to two places, leaving a word such as missing as it is
#
# At a period of no round number of microseconds each read lands at its printed
# time, a few ns off the made-up corners, which moves the third place.
proc operate_test::rounded {values} {
    return [lmap value $values {
        if {[string is double -strict $value]} {format %.2f $value} else {set value}
    }]
}

tcltest::test operate-4.4 {at 150 Hz, whose stop prints 33 ns short, a whole run prints both worst figures} -body {
    set values [operate_test::at_frequency 150.0 {operate_test::worst_run {50 8} {50 7}}]
    operate_test::rounded [lrange $values 0 1]
} -result {8.00 7.00}

tcltest::test operate-4.5 {at 150 Hz, a run that stopped 1 us short prints no worst figure, though it read every cycle} -body {
    set result [operate_test::at_frequency 150.0 {
        operate_test::run "a run 1 us short at 150 Hz" [dict create cycles 2 tran_stop [expr {[operate_test::at 2 0] - 1e-6}]]
    }]
    list [operate_test::pick $result {flip_asym_worst_pct sense_supply_worst_ua}] \
        [operate_test::numbered $result {flip_asym_cycle_1 sense_supply_cycle_1}]
} -result {{missing missing} {flip_asym_cycle_1 sense_supply_cycle_1}}

tcltest::test operate-5.1 {the reverse charge runs over the last cycle, split by the clock windows} -body {
    # forward 300 nC in each element, reverse 24 nC inside the windows and 36 nC outside
    #
    # A reverse pulse of 200 nC in the first cycle must not count, and the
    # reverse pulse of pn starts 5 us after the clk_a pulse ends.
    set forward_p {{0 100e-6 400e-6 1e-3} {1 100e-6 400e-6 1e-3}}
    set forward_n {{0 600e-6 900e-6 1e-3} {1 600e-6 900e-6 1e-3}}
    set currents [dict create \
        pp [operate_test::pulses [concat $forward_p {{0 450e-6 490e-6 -5e-3} {1 10e-6 30e-6 -0.6e-3}}]] \
        nn [operate_test::pulses [concat $forward_p {{1 450e-6 490e-6 -0.45e-3}}]] \
        pn [operate_test::pulses [concat $forward_n {{1 50e-6 90e-6 -0.45e-3}}]] \
        np [operate_test::pulses [concat $forward_n {{1 510e-6 530e-6 -0.6e-3}}]]]
    set result [operate_test::run "reverse pulses in and outside the flips" [dict create cycles 2 currents $currents]]
    operate_test::pick $result {reverse_charge_pct reverse_in_flips_pct reverse_outside_flips_pct}
} -result {5.000 2.000 3.000}

# rail of one element, from the pin it conducts to, by the sign of its drop
proc operate_test::drop_wave {pin sign own other drop} {
    set wrong [expr {$sign * 0.1}]
    return [peaks $pin [list [list [at 0 $own] $wrong] [list [at 1 $own] [expr {$sign * $drop / 1000.0}]] \
        [list [at 1 $other] $wrong]]]
}

# run drops of the four elements, in mV, at their peaks of Ip in the last cycle
#
# VP stays at 2 V and VN at 1 V. Each element's drop rises to its value at its
# own peak, and to 100 mV at the other peak and at its own peak in the first
# cycle, so a read at the wrong time gives 100 mV.
proc operate_test::drop_run {drops} {
    variable period
    lassign $drops pp nn pn np
    set positive [expr {$period / 4}]
    set negative [expr {3 * $period / 4}]
    set nodes [dict create vp 2.0 vn 1.0 \
        vrect_p [drop_wave 2.0 -1 $positive $negative $pp] \
        vss_n [drop_wave 1.0 1 $positive $negative $nn] \
        vrect_n [drop_wave 1.0 -1 $negative $positive $pn] \
        vss_p [drop_wave 2.0 1 $negative $positive $np]]
    set result [operate_test::run "drops $drops of pp nn pn np" [dict create cycles 2 nodes $nodes]]
    return [operate_test::pick $result mdde_drop_mv]
}

tcltest::test operate-6.1 {the drop is the largest of the four elements, whichever it is} -body {
    lmap drops {{40 30 20 10} {10 40 30 20} {20 10 40 30} {30 20 10 40}} {
        operate_test::drop_run $drops
    }
} -result {40.000 40.000 40.000 40.000}

tcltest::test operate-6.2 {unequal drops in the other order give the same drop} -body {
    lmap drops {{10 20 30 40} {20 30 40 10}} {
        operate_test::drop_run $drops
    }
} -result {40.000 40.000}

# run two cycles with one source left out
proc operate_test::without {source} {
    return [operate_test::run "no source $source" [dict create cycles 2 leave [list $source]]]
}

tcltest::test operate-7.1 {no ammeter on an element leaves no reverse charge figure} -body {
    operate_test::numbered [operate_test::without vam_nn] \
        {reverse_charge_pct reverse_in_flips_pct reverse_outside_flips_pct}
} -result {}

tcltest::test operate-7.2 {no ammeter on the supply leaves no sense supply figure} -body {
    operate_test::numbered [operate_test::without vsupply] \
        {sense_supply_cycle_0 sense_supply_cycle_1 sense_supply_worst_ua}
} -result {}

tcltest::test operate-7.3 {no VRECT leaves no VRECT or asymmetry figure} -body {
    operate_test::numbered [operate_test::without vrect] \
        {vrect_v vrect_peak_v flip_asym_cycle_0 flip_asym_cycle_1 flip_asym_pct flip_asym_worst_pct}
} -result {}

tcltest::test operate-7.4 {no VSS_N leaves no drop} -body {
    operate_test::numbered [operate_test::without vss_n] mdde_drop_mv
} -result {}

tcltest::test operate-7.5 {no clock leaves no split of the reverse charge} -body {
    operate_test::numbered [operate_test::without clk_b] {reverse_in_flips_pct reverse_outside_flips_pct}
} -result {}

tcltest::cleanupTests

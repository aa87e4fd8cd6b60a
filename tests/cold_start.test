# Cold start bench figure tests

package require tcltest
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval cold_start_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # timing of the made-up runs, at the transducer's frequency
    variable fp 200.0
    variable cycles_max 25
    variable max_step 20e-6
}
source [file join $cold_start_test::root scripts mdde_study.tcl]

# run and figure part of the cold start bench's control block
proc cold_start_test::section {} {
    return [bench_part cold_start "* charge CL from 0 V" ".endc"]
}

# PWL source of points, each pair a time in ms and a voltage
proc cold_start_test::source_line {name plus minus points} {
    set lines [list "$name $plus $minus pwl("]
    foreach {time value} $points {
        lappend lines "+ ${time}m $value"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# run the deck's run and figure part with a made-up VRECT
#
# Return the log, or an error with the log when ngspice would not run.
proc cold_start_test::run {label vrect} {
    variable root
    variable fp
    variable cycles_max
    variable max_step

    # write the source and the control block
    set lines [list "* cold start bench figures test" \
        ".param fp=$fp cycles_max=$cycles_max max_step=$max_step" \
        ".csparam fp={fp}" ".csparam cycles_max={cycles_max}" ".csparam max_step={max_step}" \
        [source_line Vwave_vrect vrect 0 $vrect] \
        .control [string trimright [section]] .endc .end]
    set folder [file join $root build tests cold_start]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    # run it
    puts "cold_start.test: running the figures on $label"
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    file delete -force $folder
    if {$failed} {
        error "cold_start.test: ngspice failed on $label: $output"
    }
    return $output
}

# cycles to 1 V to three places, or the text printed in place of a number
proc cold_start_test::cycles {log} {
    lassign [study::figures $log] figures missing
    if {[dict exists $figures cycles_to_1v]} {
        return [format %.3f [dict get $figures cycles_to_1v]]
    }
    if {[regexp -line {^cycles_to_1v = (.+)$} $log -> text]} {
        return [string trim $text]
    }
    return absent
}

tcltest::test cold_start-1.0 {the run and figure part is found in the deck} -body {
    puts "cold_start.test: reading the run and figure part of cold_start.sp"
    set section [cold_start_test::section]
    list [string match "*stop when v(vrect) > 1*" $section] [string match "*cycles_to_1v*" $section]
} -result {1 1}

tcltest::test cold_start-1.3 {a mark that the deck does not hold stops the cut} -body {
    bench_part cold_start "* charge CL from 0 V" "* no such mark"
} -returnCodes error -result {cold_start.sp holds no part from "* charge CL from 0 V" to "* no such mark"}

tcltest::test cold_start-1.1 {a crossing at 37.5 ms reads as 7.5 cycles of 200 Hz} -body {
    cold_start_test::cycles [cold_start_test::run "a ramp through 1 V at 37.5 ms" {0 0 60 1.6 125 1.6}]
} -result 7.500

tcltest::test cold_start-1.2 {a rise to 0.999 V that falls back is passed over for the later crossing} -body {
    # crossing at 30 ms + 0.4 / 0.6 of 30 ms
    cold_start_test::cycles [cold_start_test::run "a rise to 0.999 V before the crossing" \
        {0 0 20 0.999 30 0.6 60 1.2 125 1.2}]
} -result 10.000

tcltest::test cold_start-2.1 {a ramp that stays below 1 V prints why there is no crossing, and no number} -body {
    set log [cold_start_test::run "a ramp to 0.9 V" {0 0 125 0.9}]
    list [cold_start_test::cycles $log] [lindex [study::figures $log] 1]
} -result {{not reached, VRECT at 0.9 V when the run ended after 25 cycles} cycles_to_1v}

tcltest::test cold_start-3.1 {a peak of 1.001 V counts as a crossing} -body {
    # crossing at 50 ms / 1.001, 9.99001 cycles
    cold_start_test::cycles [cold_start_test::run "a peak of 1.001 V" {0 0 50 1.001 75 0.5 125 0.5}]
} -result 9.990

tcltest::test cold_start-3.2 {a peak of 0.999 V does not count} -body {
    cold_start_test::cycles [cold_start_test::run "a peak of 0.999 V" {0 0 50 0.999 75 0.5 125 0.5}]
} -result {not reached, VRECT at 0.5 V when the run ended after 25 cycles}

tcltest::cleanupTests

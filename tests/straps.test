# Strap current-density check tests

package require tcltest

namespace eval straps_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable check [file join $root checks straps.tcl]
    variable cases [file join $root tests cases straps]
    variable built [file join $root build mag]
    variable build_problems [dict create]
}

# run the check in tclsh
proc straps_test::run {args} {
    variable check
    set status 0
    if {[catch {exec tclsh $check {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "straps.test: tclsh would not run the check: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# test input path
proc straps_test::case {name} {
    variable cases
    return [file join $cases $name.mag]
}

# result line of one strap or column
#
# A missing line gives "none", so that the comparison fails and shows it instead of
# the test breaking on an error.
proc straps_test::line {output cell item} {
    foreach line [split $output \n] {
        if {[regexp "^straps: $cell (strap|column|via) $item " $line]} {
            return $line
        }
    }
    return none
}

# one field of a result line
proc straps_test::field {output cell item word} {
    if {![regexp " $word (\\S+)" [straps_test::line $output $cell $item] -> value]} {
        return none
    }
    return $value
}

# verdict of a result line
proc straps_test::verdict {output cell item} {
    if {![regexp { mA (pass|fail)} [straps_test::line $output $cell $item] -> value]} {
        return none
    }
    return $value
}

# narrowest place of a result line
proc straps_test::place {output cell item} {
    if {![regexp {narrowest (?:metal[0-9] )?at (\S+ \S+ to \S+) um} \
            [straps_test::line $output $cell $item] -> value]} {
        return none
    }
    return $value
}

# first error line
proc straps_test::error_line {output} {
    variable cases
    foreach line [split $output \n] {
        if {[string match "straps: error: *" $line]} {
            return [string map [list $cases/ ""] $line]
        }
    }
    return none
}

# last output line
proc straps_test::final {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

# build a test instance
proc straps_test::build {cell} {
    variable root
    variable built
    if {[file exists [file join $built $cell.mag]]} {
        puts "straps.test: using build/mag/$cell.mag"
        return ""
    }
    if {![info exists ::env(PDK_ROOT)]} {
        return "PDK_ROOT is not set, so $cell cannot be built"
    }
    puts "straps.test: building $cell"
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set before [array get ::env LIEFLIP_CELL]
    set ::env(LIEFLIP_CELL) $cell
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root scripts build_cell.tcl] < /dev/null 2>@1} output]
    unset ::env(LIEFLIP_CELL)
    array set ::env $before
    if {$failed || ![file exists [file join $built $cell.mag]]} {
        return "building $cell failed:\n[join [lrange [split $output \n] end-9 end] \n]"
    }
    return ""
}

# require a built cell
proc straps_test::require_built {cell} {
    variable build_problems
    if {[dict exists $build_problems $cell]} {
        error [dict get $build_problems $cell]
    }
}

# build the real cells
proc straps_test::build_all {cells} {
    variable build_problems
    foreach cell $cells {
        set problem [straps_test::build $cell]
        if {$problem ne ""} {
            puts "straps.test: $problem"
            dict set build_problems $cell $problem
        }
    }
}

straps_test::build_all {switch_n_test switch_p_test diode_test}

# metal2 strap at its limit, 0.65 mA / 0.65 mA/um = 1.000 um
tcltest::test straps-1.1 {a metal2 strap exactly at its limit passes} -body {
    lassign [straps_test::run [straps_test::case metal2_at_limit]] status output
    list $status [straps_test::field $output metal2_at_limit S width] \
        [straps_test::field $output metal2_at_limit S capacity] \
        [straps_test::verdict $output metal2_at_limit S] [straps_test::final $output]
} -result {0 1.000 0.650 pass {straps: PASS}}

tcltest::test straps-1.2 {a metal2 strap one grid step below its limit fails} -body {
    lassign [straps_test::run [straps_test::case metal2_below_limit]] status output
    list $status [straps_test::field $output metal2_below_limit S width] \
        [straps_test::field $output metal2_below_limit S capacity] \
        [straps_test::verdict $output metal2_below_limit S] \
        [straps_test::place $output metal2_below_limit S] [straps_test::final $output]
} -result {1 0.995 0.64675 fail {x 0.000 to 10.000} {straps: FAIL (1 of 7 results fail)}}

# metal2 and metal3 stack at its limit, 2.15 mA / (0.65 + 1.5) mA/um = 1.000 um
tcltest::test straps-1.3 {a metal2 and metal3 strap exactly at its limit passes} -body {
    lassign [straps_test::run [straps_test::case stack_at_limit]] status output
    list $status [straps_test::field $output stack_at_limit S width] \
        [straps_test::field $output stack_at_limit S capacity] \
        [straps_test::verdict $output stack_at_limit S] [straps_test::final $output]
} -result {0 1.000+1.000 2.150 pass {straps: PASS}}

tcltest::test straps-1.4 {a metal2 and metal3 strap one grid step below its limit fails} -body {
    lassign [straps_test::run [straps_test::case stack_below_limit]] status output
    list $status [straps_test::field $output stack_below_limit S width] \
        [straps_test::field $output stack_below_limit S capacity] \
        [straps_test::verdict $output stack_below_limit S] \
        [straps_test::place $output stack_below_limit S] [straps_test::final $output]
} -result {1 0.995+0.995 2.13925 fail {x 0.000 to 10.000} {straps: FAIL (1 of 9 results fail)}}

# column at its limit, 2 x 1.3 mA / 2 fingers = 1.3 mA over 1.3 / 0.65 = 2.000 um
tcltest::test straps-2.1 {a finger column exactly at its limit passes} -body {
    lassign [straps_test::run [straps_test::case column_at_limit]] status output
    list $status [straps_test::field $output column_at_limit D1 width] \
        [straps_test::field $output column_at_limit D1 required] \
        [straps_test::verdict $output column_at_limit D1] [straps_test::final $output]
} -result {0 2.000 1.300 pass {straps: PASS}}

tcltest::test straps-2.2 {a finger column one grid step below its limit fails} -body {
    lassign [straps_test::run [straps_test::case column_below_limit]] status output
    list $status [straps_test::field $output column_below_limit D1 width] \
        [straps_test::field $output column_below_limit D1 capacity] \
        [straps_test::verdict $output column_below_limit D1] \
        [straps_test::place $output column_below_limit D1] \
        [straps_test::verdict $output column_below_limit S1] [straps_test::final $output]
} -result {1 1.995 1.29675 fail {y 2.800 to 10.200} pass {straps: FAIL (1 of 9 results fail)}}

# unequal widths
tcltest::test straps-3.1 {a wide then a narrow strap piece reports the narrow one} -body {
    lassign [straps_test::run [straps_test::case strap_wide_narrow]] status output
    list $status [straps_test::field $output strap_wide_narrow S width] \
        [straps_test::place $output strap_wide_narrow S]
} -result {1 0.995 {x 5.000 to 10.000}}

tcltest::test straps-3.2 {a narrow then a wide strap piece reports the narrow one} -body {
    lassign [straps_test::run [straps_test::case strap_narrow_wide]] status output
    list $status [straps_test::field $output strap_narrow_wide S width] \
        [straps_test::place $output strap_narrow_wide S]
} -result {1 0.995 {x 0.000 to 5.000}}

tcltest::test straps-3.3 {a source strap narrower than the drain strap fails alone} -body {
    lassign [straps_test::run [straps_test::case source_narrow]] status output
    list $status \
        [straps_test::field $output source_narrow S width] [straps_test::verdict $output source_narrow S] \
        [straps_test::field $output source_narrow D width] [straps_test::verdict $output source_narrow D]
} -result {1 0.995 fail 1.200 pass}

tcltest::test straps-3.4 {a drain strap narrower than the source strap fails alone} -body {
    lassign [straps_test::run [straps_test::case drain_narrow]] status output
    list $status \
        [straps_test::field $output drain_narrow S width] [straps_test::verdict $output drain_narrow S] \
        [straps_test::field $output drain_narrow D width] [straps_test::verdict $output drain_narrow D]
} -result {1 1.200 pass 0.995 fail}

# inputs the check cannot run on
tcltest::test straps-4.1 {a missing file fails} -body {
    lassign [straps_test::run [straps_test::case absent]] status output
    list $status [straps_test::error_line $output] [straps_test::final $output]
} -result {1 {straps: error: absent.mag: no such file} {straps: FAIL (1 error stopped the check)}}

tcltest::test straps-4.2 {a .mag with a garbled line fails} -body {
    lassign [straps_test::run [straps_test::case garbled_line]] status output
    list $status [straps_test::error_line $output] [straps_test::final $output]
} -result {1 {straps: error: garbled_line.mag line 13: cannot read "rect 0 1050 2000"} {straps: FAIL (1 error stopped the check)}}

tcltest::test straps-4.3 {a power switch without its rated current fails} -body {
    lassign [straps_test::run [straps_test::case missing_property]] status output
    list $status [straps_test::error_line $output] [straps_test::final $output]
} -result {1 {straps: error: missing_property.mag: the power switch has no property lieflip_rated_current_ma} {straps: FAIL (1 error stopped the check)}}

tcltest::test straps-4.4 {a power switch without its D label fails} -body {
    lassign [straps_test::run [straps_test::case missing_label]] status output
    list $status [straps_test::error_line $output] [straps_test::final $output]
} -result {1 {straps: error: missing_label.mag: the power switch has no D label} {straps: FAIL (1 error stopped the check)}}

tcltest::test straps-4.5 {a missing subcell fails} -body {
    lassign [straps_test::run [straps_test::case instance_missing]] status output
    list $status [straps_test::error_line $output] [straps_test::final $output]
} -result {1 {straps: error: instance_missing.mag uses lieflip_psw_absent, but lieflip_psw_absent.mag does not exist} {straps: FAIL (1 error stopped the check)}}

tcltest::test straps-4.6 {a strap label on no metal fails} -body {
    lassign [straps_test::run [straps_test::case label_off_metal]] status output
    list $status [straps_test::error_line $output] [straps_test::final $output]
} -result {1 {straps: error: label_off_metal.mag: the S label at x 0.000 y -2.000 um lies on no metal2} {straps: FAIL (1 error stopped the check)}}

tcltest::test straps-4.7 {a cell with no power switch fails} -body {
    lassign [straps_test::run [straps_test::case plain_cell]] status output
    list $status [straps_test::final $output]
} -result {1 {straps: FAIL (no power switch found)}}

tcltest::test straps-4.8 {a file given twice fails} -body {
    set path [straps_test::case metal2_at_limit]
    lassign [straps_test::run $path $path] status output
    list $status [straps_test::error_line $output] [straps_test::final $output]
} -result {1 {straps: error: metal2_at_limit.mag is given twice} {straps: FAIL (1 error stopped the check)}}

tcltest::test straps-4.9 {no file given fails} -body {
    lassign [straps_test::run] status output
    list $status [straps_test::final $output]
} -result {1 {straps: FAIL (no file given)}}

# hierarchy and units
tcltest::test straps-5.1 {a power switch used in a parent cell is checked} -body {
    lassign [straps_test::run [straps_test::case instance]] status output
    list $status [straps_test::field $output metal2_at_limit S width] \
        [straps_test::field $output metal2_at_limit D width] [straps_test::final $output]
} -result {0 1.000 1.000 {straps: PASS}}

# 100 units of 0.01 um each, with no magscale line
tcltest::test straps-5.2 {a cell in whole lambda units reads 0.01 um a unit} -body {
    lassign [straps_test::run [straps_test::case lambda_units]] status output
    list $status [straps_test::field $output lambda_units S width] [straps_test::final $output]
} -result {0 1.000 {straps: PASS}}

# S strap of switch_n_test by hand: 3 mA / 0.65 mA/um = 4.615 um, rounded up to the
# 0.005 um grid gives 4.620 um, which carries 4.620 um x 0.65 mA/um = 3.003 mA
tcltest::test straps-6.1 {the built NMOS switch passes with its hand-calculated S strap} -body {
    straps_test::require_built switch_n_test
    set width [format %.3f [expr {ceil(3 / 0.65 / 0.005) * 0.005}]]
    set capacity [format %.3f [expr {$width * 0.65}]]
    set cell lieflip_psw_n_w40_f5_l0p5_i3
    lassign [straps_test::run [file join $straps_test::built switch_n_test.mag]] status output
    list $status $width $capacity [straps_test::field $output $cell S width] \
        [straps_test::field $output $cell S capacity] \
        [regexp "$cell columns 9 for 8 fingers pass" $output] [straps_test::final $output]
} -result {0 4.620 3.003 4.620 3.003 1 {straps: PASS}}

# S strap of switch_p_test by hand: 2 mA / (0.65 + 1.5) mA/um = 0.930 um, rounded up
# to 0.935 um on both layers, which carries 0.935 um x 2.15 mA/um = 2.01025 mA
tcltest::test straps-6.2 {the built PMOS switch with stacked straps passes} -body {
    straps_test::require_built switch_p_test
    set cell lieflip_psw_p_w80_f10_l0p5_i2_m3
    lassign [straps_test::run [file join $straps_test::built switch_p_test.mag]] status output
    list $status [straps_test::field $output $cell S width] [straps_test::field $output $cell S capacity] \
        [straps_test::field $output $cell D width] [straps_test::final $output]
} -result {0 0.935+0.935 2.01025 0.935+0.935 {straps: PASS}}

# the metal2 strap cases again, recorded as diode-connected devices
tcltest::test straps-7.1 {a diode strap one grid step below its limit fails} -body {
    lassign [straps_test::run [straps_test::case diode_below_limit]] status output
    list $status [straps_test::field $output diode_below_limit S width] \
        [straps_test::verdict $output diode_below_limit S] [straps_test::final $output]
} -result {1 0.995 fail {straps: FAIL (1 of 7 results fail)}}

tcltest::test straps-7.2 {a diode strap exactly at its limit passes} -body {
    lassign [straps_test::run [straps_test::case diode_at_limit]] status output
    list $status [straps_test::field $output diode_at_limit S width] \
        [straps_test::verdict $output diode_at_limit S] [straps_test::final $output]
} -result {0 1.000 pass {straps: PASS}}

# D strap of each diode by hand: 0.6 mA / 0.65 mA/um = 0.923 um, rounded up to the
# 0.005 um grid gives 0.925 um, which carries 0.925 um x 0.65 mA/um = 0.60125 mA
tcltest::test straps-7.3 {both built diodes pass with their hand-calculated D straps} -body {
    straps_test::require_built diode_test
    set width [format %.3f [expr {ceil(0.6 / 0.65 / 0.005) * 0.005}]]
    lassign [straps_test::run [file join $straps_test::built diode_test.mag]] status output
    set found {}
    foreach cell {lieflip_dmos_n_w20_n4_l0p5_i0p6 lieflip_dmos_p_w60_n6_l0p5_i0p6} fingers {4 6} {
        lappend found [straps_test::field $output $cell D width] [straps_test::field $output $cell D capacity] \
            [regexp "$cell columns [expr {$fingers + 1}] for $fingers fingers pass" $output]
    }
    list $status $width {*}$found [straps_test::final $output]
} -result {0 0.925 0.925 0.60125 1 0.925 0.60125 1 {straps: PASS}}

# via cases: 0.58 mA needs two via1 cuts of 0.29 mA, and a 0.58 um area holds two
# (0.58 - 2 x 0.055 + 0.17 = 0.64 um, two pitches of 0.32 um) where 0.575 um holds one
tcltest::test straps-8.1 {a via1 array of exactly the cuts the column needs passes} -body {
    lassign [straps_test::run [straps_test::case via1_at_limit]] status output
    list $status [straps_test::field $output via1_at_limit {S1 via1} cuts] \
        [straps_test::field $output via1_at_limit {S1 via1} capacity] \
        [straps_test::verdict $output via1_at_limit {S1 via1}] [straps_test::final $output]
} -result {0 2 0.580 pass {straps: PASS}}

tcltest::test straps-8.2 {a via1 array one cut short fails} -body {
    lassign [straps_test::run [straps_test::case via1_below_limit]] status output
    list $status [straps_test::field $output via1_below_limit {S1 via1} cuts] \
        [straps_test::verdict $output via1_below_limit {S1 via1}] [straps_test::final $output]
} -result {1 1 fail {straps: FAIL (1 of 7 results fail)}}

tcltest::test straps-8.3 {a column with no via1 array fails the column count} -body {
    lassign [straps_test::run [straps_test::case via1_missing]] status output
    list $status [regexp {via1_missing columns 2 for 2 fingers fail, 3 columns must join the straps} $output] \
        [straps_test::final $output]
} -result {1 1 {straps: FAIL (1 of 7 results fail)}}

# 2.15 mA needs five via2 cuts of 0.48 mA, and a 1.88 um band holds five
# (1.88 - 2 x 0.04 + 0.2 = 2.0 um, five pitches of 0.4 um) where 1.875 um holds four
tcltest::test straps-8.4 {a via2 band of exactly the cuts the strap needs passes} -body {
    lassign [straps_test::run [straps_test::case via2_at_limit]] status output
    list $status [straps_test::field $output via2_at_limit {S via2} cuts] \
        [straps_test::verdict $output via2_at_limit {S via2}] [straps_test::final $output]
} -result {0 5 pass {straps: PASS}}

tcltest::test straps-8.5 {a via2 band one cut short fails} -body {
    lassign [straps_test::run [straps_test::case via2_below_limit]] status output
    list $status [straps_test::field $output via2_below_limit {S via2} cuts] \
        [straps_test::verdict $output via2_below_limit {S via2}] [straps_test::final $output]
} -result {1 4 fail {straps: FAIL (1 of 9 results fail)}}

# sum the cuts that the check reports for every via line
proc straps_test::reported_cuts {output layer} {
    set total 0
    foreach line [split $output \n] {
        if {[regexp " via \\S+ $layer cuts (\\d+) " $line -> cuts]} {
            incr total $cuts
        }
    }
    return $total
}

# count the cuts in the GDS that Magic wrote, with KLayout
proc straps_test::gds_cuts {cell} {
    variable root
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set, so the GDS cannot be read"
    }
    set output [exec $::env(PYTHON_EXE) [file join $root tests gds_cuts.py] \
        [file join $root build gds $cell.gds] 2>@1]
    return [dict create {*}$output]
}

tcltest::test straps-8.6 {the check counts every via cut that the GDS of the built instances holds} -body {
    set found {}
    foreach cell {switch_n_test switch_p_test diode_test} {
        straps_test::require_built $cell
        lassign [straps_test::run [file join $straps_test::built $cell.mag]] status output
        set gds [straps_test::gds_cuts $cell]
        foreach layer {via1 via2} {
            lappend found $cell $layer [straps_test::reported_cuts $output $layer] [dict get $gds $layer]
        }
    }
    set found
} -result {switch_n_test via1 378 378 switch_n_test via2 0 0 switch_p_test via1 18 18 switch_p_test via2 40 40 diode_test via1 24 24 diode_test via2 0 0}

tcltest::cleanupTests

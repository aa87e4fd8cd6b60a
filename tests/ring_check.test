# Guard-ring check tests

package require tcltest

namespace eval ring_check_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable check [file join $root checks rings.tcl]
    variable cases [file join $root tests cases rings]
    variable built [dict create]
    variable runs [dict create]
}

# run a script in a separate batch Magic with the ring settings given
#
# Both settings are cleared first, so that a value left in the caller's environment
# cannot leak into a run.
proc ring_check_test::batch {script settings} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "ring_check.test: PDK_ROOT is not set, so Magic cannot load sky130A"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set saved [array get ::env LIEFLIP_RING_*]
    array unset ::env LIEFLIP_RING_*
    array set ::env $settings
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile $script \
        < /dev/null 2>@1} output options]
    array unset ::env LIEFLIP_RING_*
    array set ::env $saved

    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ring_check.test: Magic would not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# draw a case in its own scratch folder, once
proc ring_check_test::build {case} {
    variable root
    variable cases
    variable built
    if {[dict exists $built $case]} {
        return [dict get $built $case]
    }
    puts "ring_check.test: building $case"
    set folder [tcltest::makeDirectory rings_$case]
    set script [string map [list @library@ [list [file join $root lib lieflip.tcl]] \
        @folder@ [list $folder] @case@ [list [file join $cases $case.tcl]]] {
        if {[catch {
            source @library@
            cd @folder@
            drc off
            source @case@
            writeall force
        } message]} {
            puts "build: $message"
            exit 1
        }
        exit 0
    }]
    set driver [tcltest::makeFile $script rings_build_$case.tcl]
    lassign [ring_check_test::batch $driver {}] status output
    if {$status != 0 || ![file exists [file join $folder $case.mag]]} {
        error "ring_check.test: building $case failed:\n[join [lrange [split $output \n] end-9 end] \n]"
    }
    dict set built $case $folder
    return $folder
}

# run the check on cells in a folder
proc ring_check_test::check {cells folder} {
    variable check
    puts "ring_check.test: checking $cells"
    return [ring_check_test::batch $check [list LIEFLIP_RING_CELLS $cells LIEFLIP_RING_PATH $folder]]
}

# build a case and check its cell, once
proc ring_check_test::run {case} {
    variable runs
    if {![dict exists $runs $case]} {
        dict set runs $case [ring_check_test::check $case [ring_check_test::build $case]]
    }
    return [dict get $runs $case]
}

# report lines of the check, without their prefix
proc ring_check_test::report {output} {
    set lines {}
    foreach line [split $output \n] {
        if {[string match "rings: *" $line]} {
            lappend lines [string range $line 7 end]
        }
    }
    return $lines
}

# gate lines of one cell
proc ring_check_test::gates {output cell} {
    return [lsearch -all -inline -regexp [ring_check_test::report $output] "^$cell (NMOS|PMOS) "]
}

# position and ring of the gate lines of one cell
#
# A missing line gives "none", so that the comparison fails and shows it instead of
# the test breaking on an error.
proc ring_check_test::places {output cell} {
    set places {}
    foreach line [ring_check_test::gates $output $cell] {
        if {[regexp {^\S+ (\S+) \S+ at (\S+ \S+ \S+ \S+) um, (.*)$} $line -> polarity box ring]} {
            lappend places [list $polarity $box $ring]
        }
    }
    if {[llength $places] == 0} {
        return none
    }
    return $places
}

# first error line, with the project folder left out
proc ring_check_test::error_line {output} {
    variable root
    foreach line [ring_check_test::report $output] {
        if {[string match "error: *" $line]} {
            return [string map [list $root/ ""] $line]
        }
    }
    return none
}

# verdict line
proc ring_check_test::final {output} {
    set lines [ring_check_test::report $output]
    if {[llength $lines] == 0} {
        return none
    }
    return [lindex $lines end]
}

# gates that pass and fail
tcltest::test ring_check-1.1 {an NMOS in a p-tap ring passes} -body {
    lassign [ring_check_test::run ringed_nmos] status output
    list $status [ring_check_test::gates $output ringed_nmos] [ring_check_test::final $output]
} -result {0 {{ringed_nmos NMOS mvnmos at 3.750 1.500 4.250 2.500 um, p-tap ring 1.160 0.160 6.840 3.840 um}} {PASS (1 gate in 1 cell)}}

tcltest::test ring_check-1.2 {a PMOS in an n-well ring passes} -body {
    lassign [ring_check_test::run ringed_pmos] status output
    list $status [ring_check_test::gates $output ringed_pmos] [ring_check_test::final $output]
} -result {0 {{ringed_pmos PMOS mvpmos at 3.750 1.500 4.250 2.500 um, n-tap ring 1.260 0.260 6.740 3.740 um}} {PASS (1 gate in 1 cell)}}

# The case paints the poly from x 3.75 to 4.25 um across diffusion from y 1.5 to 2.5 um,
# so the gate must print there. A unit taken as lambda (0.01 um) or as two internal
# units would print 7.500 or 1.875.
tcltest::test ring_check-1.3 {a gate prints where the case painted it, in um} -body {
    lassign [ring_check_test::run ringed_nmos] status output
    lindex [ring_check_test::places $output ringed_nmos] 0 1
} -result {3.750 1.500 4.250 2.500}

# ptap_ring puts the tap 0.43 um outside the box {2 1 6 3} and makes it 0.41 um wide,
# so the ring spans 2 - 0.84 = 1.16 to 6 + 0.84 = 6.84 um across and 0.16 to 3.84 um up.
tcltest::test ring_check-1.4 {a pass line names the bounding box of the ring} -body {
    lassign [ring_check_test::run ringed_nmos] status output
    lindex [ring_check_test::places $output ringed_nmos] 0 2
} -result {p-tap ring 1.160 0.160 6.840 3.840 um}

# Every edge of this case lies on whole lambda, so Magic writes the flattened copy
# without a magscale line, and the positions must still come out in um.
tcltest::test ring_check-1.5 {a ring painted side by side passes} -body {
    lassign [ring_check_test::run ring_closed] status output
    list $status [ring_check_test::places $output ring_closed] [ring_check_test::final $output]
} -result {0 {{NMOS {3.750 1.500 4.250 2.500} {p-tap ring 1.160 0.160 6.840 3.840 um}}} {PASS (1 gate in 1 cell)}}

tcltest::test ring_check-2.1 {an NMOS without a ring fails} -body {
    lassign [ring_check_test::run bare_nmos] status output
    list $status [ring_check_test::gates $output bare_nmos] [ring_check_test::final $output]
} -result {1 {{bare_nmos NMOS mvnmos at 3.750 1.500 4.250 2.500 um, no p-tap ring}} {FAIL (1 of 1 gate without a ring: bare_nmos NMOS at 3.750 1.500 4.250 2.500 um)}}

tcltest::test ring_check-3.1 {a ring with a gap fails} -body {
    lassign [ring_check_test::run ring_gap] status output
    list $status [ring_check_test::places $output ring_gap] [ring_check_test::final $output]
} -result {1 {{NMOS {3.750 1.500 4.250 2.500} {no p-tap ring}}} {FAIL (1 of 1 gate without a ring: ring_gap NMOS at 3.750 1.500 4.250 2.500 um)}}

tcltest::test ring_check-3.2 {ring sides that meet only at corners fail} -body {
    lassign [ring_check_test::run ring_corner] status output
    list $status [ring_check_test::places $output ring_corner]
} -result {1 {{NMOS {3.750 1.500 4.250 2.500} {no p-tap ring}}}}

tcltest::test ring_check-3.3 {body-tie rows open on one side fail} -body {
    lassign [ring_check_test::run tie_rows] status output
    list $status [ring_check_test::places $output tie_rows]
} -result {1 {{NMOS {3.750 1.500 4.250 2.500} {no p-tap ring}}}}

# rings of the wrong kind
tcltest::test ring_check-4.1 {an NMOS in an n-well ring only fails} -body {
    lassign [ring_check_test::run nmos_in_nwell_ring] status output
    list $status [ring_check_test::places $output nmos_in_nwell_ring] [ring_check_test::final $output]
} -result {1 {{NMOS {3.750 1.500 4.250 2.500} {no p-tap ring}}} {FAIL (1 of 1 gate without a ring: nmos_in_nwell_ring NMOS at 3.750 1.500 4.250 2.500 um)}}

tcltest::test ring_check-4.2 {a PMOS in a p-tap ring only fails} -body {
    lassign [ring_check_test::run pmos_in_ptap_ring] status output
    list $status [ring_check_test::places $output pmos_in_ptap_ring] [ring_check_test::final $output]
} -result {1 {{PMOS {3.750 1.500 4.250 2.500} {no n-tap ring}}} {FAIL (1 of 1 gate without a ring: pmos_in_ptap_ring PMOS at 3.750 1.500 4.250 2.500 um)}}

# The gate runs from x 6.2 to 7.2 um, across the right side of the ring from 6.43 to
# 6.84 um. The ring's tap replaces the middle of the gate when Magic flattens the
# cell, which leaves a piece on each side of a closed ring, and both must fail.
tcltest::test ring_check-5.1 {a device half outside its ring fails} -body {
    lassign [ring_check_test::run half_outside] status output
    list $status [ring_check_test::places $output half_outside] [ring_check_test::final $output]
} -result {1 {{NMOS {6.200 1.500 6.430 2.500} {no p-tap ring (the gate abuts the tap)}} {NMOS {6.840 1.500 7.200 2.500} {no p-tap ring}}} {FAIL (2 of 2 gates without a ring: half_outside NMOS at 6.200 1.500 6.430 2.500 um, half_outside NMOS at 6.840 1.500 7.200 2.500 um)}}

# two devices, one of them outside the ring
tcltest::test ring_check-6.1 {the unringed device drawn second is named} -body {
    lassign [ring_check_test::run two_devices_second] status output
    list $status [ring_check_test::places $output two_devices_second] [ring_check_test::final $output]
} -result {1 {{NMOS {3.750 1.500 4.250 2.500} {p-tap ring 1.160 0.160 6.840 3.840 um}} {NMOS {10.750 1.500 11.250 2.500} {no p-tap ring}}} {FAIL (1 of 2 gates without a ring: two_devices_second NMOS at 10.750 1.500 11.250 2.500 um)}}

tcltest::test ring_check-6.2 {the unringed device drawn first is named} -body {
    lassign [ring_check_test::run two_devices_first] status output
    list $status [ring_check_test::places $output two_devices_first] [ring_check_test::final $output]
} -result {1 {{NMOS {3.750 1.500 4.250 2.500} {p-tap ring 1.160 0.160 6.840 3.840 um}} {NMOS {10.750 1.500 11.250 2.500} {no p-tap ring}}} {FAIL (1 of 2 gates without a ring: two_devices_first NMOS at 10.750 1.500 11.250 2.500 um)}}

# inputs the check cannot run on
tcltest::test ring_check-7.1 {a missing cell fails} -body {
    lassign [ring_check_test::check absent [ring_check_test::build ringed_nmos]] status output
    list $status [ring_check_test::error_line $output] [ring_check_test::final $output]
} -result {1 {error: absent: build/tests/rings_ringed_nmos/absent.mag: no such file} {FAIL (1 cell could not be checked: absent)}}

tcltest::test ring_check-7.2 {a .mag with a garbled line fails} -body {
    lassign [ring_check_test::check garbled_line $ring_check_test::cases] status output
    list $status [ring_check_test::error_line $output] [ring_check_test::final $output]
} -result {1 {error: garbled_line: tests/cases/rings/garbled_line.mag line 8: cannot read "rect 600 300 1000"} {FAIL (1 cell could not be checked: garbled_line)}}

tcltest::test ring_check-7.3 {a file without the magic header fails} -body {
    lassign [ring_check_test::check garbled_header $ring_check_test::cases] status output
    list $status [ring_check_test::error_line $output] [ring_check_test::final $output]
} -result {1 {error: garbled_header: tests/cases/rings/garbled_header.mag line 1: "magic layout" is not the magic header, so this is no .mag file} {FAIL (1 cell could not be checked: garbled_header)}}

tcltest::test ring_check-7.4 {a cell of another technology fails} -body {
    lassign [ring_check_test::check wrong_tech $ring_check_test::cases] status output
    list $status [ring_check_test::error_line $output] [ring_check_test::final $output]
} -result {1 {error: wrong_tech: tests/cases/rings/wrong_tech.mag: technology "nokit" is not sky130A} {FAIL (1 cell could not be checked: wrong_tech)}}

tcltest::test ring_check-7.5 {a missing subcell fails} -body {
    lassign [ring_check_test::check instance_missing $ring_check_test::cases] status output
    list $status [ring_check_test::error_line $output] [ring_check_test::final $output]
} -result {1 {error: instance_missing: tests/cases/rings/instance_missing.mag uses absent_device, but tests/cases/rings/absent_device.mag does not exist} {FAIL (1 cell could not be checked: instance_missing)}}

tcltest::test ring_check-7.6 {a layer Magic does not know fails} -body {
    lassign [ring_check_test::check unknown_layer $ring_check_test::cases] status output
    list $status [ring_check_test::error_line $output] [ring_check_test::final $output]
} -result {1 {error: unknown_layer: tests/cases/rings/unknown_layer.mag line 5: Magic knows no layer mvpsubdif} {FAIL (1 cell could not be checked: unknown_layer)}}

tcltest::test ring_check-7.7 {a cell listed twice fails} -body {
    lassign [ring_check_test::check "ringed_nmos ringed_nmos" [ring_check_test::build ringed_nmos]] status output
    list $status [ring_check_test::error_line $output] [ring_check_test::final $output]
} -result {1 {error: ringed_nmos: ringed_nmos is listed twice} {FAIL (1 cell could not be checked: ringed_nmos)}}

tcltest::test ring_check-7.8 {a bad cell among good ones fails and the good ones are still checked} -body {
    lassign [ring_check_test::check "ringed_nmos absent" [ring_check_test::build ringed_nmos]] status output
    list $status [llength [ring_check_test::gates $output ringed_nmos]] [ring_check_test::final $output]
} -result {1 1 {FAIL (1 cell could not be checked: absent)}}

tcltest::test ring_check-8.1 {no cell listed fails} -body {
    lassign [ring_check_test::batch $ring_check_test::check {}] status output
    list $status [ring_check_test::report $output]
} -result {1 {{error: LIEFLIP_RING_CELLS lists no cell} {FAIL (no cell listed)}}}

tcltest::test ring_check-8.2 {a blank cell list fails} -body {
    lassign [ring_check_test::check "  " [ring_check_test::build ringed_nmos]] status output
    list $status [ring_check_test::report $output]
} -result {1 {{error: LIEFLIP_RING_CELLS lists no cell} {FAIL (no cell listed)}}}

tcltest::test ring_check-8.3 {a missing layout folder fails} -body {
    lassign [ring_check_test::check ringed_nmos build/tests/rings_absent] status output
    list $status [ring_check_test::report $output]
} -result {1 {{error: the layout folder build/tests/rings_absent does not exist} {FAIL (no layout folder)}}}

tcltest::test ring_check-8.4 {a cell with no gate passes by itself} -body {
    lassign [ring_check_test::run ring_only] status output
    list $status [ring_check_test::report $output]
} -result {0 {{ring_only has no gate} {PASS (0 gates in 1 cell)}}}

tcltest::test ring_check-8.5 {a device that needs neither ring fails} -body {
    lassign [ring_check_test::run varactor] status output
    list $status [ring_check_test::error_line $output] [ring_check_test::final $output]
} -result {1 {error: varactor: build/rings/rings_flat_varactor.mag: holds mvvaractor, a device for which the check knows no ring} {FAIL (1 cell could not be checked: varactor)}}

# nested rings
tcltest::test ring_check-10.1 {a PMOS in an n-well ring inside a p-tap ring, and an NMOS beside it, pass} -body {
    lassign [ring_check_test::run nested] status output
    list $status [ring_check_test::places $output nested] [ring_check_test::final $output]
} -result {0 {{PMOS {3.750 1.500 4.250 2.500} {n-tap ring 1.260 0.260 6.740 3.740 um}} {NMOS {10.750 1.500 11.250 2.500} {p-tap ring -0.840 -1.840 14.840 5.840 um}}} {PASS (2 gates in 1 cell)}}

# hierarchy; the subcell paints its gate at x 0.75 to 1.25 um, y 0 to 1 um and is
# placed at (3, 1.5) um
tcltest::test ring_check-11.1 {a device in a subcell inside a ring in the parent passes} -body {
    lassign [ring_check_test::run subcell_ringed] status output
    list $status [ring_check_test::places $output subcell_ringed] [ring_check_test::final $output]
} -result {0 {{NMOS {3.750 1.500 4.250 2.500} {p-tap ring 1.160 0.160 6.840 3.840 um}}} {PASS (1 gate in 1 cell)}}

tcltest::test ring_check-11.2 {the same device in a subcell without the ring fails} -body {
    lassign [ring_check_test::run subcell_bare] status output
    list $status [ring_check_test::places $output subcell_bare] [ring_check_test::final $output]
} -result {1 {{NMOS {3.750 1.500 4.250 2.500} {no p-tap ring}}} {FAIL (1 of 1 gate without a ring: subcell_bare NMOS at 3.750 1.500 4.250 2.500 um)}}

tcltest::test ring_check-11.3 {a gate made by poly in the parent over diffusion in a subcell is found} -body {
    lassign [ring_check_test::run split_gate] status output
    list $status [ring_check_test::places $output split_gate]
} -result {1 {{NMOS {3.750 1.500 4.250 2.500} {no p-tap ring}}}}

# built test instances
tcltest::test ring_check-12.1 {both built switch instances pass, each in its own kind of ring} -body {
    set folder [file join $ring_check_test::root build mag]
    foreach cell {switch_n_test switch_p_test} {
        if {![file exists [file join $folder $cell.mag]]} {
            error "$cell is not built: no [file join $folder $cell.mag]"
        }
    }
    lassign [ring_check_test::check "switch_n_test switch_p_test" $folder] status output
    set rings {}
    foreach cell {switch_n_test switch_p_test} {
        set kinds {}
        foreach place [ring_check_test::places $output $cell] {
            lappend kinds [lindex [lindex $place 2] 0]
        }
        lappend rings [lsort -unique $kinds]
    }
    list $status $rings [string match "PASS (* gates in 2 cells)" [ring_check_test::final $output]]
} -result {0 {p-tap n-tap} 1}

tcltest::cleanupTests

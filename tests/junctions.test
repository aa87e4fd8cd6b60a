# Device junction rule and schematic junctions

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib lieflip.tcl]

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval junctions_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases junctions]
    variable keys {ad as pd ps}
    variable drawn_cache [dict create]

    # device lines that a proc draws: subcircuit, devices, the net of the source
    # columns, and the switch_junctions options of the call, or "script" and a type
    # for the one call of that type in the cell's script
    variable drawn {
        mdde_bridge XSA VP {-type nfet_g5v0d10v5 -width 1000 -finger 25 -length 0.5 -current 5}
        mdde_bridge XSB VN {-type nfet_g5v0d10v5 -width 1000 -finger 25 -length 0.5 -current 5}
        mdde_n XMN VSS {-type nfet_g5v0d10v5 -width 20 -finger 5 -length 0.5 -current 0.6}
        mdde_p XMP VRECT {-type pfet_g5v0d10v5 -width 60 -finger 10 -length 0.5 -current 0.6}
        switch_n_test {XM1 XM2 XM3 XM4 XM5 XM6 XM7 XM8} S {script nfet_g5v0d10v5}
        switch_p_test {XM1 XM2 XM3 XM4 XM5 XM6 XM7 XM8} S {script pfet_g5v0d10v5}
        diode_test {XN1 XN2 XN3 XN4} SN {script nfet_g5v0d10v5}
        diode_test {XP1 XP2 XP3 XP4 XP5 XP6} SP {script pfet_g5v0d10v5}
    }

    # cold-start junctions, whose drains are drawn large on purpose
    variable fixed {
        {mdde_n XDC} {ad 100 pd 40}
        {mdde_p XDC} {ad 100 pd 40}
    }

    # tables of the cases
    variable switch_case {
        switch_case {XM1 XM2} S {-type nfet_g5v0d10v5 -width 10 -finger 5 -length 0.5 -current 0.1}
    }
    variable cold_start_case {
        {cold_start_case XDC} {ad 100 pd 40}
    }
}

# rule sizes of an NMOS of a width at L = 0.5 um
proc junctions_test::rule {width args} {
    return [lieflip::device_junctions -type nfet_g5v0d10v5 -width $width -length 0.5 {*}$args]
}

# the power_switch or diode_mos call of one device type in a cell's script
#
# A diode's finger count becomes the finger width, so that the options are those
# of switch_junctions.
proc junctions_test::script_call {cell type} {
    variable root
    set path [file join $root cells $cell.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\\\n\s*} $text " " text

    # collect the calls of the type
    set calls {}
    foreach {match proc arguments} [regexp -all -inline \
            {\[lieflip::(power_switch|diode_mos)\s+([^\]]*)\]} $text] {
        set options [dict create {*}$arguments]
        if {[lieflip::device_type junctions.test [dict get $options -type]] ne $type} {
            continue
        }
        if {$proc eq "diode_mos"} {
            set finger [expr {double([dict get $options -width]) / [dict get $options -fingers]}]
            dict set options -finger [format %g $finger]
            dict unset options -fingers
        }
        lappend calls [dict remove $options -name]
    }
    if {[llength $calls] != 1} {
        error "junctions.test: [file tail $path] holds [llength $calls] power_switch or diode_mos calls of $type, not one"
    }
    return [lindex $calls 0]
}

# drawn table with the script calls read
proc junctions_test::resolve {drawn} {
    set resolved {}
    foreach {subckt names net options} $drawn {
        if {[lindex $options 0] eq "script"} {
            set options [junctions_test::script_call $subckt [lindex $options 1]]
        }
        lappend resolved $subckt $names $net $options
    }
    return $resolved
}

# switch_junctions of a call, worked out once
proc junctions_test::drawn_sizes {options} {
    variable drawn_cache
    if {![dict exists $drawn_cache $options]} {
        dict set drawn_cache $options [lieflip::switch_junctions {*}$options]
    }
    return [dict get $drawn_cache $options]
}

# thick-oxide device lines of a schematic
#
# A continuation line is joined to the line it continues, under that line's number.
proc junctions_test::device_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    # join the continuation lines
    set joined {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        if {[string match +* $raw] && [llength $joined]} {
            lset joined end 1 "[lindex $joined end 1] [string range $raw 1 end]"
        } else {
            lappend joined [list $number $raw]
        }
    }

    # pick the device lines with their subcircuit
    set devices {}
    set subckt ""
    foreach entry $joined {
        lassign $entry number text
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
            continue
        }
        if {$first eq ".ends"} {
            set subckt ""
            continue
        }
        set model [lsearch -regexp -nocase $words {^sky130_fd_pr__[np]fet_g5v0d10v5$}]
        if {![string match x* $first] || $model < 0} {
            continue
        }
        lappend devices [dict create line $number subckt $subckt name [lindex $words 0] \
            nodes [lrange $words 1 $model-1] model [lindex $words $model] \
            parameters [lrange $words $model+1 end]]
    }
    return $devices
}

# index, source net and options of the drawn entry that holds a device
proc junctions_test::drawn_entry {drawn subckt name} {
    set index 0
    foreach {entry_subckt names net options} $drawn {
        if {$entry_subckt eq $subckt && $name in $names} {
            return [list $index $net $options]
        }
        incr index
    }
    return ""
}

# check one device line, and return its problems, its drawn entry and its m
proc junctions_test::check_line {device drawn fixed} {
    variable keys
    dict with device {}
    set problems {}

    # read the parameters
    if {[llength $nodes] != 4} {
        error "has [llength $nodes] nodes, not 4"
    }
    set values [dict create]
    foreach word $parameters {
        if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
            error "parameter \"$word\" is not key=value"
        }
        set key [string tolower $key]
        if {[dict exists $values $key]} {
            lappend problems "sets $key twice"
        }
        dict set values $key $value
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "lacks [string toupper $key]"
        }
    }
    set width [dict get $values w]
    set length [dict get $values l]
    set copies [expr {[dict exists $values m] ? [dict get $values m] : 1}]
    if {![string is integer -strict $copies] || $copies < 1} {
        error "m=\"$copies\" is not a whole number of 1 or more"
    }

    # work out the sizes from the rule or the drawing proc
    set entry [junctions_test::drawn_entry $drawn $subckt $name]
    if {$entry eq ""} {
        set index ""
        set expected [lieflip::device_junctions -type $model -width $width -length $length]
        set origin device_junctions
    } else {
        lassign $entry index net options
        set expected [junctions_test::drawn_sizes $options]
        set origin switch_junctions
        foreach {what value option} [list W $width -finger L $length -length] {
            if {![lieflip::is_number $value] || abs($value - [dict get $options $option]) > 1e-9} {
                lappend problems "$what=$value, where the switch draws [dict get $options $option] um"
            }
        }
        if {[lieflip::device_type junctions.test $model] ne [lieflip::device_type junctions.test [dict get $options -type]]} {
            lappend problems "is a $model, where the switch is a [dict get $options -type]"
        }

        # swap the sides of a finger written from its source columns
        lassign $nodes drain gate source
        if {$drain eq $net} {
            set expected [dict create ad [dict get $expected as] as [dict get $expected ad] \
                pd [dict get $expected ps] ps [dict get $expected pd]]
        } elseif {$source ne $net} {
            lappend problems "has neither its drain nor its source on $net"
        }
    }
    set origins [dict create]
    foreach key $keys {
        dict set origins $key $origin
    }
    if {[dict exists $fixed [list $subckt $name]]} {
        dict for {key value} [dict get $fixed [list $subckt $name]] {
            dict set expected $key $value
            dict set origins $key "the fixed drain"
        }
    }

    # compare the sizes
    foreach key $keys {
        if {![dict exists $values $key]} {
            lappend problems "lacks $key"
            continue
        }
        set value [dict get $values $key]
        if {![lieflip::is_number $value]} {
            lappend problems "$key=\"$value\" is not a number"
        } elseif {abs($value - [dict get $expected $key]) > 1e-6} {
            lappend problems "$key is $value, where [dict get $origins $key] gives [dict get $expected $key]"
        }
    }
    return [list $problems $index $copies]
}

# faults of the junction sizes on every device line of some schematics
proc junctions_test::faults {paths drawn fixed} {
    set drawn [junctions_test::resolve $drawn]
    set faults {}
    set count 0
    set fingers [dict create]
    foreach path $paths {
        foreach device [junctions_test::device_lines $path] {
            incr count
            set where "[file tail $path]:[dict get $device line] [dict get $device name]"
            if {[catch {junctions_test::check_line $device $drawn $fixed} result]} {
                lappend faults "$where: $result"
                continue
            }
            lassign $result problems index copies
            foreach problem $problems {
                lappend faults "$where: $problem"
            }
            if {$index ne ""} {
                dict incr fingers $index $copies
            }
        }
    }
    if {$count == 0} {
        lappend faults "no thick-oxide device line in [join [lmap path $paths {file tail $path}] {, }]"
    }

    # count the fingers of each drawn device
    set index 0
    foreach {subckt names net options} $drawn {
        set drawn_fingers [dict get [junctions_test::drawn_sizes $options] fingers]
        set found [expr {[dict exists $fingers $index] ? [dict get $fingers $index] : 0}]
        if {$found != $drawn_fingers} {
            lappend faults "$subckt [join $names {, }]: finger count $found, where switch_junctions draws $drawn_fingers"
        }
        incr index
    }
    return $faults
}

# faults of one case file, with the tables of the case
proc junctions_test::case {name {drawn {}} {fixed {}}} {
    variable cases
    puts "junctions.test: checking the case $name"
    return [junctions_test::faults [list [file join $cases $name.spice]] $drawn $fixed]
}

# Finger count

test junctions-1.1 {the widest finger is that of a row in its ring} -body {
    lieflip::row_finger_max
} -result 25.16

test junctions-1.2 {a width just below the widest finger is one finger} -body {
    junctions_test::rule 25.155
} -result {fingers 1 finger 25.155 ad 7.1692 as 7.1692 pd 50.88 ps 50.88}

test junctions-1.3 {a width at the widest finger is one finger} -body {
    junctions_test::rule 25.16
} -result {fingers 1 finger 25.16 ad 7.1706 as 7.1706 pd 50.89 ps 50.89}

# With two fingers both end columns are source, and the drain is the inner column.
test junctions-1.4 {a width just above the widest finger is two fingers} -body {
    junctions_test::rule 25.17
} -result {fingers 2 finger 12.585 ad 3.5238 as 7.1735 pd 25.73 ps 51.48}

test junctions-1.5 {a width at twice the widest finger is two fingers} -body {
    junctions_test::rule 50.32
} -result {fingers 2 finger 25.16 ad 7.0448 as 14.3412 pd 50.88 ps 101.78}

# With three fingers the source and the drain each hold one end column.
test junctions-1.6 {a width just above twice the widest finger is three fingers} -body {
    junctions_test::rule 50.34
} -result {fingers 3 finger 16.78 ad 9.4807 as 9.4807 pd 68.25 ps 68.25}

test junctions-1.7 {a width that splits into fingers off the grid is refused} -body {
    refused junctions_test::rule 25.165
} -returnCodes error -result {lieflip::device_junctions: width 25.165 um splits into 2 fingers of 12.5825 um, which are off the 0.005 um grid}

# Sizes of one finger

test junctions-2.1 {the narrowest device} -body {
    junctions_test::rule 0.42
} -result {fingers 1 finger 0.42 ad 0.1197 as 0.1197 pd 1.41 ps 1.41}

test junctions-2.2 {the gate length leaves the sizes alone} -body {
    list [junctions_test::rule 4] [lieflip::device_junctions -type nfet_g5v0d10v5 -width 4 -length 16]
} -result {{fingers 1 finger 4 ad 1.14 as 1.14 pd 8.57 ps 8.57} {fingers 1 finger 4 ad 1.14 as 1.14 pd 8.57 ps 8.57}}

test junctions-2.3 {a PMOS by its full kit name has the sizes of an NMOS} -body {
    lieflip::device_junctions -type sky130_fd_pr__pfet_g5v0d10v5 -width 4 -length 0.5
} -result {fingers 1 finger 4 ad 1.14 as 1.14 pd 8.57 ps 8.57}

test junctions-2.4 {the rule draws no cell} -body {
    set before [cellname list allcells]
    junctions_test::rule 10
    expr {[cellname list allcells] eq $before}
} -result 1

# The power switch draws 0.32 um columns up to 0.208 mA a column, so at 0.1 mA its
# sizes per finger times its finger count are the rule's totals, to the rounding.
test junctions-2.5 {the rule gives what power_switch draws at its narrowest columns} -body {
    set mismatches {}
    foreach {width finger} {0.42 0.42 5 5 25.16 25.16 50.32 25.16 50.34 16.78} {
        puts "junctions.test: comparing $width um with power_switch fingers of $finger um"
        set rule [junctions_test::rule $width]
        set switch [lieflip::switch_junctions -type nfet_g5v0d10v5 -width $width -finger $finger \
            -length 0.5 -current 0.1]
        set fingers [dict get $switch fingers]
        if {[dict get $rule fingers] != $fingers} {
            lappend mismatches "$width um: rule [dict get $rule fingers] fingers, switch $fingers"
            continue
        }
        foreach key {ad as pd ps} {
            set drawn [expr {$fingers * [dict get $switch $key]}]
            if {abs($drawn - [dict get $rule $key]) > $fingers * 0.5e-4 + 1e-6} {
                lappend mismatches "$width um $key: rule [dict get $rule $key], switch [format %.4f $drawn]"
            }
        }
    }
    expr {[llength $mismatches] ? [join $mismatches {; }] : "match"}
} -result match

# Refusals

test junctions-3.1 {a width with a unit suffix is refused} -body {
    refused junctions_test::rule 4u
} -returnCodes error -result {lieflip::device_junctions: width must be a number in um, not "4u"}

test junctions-3.2 {a width in words is refused} -body {
    refused junctions_test::rule abc
} -returnCodes error -result {lieflip::device_junctions: width must be a number in um, not "abc"}

test junctions-3.3 {a width below difftap.2 is refused} -body {
    refused junctions_test::rule 0.415
} -returnCodes error -result {lieflip::device_junctions: width 0.415 um is below the 0.42 um of difftap.2}

test junctions-3.4 {an off-grid width is refused} -body {
    refused junctions_test::rule 0.4225
} -returnCodes error -result {lieflip::device_junctions: width 0.4225 um is off the 0.005 um grid}

test junctions-3.5 {a zero width is refused} -body {
    refused junctions_test::rule 0
} -returnCodes error -result {lieflip::device_junctions: width must be positive, not 0 um}

test junctions-3.6 {a gate length below hvpoly.13 is refused} -body {
    refused lieflip::device_junctions -type nfet_g5v0d10v5 -width 1 -length 0.495
} -returnCodes error -result {lieflip::device_junctions: gate length 0.495 um is below the 0.5 um of hvpoly.13}

test junctions-3.7 {a gate length with a unit suffix is refused} -body {
    refused lieflip::device_junctions -type nfet_g5v0d10v5 -width 1 -length 0.5u
} -returnCodes error -result {lieflip::device_junctions: gate length must be a number in um, not "0.5u"}

test junctions-3.8 {an unknown device type is refused} -body {
    refused lieflip::device_junctions -type nfet_01v8 -width 1 -length 0.5
} -returnCodes error -match glob -result {*device type nfet_01v8 is not one of nfet_g5v0d10v5, pfet_g5v0d10v5*}

test junctions-3.9 {a missing length is refused} -body {
    refused lieflip::device_junctions -type nfet_g5v0d10v5 -width 1
} -returnCodes error -result {lieflip::device_junctions: option -length is required}

test junctions-3.10 {an unknown option is refused} -body {
    refused junctions_test::rule 1 -fingers 2
} -returnCodes error -match glob -result {*unknown option -fingers*}

# Schematic junctions

test junctions-4.1 {the test instances take the calls of their cell scripts} -body {
    lmap {cell type} {diode_test nfet_g5v0d10v5 diode_test pfet_g5v0d10v5 \
            switch_n_test nfet_g5v0d10v5 switch_p_test pfet_g5v0d10v5} {
        junctions_test::script_call $cell $type
    }
} -result {{-type nfet_g5v0d10v5 -width 20 -length 0.5 -current 0.6 -finger 5} {-type pfet_g5v0d10v5 -width 60 -length 0.5 -current 0.6 -finger 10} {-type nfet_g5v0d10v5 -width 40 -finger 5 -length 0.5 -current 3} {-type pfet_g5v0d10v5 -width 80 -finger 10 -length 0.5 -current 2 -straps {metal2 metal3}}}

test junctions-4.2 {every device line of the schematics carries the junctions it is drawn with} -body {
    set paths [lsort [glob -nocomplain -directory [file join $junctions_test::root cells] *.spice]]
    if {[llength $paths] == 0} {
        error "junctions.test: no schematic in cells/"
    }
    puts "junctions.test: checking [llength $paths] schematics"
    join [junctions_test::faults $paths $junctions_test::drawn $junctions_test::fixed] \n
} -result {}

test junctions-4.3 {a clean case has no fault} -body {
    junctions_test::case clean
} -result {}

test junctions-4.4 {a wrong drain area is reported} -body {
    junctions_test::case wrong_ad
} -result {{wrong_ad.spice:4 XN: ad is 0.2, where device_junctions gives 0.1197}}

test junctions-4.5 {a missing source perimeter is reported} -body {
    junctions_test::case missing_ps
} -result {{missing_ps.spice:3 XP: lacks ps}}

test junctions-4.6 {a value with a unit suffix and a value given twice are reported} -body {
    junctions_test::case garbled_value
} -result {{garbled_value.spice:3 XP: pd="1.41u" is not a number} {garbled_value.spice:4 XN: sets ad twice}}

test junctions-4.7 {a width with a unit suffix is reported} -body {
    junctions_test::case garbled_width
} -result {{garbled_width.spice:3 XN: lieflip::device_junctions: width must be a number in um, not "4u"}}

test junctions-4.8 {a schematic without devices is reported} -body {
    junctions_test::case no_devices
} -result {{no thick-oxide device line in no_devices.spice}}

test junctions-4.9 {a cold-start junction with no source side is reported} -body {
    junctions_test::case cold_start {} $junctions_test::cold_start_case
} -result {{cold_start.spice:3 XDC: as is 0, where device_junctions gives 2.85} {cold_start.spice:3 XDC: ps is 0, where device_junctions gives 20.57}}

test junctions-4.10 {a switch finger written from its source without swapped sizes is reported} -body {
    junctions_test::case switch_unswapped $junctions_test::switch_case
} -result {{switch_unswapped.spice:4 XM2: ad is 0.7, where switch_junctions gives 1.425} {switch_unswapped.spice:4 XM2: as is 1.425, where switch_junctions gives 0.7} {switch_unswapped.spice:4 XM2: pd is 5.28, where switch_junctions gives 10.57} {switch_unswapped.spice:4 XM2: ps is 10.57, where switch_junctions gives 5.28}}

test junctions-4.11 {a switch with a finger missing is reported} -body {
    junctions_test::case switch_short $junctions_test::switch_case
} -result {{switch_case XM1, XM2: finger count 1, where switch_junctions draws 2}}

cleanupTests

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
    # columns, and the call that draws them, which is one of
    #   the switch_junctions options
    #   "script" and a type, for the one power_switch or diode_mos call of that type
    #   in the cell's script
    #   "row", a drain net, matched_pair or mirror, and its options
    #   "script row" and a drain net, for the one row call in the cell's script
    #   "device", a type and a device name, for that device of a device_row call
    variable drawn {
        mdde_bridge XSA VP {-type nfet_g5v0d10v5 -width 1000 -finger 25 -length 0.5 -current 5}
        mdde_bridge XSB VN {-type nfet_g5v0d10v5 -width 1000 -finger 25 -length 0.5 -current 5}
        mdde_n XMN VSS {-type nfet_g5v0d10v5 -width 20 -finger 5 -length 0.5 -current 0.6}
        mdde_p XMP VRECT {-type pfet_g5v0d10v5 -width 60 -finger 10 -length 0.5 -current 0.6}
        mdde_n XMB VSS {device nfet_g5v0d10v5 XMB}
        mdde_n XM2 X {device nfet_g5v0d10v5 XM2}
        mdde_p XMB VRECT {device pfet_g5v0d10v5 XMB}
        mdde_p XM2 X {device pfet_g5v0d10v5 XM2}
        switch_n_test {XM1 XM2 XM3 XM4 XM5 XM6 XM7 XM8} S {script nfet_g5v0d10v5}
        switch_p_test {XM1 XM2 XM3 XM4 XM5 XM6 XM7 XM8} S {script pfet_g5v0d10v5}
        diode_test {XN1 XN2 XN3 XN4} SN {script nfet_g5v0d10v5}
        diode_test {XP1 XP2 XP3 XP4 XP5 XP6} SP {script pfet_g5v0d10v5}
        pair_test {XA1 XA2 XA3 XA4} S {script row DA}
        pair_test {XB1 XB2 XB3 XB4} S {script row DB}
        mirror_test {XI5 XI6} S {script row IN}
        mirror_test {XO1 XO2 XO3 XO4 XO7 XO8 XO9 XO10} S {script row OUT}
        ring_n_test {XI1 XI2} S {script row IN}
        ring_n_test {XO1 XO2} S {script row OUT}
        ring_p_test {XI1 XI2} S {script row IN}
        ring_p_test {XO1 XO2} S {script row OUT}
    }

    # cold-start junctions, whose drains are drawn large on purpose
    variable fixed {
        {mdde_n XDC} {ad 100 pd 40}
        {mdde_p XDC} {ad 100 pd 40}
        {block_test XDC} {ad 100 pd 40}
    }

    # tables of the cases
    variable switch_case {
        switch_case {XM1 XM2} S {-type nfet_g5v0d10v5 -width 10 -finger 5 -length 0.5 -current 0.1}
    }
    variable cold_start_case {
        {cold_start_case XDC} {ad 100 pd 40}
    }
    variable row_case {
        row_case {XI1 XI2} S {script row IN}
        row_case {XO1 XO2} S {script row OUT}
    }
    variable row_twice {
        row_twice {XI1 XI2} S {script row IN}
    }
    variable row_garbled {
        row_garbled {XI1 XI2} S {script row IN}
    }
    variable row_missing {
        row_missing {XI1 XI2} S {script row IN}
    }
    variable row_no_drain {
        row_case {XI1 XI2} S {script row DA}
    }
}

# rule sizes of an NMOS of a width at L = 0.5 um
proc junctions_test::rule {width args} {
    return [lieflip::device_junctions -type nfet_g5v0d10v5 -width $width -length 0.5 {*}$args]
}

# text of a cell's script with its continued lines joined
proc junctions_test::script_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\\\n\s*} $text " " text
    return $text
}

# the power_switch or diode_mos call of one device type in a cell's script
#
# A diode's finger count becomes the finger width, so that the options are those
# of switch_junctions.
proc junctions_test::script_call {cell type {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root cells]
    }
    set path [file join $folder $cell.tcl]
    set text [junctions_test::script_text $path]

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

# the matched_pair or mirror call in a cell's script, as the row proc and its options
proc junctions_test::row_call {cell {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root cells]
    }
    set path [file join $folder $cell.tcl]
    set text [junctions_test::script_text $path]

    # collect the row calls
    set calls {}
    foreach {match proc arguments} [regexp -all -inline \
            {\[lieflip::(matched_pair|mirror)\s+([^\]]*)\]} $text] {
        lappend calls [list $proc [dict remove [dict create {*}$arguments] -name]]
    }
    if {[llength $calls] != 1} {
        error "junctions.test: [file tail $path] holds [llength $calls] matched_pair or mirror calls, not one"
    }
    return [lindex $calls 0]
}

# one device of a device_row call in a cell's script, as its list of keys
proc junctions_test::device_spec {cell name {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root cells]
    }
    set path [file join $folder $cell.tcl]
    set text [junctions_test::script_text $path]
    set found [regexp -all -inline "\\{name [string map {. \\.} $name] (\[^\}\]*)\\}" $text]
    if {[llength $found] != 2} {
        error "junctions.test: [file tail $path] holds [expr {[llength $found] / 2}] device_row devices named $name, not one"
    }
    return [list name $name {*}[lindex $found 1]]
}

# drawn table with the script calls read
proc junctions_test::resolve {drawn {folder ""}} {
    set resolved {}
    foreach {subckt names net options} $drawn {
        if {[lindex $options 0] eq "device"} {
            set options [list device [lindex $options 1] \
                [junctions_test::device_spec $subckt [lindex $options 2] $folder]]
        } elseif {[lrange $options 0 1] eq {script row}} {
            set options [list row [lindex $options 2] {*}[junctions_test::row_call $subckt $folder]]
        } elseif {[lindex $options 0] eq "script"} {
            set options [junctions_test::script_call $subckt [lindex $options 1] $folder]
        }
        lappend resolved $subckt $names $net $options
    }
    return $resolved
}

# origin, sizes, finger width, gate length and type of a drawn entry, worked out once
proc junctions_test::drawn_device {options} {
    variable drawn_cache
    if {[dict exists $drawn_cache $options]} {
        return [dict get $drawn_cache $options]
    }
    if {[lindex $options 0] eq "device"} {
        lassign $options - type spec
        set sizes [dict get [lieflip::device_row_junctions [list $spec]] [dict get $spec name]]
        dict set sizes fingers [expr {[dict exists $spec nf] ? [dict get $spec nf] : 1}]
        set device [dict create origin device_row_junctions sizes $sizes width [dict get $spec w] \
            length [dict get $spec l] type $type]
    } elseif {[lindex $options 0] eq "row"} {
        lassign $options - drain row arguments
        set devices [lieflip::row_junctions $row {*}$arguments]
        if {![dict exists $devices $drain]} {
            error "junctions.test: $row draws no device with the drain $drain, only [join [dict keys $devices] {, }]"
        }
        set sizes [dict get $devices $drain]
        set device [dict create origin row_junctions sizes $sizes width [dict get $sizes finger] \
            length [dict get $arguments -length] type [dict get $arguments -type]]
    } else {
        set device [dict create origin switch_junctions sizes [lieflip::switch_junctions {*}$options] \
            width [dict get $options -finger] length [dict get $options -length] \
            type [dict get $options -type]]
    }
    dict set drawn_cache $options $device
    return $device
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
        set device [junctions_test::drawn_device $options]
        set expected [dict get $device sizes]
        set origin [dict get $device origin]
        foreach {what value key} [list W $width width L $length length] {
            if {![lieflip::is_number $value] || abs($value - [dict get $device $key]) > 1e-9} {
                lappend problems "$what=$value, where $origin draws [dict get $device $key] um"
            }
        }
        if {[lieflip::device_type junctions.test $model] ne [lieflip::device_type junctions.test [dict get $device type]]} {
            lappend problems "is a $model, where $origin draws a [dict get $device type]"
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
#
# The scripts of the drawn cells are read from folder, cells/ unless given.
proc junctions_test::faults {paths drawn fixed {folder ""}} {
    set drawn [junctions_test::resolve $drawn $folder]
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
        set device [junctions_test::drawn_device $options]
        set drawn_fingers [dict get $device sizes fingers]
        set found [expr {[dict exists $fingers $index] ? [dict get $fingers $index] : 0}]
        if {$found != $drawn_fingers} {
            lappend faults "$subckt [join $names {, }]: finger count $found, where [dict get $device origin] draws $drawn_fingers"
        }
        incr index
    }
    return $faults
}

# faults of one case file, with the tables of the case
proc junctions_test::case {name {drawn {}} {fixed {}}} {
    variable cases
    puts "junctions.test: checking the case $name"
    return [junctions_test::faults [list [file join $cases $name.spice]] $drawn $fixed $cases]
}

# row sizes of an NMOS pair at L = 0.5 um, with any option replaced
proc junctions_test::pair {args} {
    return [lieflip::row_junctions matched_pair -type nfet_g5v0d10v5 -width 8 -length 0.5 \
        -fingers 4 {*}$args]
}

# row sizes of an NMOS mirror of 2 um units at L = 0.5 um, with any option replaced
proc junctions_test::mirror {args} {
    return [lieflip::row_junctions mirror -type nfet_g5v0d10v5 -width 2 -length 0.5 -ratio 1 \
        {*}$args]
}

# extract a built cell and return its devices as {drain gate source values}
proc junctions_test::extracted {cell {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root build mag]
    }
    if {![file exists [file join $folder $cell.mag]]} {
        error "junctions.test: $cell is not built: no [file join $folder $cell.mag]"
    }
    puts "junctions.test: extracting $cell"
    set work [makeDirectory junctions_extract_$cell]
    set search [path search]
    path search $folder
    load $cell -silent
    extract path $work
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh infinite
    ext2spice -p $work -o [file join $work $cell.spice]
    path search $search

    # read the device lines
    set channel [open [file join $work $cell.spice]]
    set text [read $channel]
    close $channel
    removeDirectory junctions_extract_$cell
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__[np]fet_g5v0d10v5 (.*)$} $line \
                -> drain gate source values]} {
            lappend devices [list $drain $gate $source [string map {= " "} $values]]
        }
    }
    if {[llength $devices] == 0} {
        error "junctions.test: the extraction of $cell holds no thick-oxide device"
    }
    return $devices
}

# compare the extracted fingers of a built row cell with row_junctions of its script
#
# Magic lumps the ends of the source net onto the dummies, whose gates are on the
# source, so they are left out.
proc junctions_test::row_against_extraction {cell} {
    lassign [junctions_test::row_call $cell] row arguments
    set sizes [lieflip::row_junctions $row {*}$arguments]
    set mismatches {}
    set counts [dict create]
    foreach device [junctions_test::extracted $cell] {
        lassign $device drain gate source values
        if {$gate eq "S"} {
            continue
        }

        # turn a finger written from its source
        if {$drain eq "S"} {
            set drain $source
            set values [dict create ad [dict get $values as] as [dict get $values ad] \
                pd [dict get $values ps] ps [dict get $values pd]]
        }
        if {![dict exists $sizes $drain]} {
            lappend mismatches "a finger drains to $drain, which $row does not draw"
            continue
        }
        dict incr counts $drain
        foreach key {ad as pd ps} {
            set drawn [dict get $sizes $drain $key]
            if {abs([dict get $values $key] - $drawn) > 1e-6} {
                lappend mismatches "$drain $key [dict get $values $key], row_junctions $drawn"
            }
        }
    }

    # count the fingers of each device
    dict for {drain device} $sizes {
        set found [expr {[dict exists $counts $drain] ? [dict get $counts $drain] : 0}]
        if {$found != [dict get $device fingers]} {
            lappend mismatches "$drain has $found extracted fingers, row_junctions [dict get $device fingers]"
        }
    }
    return [expr {[llength $mismatches] ? [join [lsort -unique $mismatches] {; }] : "match"}]
}

# compare the extracted devices of a built block with device_row_junctions of its script
#
# Devices are matched by width and length, so a script whose devices of one size
# differ in their junctions is refused. A cold-start junction counts as the device
# that lieflip::cold_junction draws. A device whose drain is the source net of
# its spec is turned round first.
proc junctions_test::devices_against_extraction {cell} {
    variable root
    set text [junctions_test::script_text [file join $root cells $cell.tcl]]
    set specs [dict create]
    foreach {match body} [regexp -all -inline {\{(name [^\}]*)\}} $text] {
        set spec $body
        set sizes [dict get [lieflip::device_row_junctions [list $spec]] [dict get $spec name]]
        set key [list [dict get $spec w] [dict get $spec l]]
        if {[dict exists $specs $key] && [lindex [dict get $specs $key] 1] ne $sizes} {
            error "junctions.test: $cell draws two devices of $key um with other junctions"
        }
        dict set specs $key [list $spec $sizes]
    }
    foreach {match arguments} [regexp -all -inline {\[lieflip::cold_junction\s+([^\]]*)\]} $text] {
        set options [dict create {*}$arguments]
        set spec [list name XDC w [dict get $options -width] l [dict get $options -length] \
            d [dict get $options -drain_net] g [dict get $options -well_net] \
            s [dict get $options -well_net] drain_length [dict get $options -drain]]
        set key [list [dict get $spec w] [dict get $spec l]]
        dict set specs $key [list $spec [dict get [lieflip::device_row_junctions [list $spec]] XDC]]
    }
    # extract a flattened copy, as sign-off does
    #
    # Magic's hierarchical extraction of a block left out the devices of its
    # upside-down side.
    set flat_folder [makeDirectory junctions_flat_$cell]
    set search [path search]
    path search [file join $root build mag]
    load $cell -silent
    flatten ${cell}_junctions_flat
    load ${cell}_junctions_flat -silent
    save [file join $flat_folder ${cell}_junctions_flat]
    path search $search
    set devices [junctions_test::extracted ${cell}_junctions_flat $flat_folder]
    removeDirectory junctions_flat_$cell

    set mismatches {}
    set count 0
    foreach device $devices {
        lassign $device drain gate source values
        set key [list [format %g [dict get $values w]] [format %g [dict get $values l]]]
        if {![dict exists $specs $key]} {
            lappend mismatches "a device of $key um that the script does not draw"
            continue
        }
        incr count
        lassign [dict get $specs $key] spec sizes
        if {$drain eq [dict get $spec s]} {
            set values [dict create ad [dict get $values as] as [dict get $values ad] \
                pd [dict get $values ps] ps [dict get $values pd]]
        }
        foreach name {ad as pd ps} {
            if {abs([dict get $values $name] - [dict get $sizes $name]) > 1e-6} {
                lappend mismatches "$key $name [dict get $values $name], device_row_junctions [dict get $sizes $name]"
            }
        }
    }
    if {$count == 0} {
        lappend mismatches "no device was extracted"
    }
    return [expr {[llength $mismatches] ? [join [lsort -unique $mismatches] {; }] : "match $count"}]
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

# Row junctions

test junctions-5.1 {the pair of pair_test takes half of each inner column per side} -body {
    lieflip::row_junctions matched_pair -type nfet_g5v0d10v5 -width 8 -length 1 -fingers 4
} -result {DA {fingers 4 finger 2 ad 0.28 as 0.28 pd 2.28 ps 2.28} DB {fingers 4 finger 2 ad 0.28 as 0.28 pd 2.28 ps 2.28}}

test junctions-5.2 {the mirror of mirror_test gives its input and output fingers} -body {
    lieflip::row_junctions mirror -type pfet_g5v0d10v5 -width 4 -length 1 -ratio 4
} -result {IN {fingers 2 finger 2 ad 0.28 as 0.28 pd 2.28 ps 2.28} OUT {fingers 8 finger 2 ad 0.28 as 0.28 pd 2.28 ps 2.28}}

test junctions-5.3 {the narrowest pair finger} -body {
    junctions_test::pair -width 1.68
} -result {DA {fingers 4 finger 0.42 ad 0.0588 as 0.0588 pd 0.7 ps 0.7} DB {fingers 4 finger 0.42 ad 0.0588 as 0.0588 pd 0.7 ps 0.7}}

test junctions-5.4 {a pair finger just below difftap.2 is refused} -body {
    refused junctions_test::pair -width 1.66
} -returnCodes error -result {lieflip::row_junctions: device width 1.66 um splits into 4 fingers of 0.415 um, below the 0.42 um of difftap.2}

test junctions-5.5 {the widest pair finger} -body {
    dict get [junctions_test::pair -width 100.64] DA
} -result {fingers 4 finger 25.16 ad 3.5224 as 3.5224 pd 25.44 ps 25.44}

test junctions-5.6 {a pair finger just above the widest is refused} -body {
    refused junctions_test::pair -width 100.66
} -returnCodes error -result {lieflip::row_junctions: device width 100.66 um splits into 4 fingers of 25.165 um, above 25.16 um, so the middle of a finger would lie more than 15.00 um from the ring (LU.2)}

test junctions-5.7 {the mirror takes ratios of 1 and 64} -body {
    lmap ratio {1 64} {dict get [junctions_test::mirror -ratio $ratio] OUT fingers}
} -result {2 128}

test junctions-5.8 {a mirror ratio of 0 is refused} -body {
    refused junctions_test::mirror -ratio 0
} -returnCodes error -result {lieflip::row_junctions: ratio must be a whole number from 1 to 64, not "0"}

test junctions-5.9 {a mirror ratio of 65 is refused} -body {
    refused junctions_test::mirror -ratio 65
} -returnCodes error -result {lieflip::row_junctions: ratio must be a whole number from 1 to 64, not "65"}

test junctions-5.10 {a pair of 8 fingers per device keeps the share of 4} -body {
    dict get [junctions_test::pair -width 16 -fingers 8] DB
} -result {fingers 8 finger 2 ad 0.28 as 0.28 pd 2.28 ps 2.28}

test junctions-5.11 {a pair of 3 fingers per device is refused} -body {
    refused junctions_test::pair -width 6 -fingers 3
} -returnCodes error -result {lieflip::row_junctions: fingers per device must be a whole multiple of 4, not "3", so that the ABBA units of two fingers share one centroid}

test junctions-5.12 {the gate length leaves the shares alone} -body {
    lmap length {0.5 16} {dict get [junctions_test::mirror -length $length] IN}
} -result {{fingers 2 finger 1 ad 0.14 as 0.14 pd 1.28 ps 1.28} {fingers 2 finger 1 ad 0.14 as 0.14 pd 1.28 ps 1.28}}

# Both row procs refuse a gate below hvpoly.13, so the plan is edited to reach a gate
# short enough for the metal1 column pitch to set the span.
test junctions-5.13 {the wider of the licon span and the metal1 pitch sets the share} -body {
    lmap length {0.1 0.5} {
        set plan [lieflip::pair_plan junctions.test {-type nfet_g5v0d10v5 -width 8 -length 1 -fingers 4}]
        dict set plan length $length
        dict get [lieflip::row_junction_sizes $plan] DA
    }
} -result {{fingers 4 finger 2 ad 0.36 as 0.36 pd 2.36 ps 2.36} {fingers 4 finger 2 ad 0.28 as 0.28 pd 2.28 ps 2.28}}

test junctions-5.14 {the row junctions draw no cell} -body {
    set before [cellname list allcells]
    junctions_test::pair
    junctions_test::mirror
    expr {[cellname list allcells] eq $before}
} -result 1

test junctions-5.15 {a width with a unit suffix is refused} -body {
    refused junctions_test::pair -width 8u
} -returnCodes error -result {lieflip::row_junctions: device width must be a number in um, not "8u"}

test junctions-5.16 {a finger count in words is refused} -body {
    refused junctions_test::pair -fingers four
} -returnCodes error -result {lieflip::row_junctions: fingers per device must be a whole multiple of 4, not "four", so that the ABBA units of two fingers share one centroid}

test junctions-5.17 {a decimal ratio is refused} -body {
    refused junctions_test::mirror -ratio 4.0
} -returnCodes error -result {lieflip::row_junctions: ratio must be a whole number from 1 to 64, not "4.0"}

test junctions-5.18 {an unknown row proc is refused} -body {
    refused lieflip::row_junctions pair -type nfet_g5v0d10v5 -width 8 -length 0.5 -fingers 4
} -returnCodes error -result {lieflip::row_junctions: row proc "pair" is not one of matched_pair, mirror}

test junctions-5.19 {an option of the other row proc is refused} -body {
    refused junctions_test::pair -ratio 4
} -returnCodes error -match glob -result {lieflip::row_junctions: unknown option -ratio *}

test junctions-5.20 {an option without its value is refused} -body {
    refused junctions_test::mirror -ratio
} -returnCodes error -result {lieflip::row_junctions: options come in -name value pairs}

test junctions-5.21 {the row test instances take the calls of their cell scripts} -body {
    lmap cell {pair_test mirror_test ring_n_test ring_p_test} {
        junctions_test::row_call $cell
    }
} -result {{matched_pair {-type nfet_g5v0d10v5 -width 8 -length 1 -fingers 4}} {mirror {-type pfet_g5v0d10v5 -width 4 -length 1 -ratio 4}} {mirror {-type pfet_g5v0d10v5 -width 1 -length 0.5 -ratio 1}} {mirror {-type nfet_g5v0d10v5 -width 1 -length 0.5 -ratio 1}}}

# Rows against Magic's extraction

test junctions-6.1 {every extracted finger of pair_test has its row junctions} -body {
    junctions_test::row_against_extraction pair_test
} -result match

test junctions-6.2 {every extracted finger of mirror_test has its row junctions} -body {
    junctions_test::row_against_extraction mirror_test
} -result match

test junctions-6.3 {every extracted finger of ring_n_test has its row junctions} -body {
    junctions_test::row_against_extraction ring_n_test
} -result match

test junctions-6.4 {every extracted finger of ring_p_test has its row junctions} -body {
    junctions_test::row_against_extraction ring_p_test
} -result match

# Row schematic cases

test junctions-6.5 {every extracted device of block_test has its device_row junctions} -body {
    junctions_test::devices_against_extraction block_test
} -result {match 7}

test junctions-7.1 {a clean row case has no fault} -body {
    junctions_test::case row_clean $junctions_test::row_case
} -result {}

test junctions-7.2 {a row finger with the single-finger rule is reported} -body {
    junctions_test::case row_rule $junctions_test::row_case
} -result {{row_rule.spice:6 XO2: ad is 0.285, where row_junctions gives 0.14} {row_rule.spice:6 XO2: as is 0.285, where row_junctions gives 0.14} {row_rule.spice:6 XO2: pd is 2.57, where row_junctions gives 1.28} {row_rule.spice:6 XO2: ps is 2.57, where row_junctions gives 1.28}}

test junctions-7.3 {a row with a finger missing is reported} -body {
    junctions_test::case row_short $junctions_test::row_case
} -result {{row_case XO1, XO2: finger count 1, where row_junctions draws 2}}

test junctions-7.4 {a row finger of another width, length or type is reported} -body {
    junctions_test::case row_width $junctions_test::row_case
} -result {{row_width.spice:5 XO1: W=2, where row_junctions draws 1 um} {row_width.spice:6 XO2: L=1, where row_junctions draws 0.5 um} {row_width.spice:6 XO2: is a sky130_fd_pr__pfet_g5v0d10v5, where row_junctions draws a nfet_g5v0d10v5}}

test junctions-7.5 {a script with two row calls fails the check} -body {
    junctions_test::case row_twice $junctions_test::row_twice
} -returnCodes error -result {junctions.test: row_twice.tcl holds 2 matched_pair or mirror calls, not one}

test junctions-7.6 {a row call with a unit on its width fails the check} -body {
    junctions_test::case row_garbled $junctions_test::row_garbled
} -returnCodes error -result {lieflip::row_junctions: unit width must be a number in um, not "2u"}

test junctions-7.7 {a row without a script fails the check} -body {
    junctions_test::case row_missing $junctions_test::row_missing
} -returnCodes error -match glob -result {couldn't open "*row_missing.tcl": no such file or directory}

test junctions-7.8 {a drain net that the row does not draw fails the check} -body {
    junctions_test::case row_clean $junctions_test::row_no_drain
} -returnCodes error -result {junctions.test: mirror draws no device with the drain DA, only IN, OUT}

cleanupTests

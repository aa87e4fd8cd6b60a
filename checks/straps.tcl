# Strap current-density check

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib rules.tcl]
source [file join $root checks pieces.tcl]
source [file join $root checks mag.tcl]

namespace eval straps {
    variable planes [dict create \
        metal1 {metal1 viali via1} \
        metal2 {metal2 via1 via2} \
        metal3 {metal3 via2 via3} \
        metal4 {metal4 via3 via4} \
        metal5 {metal5 via4}]
    variable visited [dict create]
    variable checks 0
    variable failures 0
    variable errors 0
    variable switches 0
}

# print a report line
proc straps::say {text} {
    puts "straps: $text"
}

# stop checking a cell
proc straps::refuse {text} {
    return -code error -errorcode STRAPS $text
}

# length in um of Magic units
proc straps::um {cell units} {
    return [straps::figure [expr {$units * [dict get $cell unit]}]]
}

# format a figure to three decimals or more
proc straps::figure {value} {
    set text [format %.6f $value]
    regsub {(\.[0-9]{3}[0-9]*?)0+$} $text {\1} text
    return $text
}

# read a .mag file into a dictionary
proc straps::read_cell {path} {
    set cell [mag::read $path $path STRAPS]
    dict set cell uses [lmap use [dict get $cell uses] {lindex $use 0}]
    return $cell
}

# rectangles on a metal's plane
proc straps::plane_rects {cell metal} {
    variable planes
    set rects {}
    foreach layer [dict get $planes $metal] {
        if {[dict exists $cell paint $layer]} {
            foreach rect [dict get $cell paint $layer] {
                lappend rects [list {*}$rect $layer]
            }
        }
    }
    return $rects
}

# find the piece under a port label
proc straps::label_piece {cell metal port} {
    set plane [dict get $cell planes $metal]
    set rects [dict get $plane rects]
    set roots [dict get $plane roots]
    set found [dict create]
    foreach label [dict get $cell labels] {
        lassign $label text layer left bottom right top
        if {$text ne $port} {
            continue
        }

        # pick the rectangles under the label
        set area [expr {$left < $right && $bottom < $top}]
        set hits 0
        foreach rect $rects root $roots {
            lassign $rect x1 y1 x2 y2
            set overlap_x [expr {min($x2, $right) - max($x1, $left)}]
            set overlap_y [expr {min($y2, $top) - max($y1, $bottom)}]
            if {($area && $overlap_x > 0 && $overlap_y > 0) ||
                (!$area && $overlap_x >= 0 && $overlap_y >= 0)} {
                dict set found $root 1
                incr hits
            }
        }
        if {$hits == 0} {
            straps::refuse "[dict get $cell path]: the $port label at x [straps::um $cell $left] y [straps::um $cell $bottom] um lies on no $metal"
        }
    }
    if {[dict size $found] > 1} {
        straps::refuse "[dict get $cell path]: the $port labels lie on [dict size $found] separate pieces of $metal"
    }
    return [lindex [dict keys $found] 0]
}

# rectangles of one piece
proc straps::piece_rects {cell metal piece} {
    set plane [dict get $cell planes $metal]
    set result {}
    foreach rect [dict get $plane rects] root [dict get $plane roots] {
        if {$root == $piece} {
            lappend result $rect
        }
    }
    return $result
}

# sum the covered length
proc straps::covered {spans} {
    set total 0
    set reach ""
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {$reach eq "" || $low > $reach} {
            incr total [expr {$high - $low}]
            set reach $high
        } elseif {$high > $reach} {
            incr total [expr {$high - $reach}]
            set reach $high
        }
    }
    return $total
}

# narrowest cross-section of a piece along one axis
#
# Neighbouring slabs of the same smallest width report as one place, so a narrow
# piece split by via edges is named once, from end to end.
proc straps::cross_section {rects axis} {
    if {$axis eq "x"} {
        lassign {0 2 1 3} along_low along_high across_low across_high
    } else {
        lassign {1 3 0 2} along_low along_high across_low across_high
    }
    set edges [lsort -unique -integer [concat \
        [lmap rect $rects {lindex $rect $along_low}] [lmap rect $rects {lindex $rect $along_high}]]]
    set width ""
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        set spans {}
        foreach rect $rects {
            if {[lindex $rect $along_low] <= $low && [lindex $rect $along_high] >= $high} {
                lappend spans [list [lindex $rect $across_low] [lindex $rect $across_high]]
            }
        }
        set length [straps::covered $spans]
        if {$width eq "" || $length < $width} {
            set width $length
            set from $low
            set to $high
        } elseif {$length == $width && $low == $to} {
            set to $high
        }
    }
    return [list $width $axis $from $to]
}

# narrowest cross-section across the long axis of a piece
#
# A square piece has no long axis, so both cuts are taken and the smaller one counts.
proc straps::narrowest {rects} {
    lassign [pieces::bounds $rects] x1 y1 x2 y2
    set length_x [expr {$x2 - $x1}]
    set length_y [expr {$y2 - $y1}]
    if {$length_x > $length_y} {
        return [straps::cross_section $rects x]
    }
    if {$length_y > $length_x} {
        return [straps::cross_section $rects y]
    }
    set along_x [straps::cross_section $rects x]
    set along_y [straps::cross_section $rects y]
    return [expr {[lindex $along_y 0] < [lindex $along_x 0] ? $along_y : $along_x}]
}

# describe a place in um
proc straps::place {cell section} {
    lassign $section width axis from to
    return "$axis [straps::um $cell $from] to [straps::um $cell $to] um"
}

# test a capacity against its load
#
# Allow 1e-9 mA for floating-point rounding, so that metal drawn exactly at its limit
# passes.
proc straps::carries {capacity load} {
    return [expr {$capacity + 1e-9 >= $load}]
}

# count and print a result
proc straps::verdict {text pass {detail ""}} {
    variable checks
    variable failures
    incr checks
    if {$pass} {
        straps::say "$text pass"
    } else {
        incr failures
        straps::say "$text fail$detail"
    }
}

# read the rating
proc straps::rating {cell} {
    variable planes
    set path [dict get $cell path]
    foreach key {lieflip_rated_current_ma lieflip_fingers lieflip_straps} {
        if {![dict exists $cell properties $key]} {
            straps::refuse "$path: the power switch has no property $key"
        }
    }
    set current [dict get $cell properties lieflip_rated_current_ma]
    set fingers [dict get $cell properties lieflip_fingers]
    set layers [dict get $cell properties lieflip_straps]
    if {![string is double -strict $current] || $current <= 0} {
        straps::refuse "$path: lieflip_rated_current_ma must be a positive number, not \"$current\""
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        straps::refuse "$path: lieflip_fingers must be a positive whole number, not \"$fingers\""
    }
    if {[catch {llength $layers}] || "metal2" ni $layers} {
        straps::refuse "$path: lieflip_straps must name metal2 and any layers stacked on it, not \"$layers\""
    }
    foreach layer $layers {
        if {![dict exists $planes $layer] || [catch {lieflip::rules::density $layer}]} {
            straps::refuse "$path: lieflip_straps names $layer, which is no metal with a rated current"
        }
    }
    return [list $current $fingers $layers]
}

# check one power switch
proc straps::check_switch {cell} {
    variable switches
    set name [dict get $cell name]
    set path [dict get $cell path]
    incr switches
    lassign [straps::rating $cell] current fingers layers

    # group each plane into pieces
    foreach metal [lsort -unique [list metal1 {*}$layers]] {
        set rects [straps::plane_rects $cell $metal]
        dict set cell planes $metal [dict create rects $rects roots [pieces::roots $rects]]
    }

    # find both straps
    foreach port {S D} {
        if {[lsearch -exact -index 0 [dict get $cell labels] $port] < 0} {
            straps::refuse "$path: the power switch has no $port label"
        }
        foreach layer $layers {
            dict set strap_piece $port $layer [straps::label_piece $cell $layer $port]
        }
    }
    foreach layer $layers {
        if {[dict get $strap_piece S $layer] == [dict get $strap_piece D $layer]} {
            straps::refuse "$path: the S and D labels lie on one piece of $layer, so the straps are shorted"
        }
    }

    # measure the straps
    foreach port {S D} {
        set widths {}
        set places {}
        set capacity 0.0
        foreach layer $layers {
            set rects [straps::piece_rects $cell $layer [dict get $strap_piece $port $layer]]
            set section [straps::narrowest $rects]
            set width [straps::um $cell [lindex $section 0]]
            lappend widths $width
            lappend places "$layer at [straps::place $cell $section]"
            set capacity [expr {$capacity + $width * [lieflip::rules::density $layer]}]
        }
        straps::verdict "$name strap $port [join $layers +] width [join $widths +] um\
            capacity [straps::figure $capacity] mA required [straps::figure $current] mA" \
            [straps::carries $capacity $current] ", narrowest [join $places {, }]"
    }

    # find the columns by their via1
    set metal1 [dict get $cell planes metal1]
    set metal1_roots [dict create]
    foreach rect [dict get $metal1 rects] root [dict get $metal1 roots] {
        if {[lindex $rect 4] eq "via1"} {
            dict set metal1_roots [lrange $rect 0 3] $root
        }
    }
    set columns [dict create]
    set column_vias [dict create]
    foreach port {S D} {
        foreach rect [straps::piece_rects $cell metal2 [dict get $strap_piece $port metal2]] {
            if {[lindex $rect 4] eq "via1"} {
                set root [dict get $metal1_roots [lrange $rect 0 3]]
                dict set columns $root $port 1
                dict lappend column_vias $root [lrange $rect 0 3]
            }
        }
    }

    # hold the via2 band of each stacked strap to the whole rated current
    if {"metal3" in $layers} {
        foreach port {S D} {
            set band {}
            set metal3 [straps::piece_rects $cell metal3 [dict get $strap_piece $port metal3]]
            foreach rect [straps::piece_rects $cell metal2 [dict get $strap_piece $port metal2]] {
                if {[lindex $rect 4] eq "via2" && [lsearch -exact $metal3 $rect] >= 0} {
                    lappend band [lrange $rect 0 3]
                }
            }
            straps::via_verdict $cell "$name via $port" via2 $band $current
        }
    }

    # measure the columns
    set column_current [expr {$fingers > 1 ? 2.0 * $current / $fingers : double($current)}]
    set density [lieflip::rules::density metal1]
    set listed {}
    dict for {piece ports} $columns {
        set rects [straps::piece_rects $cell metal1 $piece]
        lappend listed [list [pieces::bounds $rects] [join [dict keys $ports] /] $rects $piece]
    }
    set numbers [dict create S 0 D 0]
    foreach column [lsort -index 0 -command straps::left_first $listed] {
        lassign $column bounds port rects piece
        lassign $bounds x1 y1 x2 y2
        set section [straps::narrowest $rects]
        set across [expr {[lindex $section 1] eq "x" ? "y" : "x"}]
        set span [expr {$across eq "x" ? [list $x1 $x2] : [list $y1 $y2]}]
        set at "at $across [straps::um $cell [lindex $span 0]] to [straps::um $cell [lindex $span 1]] um"
        if {$port eq "S/D"} {
            straps::verdict "$name column $at joins both S and D" 0 ", the straps are shorted"
            continue
        }
        dict incr numbers $port
        set width [straps::um $cell [lindex $section 0]]
        set capacity [expr {$width * $density}]
        straps::verdict "$name column $port[dict get $numbers $port] $at metal1 width $width um\
            capacity [straps::figure $capacity] mA required [straps::figure $column_current] mA" \
            [straps::carries $capacity $column_current] ", narrowest at [straps::place $cell $section]"
        straps::via_verdict $cell "$name via $port[dict get $numbers $port]" via1 \
            [dict get $column_vias $piece] $column_current
    }

    # Count the columns as well. Each is rated for two fingers, which holds only while
    # all fingers + 1 of them reach the straps; a column cut off loads its neighbours.
    set needed [expr {$fingers + 1}]
    straps::verdict "$name columns [dict size $columns] for $fingers [straps::plural $fingers finger]" \
        [expr {[dict size $columns] == $needed}] ", $needed columns must join the straps"
}

# hold the cuts of a via array to a current
#
# The cuts of each contact area are counted as Magic places them in the GDS.
proc straps::via_verdict {cell text layer rects current} {
    set cuts 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set across [lieflip::rules::cuts $layer [straps::um $cell [expr {$x2 - $x1}]]]
        set along [lieflip::rules::cuts $layer [straps::um $cell [expr {$y2 - $y1}]]]
        incr cuts [expr {$across * $along}]
    }
    set capacity [expr {$cuts * [lieflip::rules::via_current $layer]}]
    straps::verdict "$text $layer cuts $cuts capacity [straps::figure $capacity] mA\
        required [straps::figure $current] mA" [straps::carries $capacity $current] \
        [expr {$cuts == 0 ? ", no $layer joins it to the strap" : ""}]
}

# plural of a noun
proc straps::plural {count noun} {
    return [expr {$count == 1 ? $noun : "${noun}s"}]
}

# order boxes left to right
proc straps::left_first {a b} {
    foreach index {0 1} {
        set step [expr {[lindex $a $index] - [lindex $b $index]}]
        if {$step != 0} {
            return $step
        }
    }
    return 0
}

# check a file and its subcells
proc straps::check_file {path user} {
    variable visited
    variable errors
    set key [file normalize $path]
    if {[dict exists $visited $key]} {
        return
    }
    dict set visited $key 1
    if {$user eq ""} {
        straps::say "checking $path"
    } else {
        straps::say "checking $path, used in $user"
    }

    # check a power switch or a diode-connected device
    if {[catch {
        set cell [straps::read_cell $path]
        if {[dict exists $cell properties lieflip_proc] &&
            [dict get $cell properties lieflip_proc] in {power_switch diode_mos}} {
            straps::check_switch $cell
        }
    } message options]} {
        incr errors
        if {[dict get $options -errorcode] eq "STRAPS"} {
            straps::say "error: $message"
        } else {
            straps::say "error: $path: the check broke down: $message\n[dict get $options -errorinfo]"
        }
        return
    }

    # follow the subcells
    set folder [file dirname $path]
    foreach subcell [lsort -unique [dict get $cell uses]] {
        set subcell_path [file join $folder $subcell.mag]
        if {![file exists $subcell_path]} {
            incr errors
            straps::say "error: [dict get $cell path] uses $subcell, but $subcell_path does not exist"
            continue
        }
        straps::check_file $subcell_path [dict get $cell name]
    }
}

# read the arguments
fconfigure stdout -buffering line
if {$argc == 0} {
    puts stderr "usage: tclsh checks/straps.tcl FILE.mag ..."
    straps::say "FAIL (no file given)"
    exit 1
}
set seen [dict create]
set files {}
foreach path $argv {
    set key [file normalize $path]
    if {[dict exists $seen $key]} {
        incr straps::errors
        straps::say "error: $path is given twice"
        continue
    }
    dict set seen $key 1
    lappend files $path
}

# check every file
foreach path $files {
    straps::check_file $path ""
}

# sum up
set reasons {}
if {$straps::failures > 0} {
    lappend reasons "$straps::failures of $straps::checks results fail"
}
if {$straps::errors > 0} {
    lappend reasons "$straps::errors [straps::plural $straps::errors error] stopped the check"
} elseif {$straps::switches == 0} {
    lappend reasons "no power switch found"
}
if {[llength $reasons] > 0} {
    straps::say "FAIL ([join $reasons {; }])"
    exit 1
}
straps::say "checked $straps::switches power [expr {$straps::switches == 1 ? "switch" : "switches"}],\
    $straps::checks [straps::plural $straps::checks result]"
straps::say PASS
exit 0
